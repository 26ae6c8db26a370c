proc draw_preamp {prefix x0 y0} {
    set n sky130_fd_pr__nfet_01v8_lvt
    set p sky130_fd_pr__pfet_01v8_lvt
    set mb ${prefix}mbot
    set mt ${prefix}mtop
    set mi ${prefix}min

    # DIODE ROW
    # Mbot and Mtop abut and share one p-tap ring. Mtop has no contacts on its left ring
    # side, which Mbot's right side already covers.
    set yb1 [expr {$y0 + 0.4}]     ;# mid
    set yb2 [expr {$y0 + 0.9}]     ;# vss left, out right
    set yrow1 [expr {$y0 + 1.25}]
    lay::dev $mb $n $x0 $yrow1 {w 5 l 0.5 nf 8 guard 1 topc 1 botc 0 viagl 100}
    lay::dev $mt $n [lindex $lay::B($mb) 2] $yrow1 {w 5 l 0.5 nf 8 guard 1 glc 0 topc 1 botc 0}
    set right [lindex $lay::B($mt) 2]

    # INPUT ROW
    set yg1 [expr {[lindex $lay::B($mb) 3] + 0.39}]  ;# mid gates
    set yg2 [expr {$yg1 + 0.5}]    ;# out
    set yg3 [expr {$yg2 + 0.5}]    ;# src
    # Ten fingers of 4 um make the input as wide as the diode pair.
    lay::dev $mi $p [expr {$x0 + 0.45}] [expr {$yg3 + 0.4}] {w 4 l 1 nf 10 guard 1 topc 1 botc 0 viagl 100}
    set yt1 [expr {[lindex $lay::B($mi) 3] + 0.39}]  ;# in, nw
    set top [expr {$yt1 + 0.25}]

    # RISER POSITIONS
    set xnw [expr {$x0 + 0.45}]
    set xvss [expr {$x0 + 2.3}]
    set xsrc [expr {$x0 + 4.0}]
    set xmid [expr {$x0 + 5.3}]
    set xin [expr {$x0 + 7.6}]
    set xout [expr {$x0 + 11.1}]

    # DIODE WIRING
    lay::track $yb2 [list $mb.b $mb.sd0 $mb.sd2 $mb.sd4 $mb.sd6 $mb.sd8] "" $xvss
    lay::track $yb1 [list $mb.sd1 $mb.sd3 $mb.sd5 $mb.sd7 $mt.sd0 $mt.sd2 $mt.sd4 $mt.sd6 $mt.sd8] $xmid
    lay::track $yb2 [list $mt.sd1 $mt.sd3 $mt.sd5 $mt.sd7] $xout
    lay::track $yg1 [list $mb.g] "" $xmid
    lay::riser $xmid $yb1 $yg1

    # INPUT WIRING
    lay::track $yg2 [list $mt.g $mi.sd1 $mi.sd3 $mi.sd5 $mi.sd7 $mi.sd9] $xout
    lay::track $yg3 [list $mi.sd0 $mi.sd2 $mi.sd4 $mi.sd6 $mi.sd8 $mi.sd10] $xsrc
    lay::track $yt1 [list $mi.g] $xin
    lay::track $yt1 [list $mi.b]
    lay::riser $xout $yb2 $yg2

    # ACCESS POINTS
    lay::access $prefix vss $xvss $yb2 bottom $y0 $top
    lay::access $prefix out $xout $yb2 bottom $y0 $top
    lay::access $prefix src $xsrc $yg3 top $y0 $top
    lay::access $prefix in $xin $yt1 top $y0 $top
    lay::access $prefix nw $xnw $yt1 top $y0 $top
    lay::widen $prefix vss $y0 [expr {$yb2 + 0.2}]
    set lay::S(${prefix}) [list [lay::g [expr {$right - $x0}]] [lay::g [expr {$top - $y0}]]]
}
