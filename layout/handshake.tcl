namespace eval handshake {}

# Devices abutted left to right from (x, y), each given as name, type, w, l and extra
# generator parameters. The first has metal on its left ring side (terminal b).
proc handshake::row {p x y devices} {
    set gate {guard 1 topc 1 botc 0}
    set first 1
    foreach {name type w l extra} $devices {
        set ring [expr {$first ? {viagl 100} : {}}]
        lay::dev $p$name sky130_fd_pr__$type $x $y [concat [list w $w l $l] $gate $ring $extra]
        set x [lindex $lay::B($p$name) 2]
        set first 0
    }
    return $x
}

proc draw_handshake {p x0 y0} {
    # Nets may share a track height where their pieces stay at least 0.6 um apart.
    set gap 0.35

    # CHANNEL 0 AND ROW A: COLUMN AND ROW LINES
    # The 0.84 um devices are taller than their neighbours, so the right-hand device of each
    # pair of different heights has no contacts on its left ring side.
    set ch0 [lay::channel [expr {$y0 + $gap}] {vss req_n mid drain}]
    set y [expr {[dict get $ch0 drain] + $gap + 0.15}]
    handshake::row $p $x0 $y {
        refr_cack nfet_01v8 0.42 0.15 {}
        refr_ack  nfet_01v8 0.42 0.15 {}
        req_on    nfet_01v8 0.42 0.15 {}
        con_on    nfet_01v8 0.84 0.15 {glc 0}
        con_ack   nfet_01v8 0.84 0.15 {}
        coff_ack  nfet_01v8 0.84 0.15 {}
        coff_off  nfet_01v8 0.84 0.15 {}
        req_off   nfet_01v8 0.42 0.15 {glc 0}
    }

    # CHANNEL 1 AND ROW B: REFRACTORY PULL-DOWNS
    set ch1 [lay::channel [expr {[lindex $lay::B(${p}con_on) 3] + $gap}] {ack gate vss drain}]
    set y [expr {[dict get $ch1 drain] + $gap + 0.15}]
    set right [handshake::row $p $x0 $y {
        en_n       nfet_01v8 0.42 0.5 {}
        refr_sleep nfet_01v8 0.42 0.5 {}
        refr_crst  nfet_01v8 0.42 0.5 {}
        rst_n      nfet_01v8 0.42 8   {}
    }]

    # CHANNEL 2 AND ROW C: PFETS ON VDD
    set ch2 [lay::channel [expr {[lindex $lay::B(${p}en_n) 3] + $gap}] {gate vdd drain}]
    set y [expr {[dict get $ch2 drain] + $gap + 0.15}]
    handshake::row $p $x0 $y {
        en_p     pfet_01v8 0.42 0.5 {}
        cut      pfet_01v8 0.42 0.5 {}
        recharge pfet_01v8 0.42 4   {}
        keep     pfet_01v8 0.42 1   {}
        rst_p    pfet_01v8 0.42 2   {}
    }
    set ch3 [lay::channel [expr {[lindex $lay::B(${p}en_p) 3] + $gap}] {gate refr}]
    set top [expr {[dict get $ch3 refr] + $gap}]
    set lay::S($p) [list [lay::g [expr {$right - $x0}]] [lay::g [expr {$top - $y0}]]]

    # RISER COLUMNS
    # Most columns stand over the gate they serve. Columns whose heights never meet may
    # overlap in x (cack below en, req_n below on).
    foreach {n dx} {
        cack 0.79  en 0.965  en_b 2.0  ack 2.2  refr_low 3.0  on 3.95  req_n 3.95  crst 4.825
        vss 5.7  vrefr 6.575  con_n 7.33  coff_n 8.47  refr 9.3  off 10.27  vdd 12.0  rst 14.6
    } {
        set cx($n) [expr {$x0 + $dx}]
    }

    # TRACKS BELOW ROW A
    lay::track [dict get $ch0 vss] [list ${p}refr_cack.b ${p}refr_cack.sd0 ${p}req_on.sd0 ${p}con_on.sd0 ${p}coff_off.sd1 ${p}req_off.sd0] $cx(vss)
    lay::track [dict get $ch0 req_n] [list ${p}req_on.sd1 ${p}req_off.sd1] $cx(req_n)
    lay::track [dict get $ch0 mid] [list ${p}refr_cack.sd1 ${p}refr_ack.sd0]
    lay::track [dict get $ch0 mid] [list ${p}con_on.sd1 ${p}con_ack.sd0]
    lay::track [dict get $ch0 mid] [list ${p}coff_ack.sd1 ${p}coff_off.sd0]
    lay::track [dict get $ch0 drain] [list ${p}refr_ack.sd1] $cx(refr_low)
    lay::track [dict get $ch0 drain] [list ${p}con_ack.sd1] $cx(con_n)
    lay::track [dict get $ch0 drain] [list ${p}coff_ack.sd0] $cx(coff_n)

    # TRACKS BETWEEN ROWS A AND B
    lay::track [dict get $ch1 ack] [list ${p}refr_ack.g ${p}con_ack.g ${p}coff_ack.g] $cx(ack)
    lay::track [dict get $ch1 gate] [list ${p}refr_cack.g] $cx(cack)
    lay::track [dict get $ch1 gate] [list ${p}req_on.g ${p}con_on.g] $cx(on)
    lay::track [dict get $ch1 gate] [list ${p}coff_off.g ${p}req_off.g] $cx(off)
    lay::track [dict get $ch1 vss] [list ${p}en_n.b ${p}en_n.sd0 ${p}refr_sleep.sd0 ${p}refr_crst.sd1 ${p}rst_n.sd0] $cx(vss)
    lay::track [dict get $ch1 drain] [list ${p}en_n.sd1] $cx(en_b)
    lay::track [dict get $ch1 drain] [list ${p}refr_sleep.sd1 ${p}refr_crst.sd0] $cx(refr_low) $cx(refr)
    lay::track [dict get $ch1 drain] [list ${p}rst_n.sd1] $cx(rst)

    # TRACKS BETWEEN ROWS B AND C
    lay::track [dict get $ch2 gate] [list ${p}en_n.g] $cx(en)
    lay::track [dict get $ch2 gate] [list ${p}refr_sleep.g] $cx(en_b)
    lay::track [dict get $ch2 gate] [list ${p}refr_crst.g] $cx(crst)
    lay::track [dict get $ch2 gate] [list ${p}rst_n.g] $cx(refr)
    lay::track [dict get $ch2 vdd] [list ${p}en_p.b ${p}en_p.sd0 ${p}cut.sd0 ${p}keep.sd1 ${p}rst_p.sd0] $cx(vdd)
    lay::track [dict get $ch2 drain] [list ${p}en_p.sd1] $cx(en_b)
    lay::track [dict get $ch2 drain] [list ${p}cut.sd1 ${p}recharge.sd0]
    lay::track [dict get $ch2 drain] [list ${p}recharge.sd1 ${p}keep.sd0] $cx(refr)
    lay::track [dict get $ch2 drain] [list ${p}rst_p.sd1] $cx(rst)

    # TRACKS ABOVE ROW C
    lay::track [dict get $ch3 gate] [list ${p}en_p.g] $cx(en)
    lay::track [dict get $ch3 gate] [list ${p}cut.g] $cx(en_b)
    lay::track [dict get $ch3 gate] [list ${p}recharge.g] $cx(vrefr)
    lay::track [dict get $ch3 gate] [list ${p}keep.g] $cx(rst)
    lay::track [dict get $ch3 refr] [list ${p}rst_p.g] $cx(refr)

    # RISERS
    lay::riser $cx(vss) [dict get $ch0 vss] [dict get $ch1 vss]
    lay::riser $cx(refr_low) [dict get $ch0 drain] [dict get $ch1 drain]
    lay::riser $cx(refr) [dict get $ch1 drain] [dict get $ch2 gate] [dict get $ch2 drain] [dict get $ch3 refr]
    lay::riser $cx(en_b) [dict get $ch1 drain] [dict get $ch2 gate] [dict get $ch2 drain] [dict get $ch3 gate]
    lay::riser $cx(rst) [dict get $ch1 drain] [dict get $ch2 drain] [dict get $ch3 gate]
    lay::riser $cx(en) [dict get $ch2 gate] [dict get $ch3 gate]

    # ACCESS POINTS
    foreach {n ch row edge} [list \
        on $ch1 gate top  off $ch1 gate top  en $ch3 gate top  rst $ch3 gate top \
        vdd $ch2 vdd top  vss $ch1 vss top \
        req_n $ch0 req_n bottom  con_n $ch0 drain bottom  coff_n $ch0 drain bottom \
        ack $ch1 ack bottom  cack $ch1 gate bottom  crst $ch2 gate bottom  vrefr $ch3 gate bottom] {
        lay::access $p $n $cx($n) [dict get $ch $row] $edge $y0 $top
    }
}
