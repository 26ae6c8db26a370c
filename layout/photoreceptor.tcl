proc draw_photoreceptor {prefix x0 y0} {
    set n sky130_fd_pr__nfet_01v8
    set nl sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8
    set msk ${prefix}msk
    set mn ${prefix}mn
    set msf ${prefix}msf
    set mfb ${prefix}mfb
    set mp ${prefix}mp
    set cm ${prefix}cm

    # ROW 1
    # Mn has no contacts on its left ring side, which Msk's right side already covers, and
    # the same goes for Mfb against Msf in row 2.
    set yb1 [expr {$y0 + 0.4}]     ;# pr
    set yb2 [expr {$y0 + 0.9}]     ;# vss (left), amp (right)
    set yrow1 [expr {$y0 + 1.25}]
    lay::dev $msk $n $x0 $yrow1 {w 2 l 8 nf 1 guard 1 topc 1 botc 0 viagl 100}
    lay::dev $mn $n [lindex $lay::B($msk) 2] $yrow1 {w 1.6 l 8 nf 1 guard 1 glc 0 topc 1 botc 0}
    set right [lindex $lay::B($mn) 2]

    # ROW 2
    set yg1 [expr {[lindex $lay::B($msk) 3] + 0.39}]  ;# vbn (left), pd (right)
    set yg2 [expr {$yg1 + 0.5}]    ;# vdd
    set yg3 [expr {$yg2 + 0.5}]    ;# pr (left), amp (right)
    set yrow2 [expr {$yg3 + 0.4}]
    # Six fingers of 5.33 um keep row 2 as wide as row 1.
    lay::dev $msf $nl $x0 $yrow2 {w 5.33 l 1 nf 6 guard 1 topc 1 botc 0 viagl 100}
    lay::dev $mfb $n [lindex $lay::B($msf) 2] $yrow2 {w 2 l 2 nf 1 guard 1 glc 0 topc 1 botc 0}
    lay::dev $mp $p [expr {[lindex $lay::B($mfb) 2] + 0.6}] $yrow2 {w 1 l 4 nf 1 guard 1 topc 1 botc 0 viagl 100}
    set yt1 [expr {[lindex $lay::B($msf) 3] + 0.39}]  ;# amp (left), vbp (right)
    set top [expr {$yt1 + 0.25}]

    # MIM
    # Unrelated metal3 must stay 1.2 um from the bottom plate (capm.2b), so the plate sits
    # right of the pd riser and low enough to clear the vbp access. Its bottom plate is the
    # amp riser over Mp and Mn.
    set xpd [expr {$x0 + 9.6}]
    lay::dev $cm sky130_fd_pr__cap_mim_m3_1 [expr {$xpd + 1.4}] [expr {$yt1 - 1.65 - 6.4}] {w 6 l 6}
    lassign [lindex [lsort -real -index 0 $lay::T($cm,top)] 0] tx1 ty1 tx2 ty2
    lassign [lindex $lay::T($cm,bot) 0] px1 py1 px2 py2
    set right [expr {max($right, $px2)}]

    # RISER POSITIONS
    set xvss [expr {$x0 + 1.5}]
    set xpr [expr {$x0 + 2.8}]
    set xvbn [expr {$x0 + 5.6}]
    set xvdd [expr {$x0 + 7.2}]
    set xamp [expr {$px2 - 0.86}]
    set xup [expr {$px1 + 0.6}]

    # BELOW ROW 1
    lay::track $yb1 [list $msk.sd0] "" $xpr
    lay::track $yb2 [list $msk.b $msk.sd1 $mn.sd0] "" $xvss
    lay::track $yb2 [list $mn.sd1] $xamp

    # BETWEEN THE ROWS
    # Mn's long gate pad is tapped at its left end, next to Mfb's source, to keep pd short.
    lassign [lindex $lay::T($mn,g) 0] a b c d
    set lay::T($mn,gl) [list [list $a $b [expr {$a + 0.3}] $d]]
    lay::track $yg1 [list $msk.g] "" $xvbn
    lay::track $yg1 [list $mfb.sd0 $mn.gl] $xpd
    lay::track $yg2 [list $msf.sd0 $msf.sd2 $msf.sd4 $msf.sd6 $mfb.sd1 $mp.b $mp.sd0] $xvdd
    lay::track $yg3 [list $msf.sd1 $msf.sd3 $msf.sd5] $xpr
    lay::track $yg3 [list $mp.sd1] $xamp

    # ABOVE ROW 2
    lay::track $yt1 [list $msf.g $mfb.g] "" $xup
    lay::track $yt1 [list $mp.g]

    # VSS STRAP BETWEEN THE TWO RINGS
    lassign [lindex $lay::T($msk,b) 0] a b c d
    lassign [lindex $lay::T($msf,b) 0] a2 b2 c2 d2
    lay::paint_box metal1 $a $d $c $b2

    # PR AND AMP RISERS
    lay::riser $xpr $yb1 $yg3
    lay::riser $xamp $yb2 $yg3
    lay::paint_box metal3 [expr {$xup - 0.2}] [expr {$py2 - 0.5}] [expr {$xup + 0.2}] [expr {$yt1 + 0.2}]
    lay::paint_box via2 [expr {$xup - 0.14}] [expr {$yt1 - 0.14}] [expr {$xup + 0.14}] [expr {$yt1 + 0.14}]

    # PD FROM THE TOP PLATE
    set yv [expr {$ty1 + 0.6}]
    lay::paint_box metal3 [expr {$xpd - 0.2}] [expr {$yg1 - 0.2}] [expr {$xpd + 0.2}] [expr {$yv + 0.25}]
    lay::paint_box metal4 [expr {$xpd - 0.25}] [expr {$yv - 0.25}] [expr {$tx1 + 0.5}] [expr {$yv + 0.25}]
    lay::paint_box via3 [expr {$xpd - 0.16}] [expr {$yv - 0.16}] [expr {$xpd + 0.16}] [expr {$yv + 0.16}]

    # ACCESS POINTS
    set vbp_x [expr {([lindex $lay::T($mp,g) 0 0] + [lindex $lay::T($mp,g) 0 2]) / 2.0}]
    lay::access $prefix vss $xvss $yb2 bottom $y0 $top
    lay::access $prefix pr $xpr $yb1 bottom $y0 $top
    lay::access $prefix vbn $xvbn $yg1 bottom $y0 $top
    lay::access $prefix vdd $xvdd $yg2 bottom $y0 $top
    lay::access $prefix pd $xpd $yg1 bottom $y0 $top
    lay::access $prefix amp $xamp $yb2 bottom $y0 $top
    lay::access $prefix vbp $vbp_x $yt1 top $y0 $top
    lay::widen $prefix vss $y0 [expr {$yb2 + 0.2}]
    lay::widen $prefix vdd $y0 [expr {$yg2 + 0.2}]
    set lay::S(${prefix}) [list [lay::g [expr {$right - $x0}]] [lay::g [expr {$top - $y0}]]]
}
