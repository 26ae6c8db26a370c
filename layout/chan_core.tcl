set here [file dirname [file normalize [info script]]]
foreach part {draw photoreceptor preamp differencer comparator hold} {
    source [file join $here $part.tcl]
}
set lay::outdir [pwd]

# Each block's access points (metal3 on its top or bottom edge) are carried straight up or
# down into a channel, onto that net's metal2 track. Nets that live in more than one channel
# are joined by metal3 risers at hand-placed columns between the blocks.

proc place {block p x y} {
    draw_$block $p $x $y
    lassign $lay::S($p) w h
    set ::edge($p) [list $x $y [expr {$x + $w}] [expr {$y + $h}]]
}

# The channel that an access point faces, from the edge of its block that it reaches.
proc facing {p port below above} {
    lassign $lay::P($p$port) x1 y1 x2 y2
    lassign $::edge($p) bx1 by1 bx2 by2
    if {abs($y1 - $by1) < 1e-3} { return $below }
    if {abs($y2 - $by2) < 1e-3} { return $above }
    error "access point $p$port is on neither edge of its block"
}

# Carry each access point into its channel, draw each net's track, then the risers and pins.
proc wire {nets} {
    global chan rows
    foreach {net points} $nets {
        foreach pt $points {
            lassign [split $pt .] p port
            lassign $rows($p) below above
            set c [facing $p $port $below $above]
            if {![dict exists $chan($c) $net]} { error "net $net has no track in channel $c" }
            set y [dict get $chan($c) $net]
            lassign $lay::P($p$port) x1 y1 x2 y2
            set xc [expr {($x1 + $x2) / 2.0}]
            set half [expr {max(0.2, ($x2 - $x1) / 2.0)}]
            set x1 [expr {$xc - $half}]
            set x2 [expr {$xc + $half}]
            set lo [expr {min($y1, $y - 0.2)}]
            set hi [expr {max($y2, $y + 0.2)}]
            lay::paint_box metal3 $x1 $lo $x2 $hi
            lay::paint_box via2 [expr {$xc - 0.14}] [expr {$y - 0.14}] [expr {$xc + 0.14}] [expr {$y + 0.14}]
            lappend ::reach($c,$net) $xc
            lappend ::vertical($c) [list $net $x1 $x2 $lo $hi]
        }
    }
}

# Metal3 pieces of different nets in one channel must not come closer than 0.3 um.
proc check_verticals {} {
    foreach c [array names ::vertical] {
        set v $::vertical($c)
        for {set i 0} {$i < [llength $v]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $v]} {incr j} {
                lassign [lindex $v $i] n1 a1 a2 b1 b2
                lassign [lindex $v $j] n2 c1 c2 d1 d2
                if {$n1 eq $n2} { continue }
                if {$a1 < $c2 + 0.299 && $c1 < $a2 + 0.299 && $b1 < $d2 + 0.299 && $d1 < $b2 + 0.299} {
                    lappend bad "$n1/$n2 in $c at x [format %.2f $a1]"
                }
            }
        }
    }
    if {[info exists bad]} { error "metal3 of different nets collide: [join $bad {; }]" }
}

proc riser_col {net x channels} {
    set ys {}
    foreach c $channels {
        lappend ys [dict get $::chan($c) $net]
        lappend ::reach($c,$net) $x
    }
    set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach c $channels {
        lappend ::vertical($c) [list $net [expr {$x - 0.2}] [expr {$x + 0.2}] $lo $hi]
    }
    lay::riser $x {*}$ys
}

proc tracks {xleft} {
    foreach key [array names ::reach] {
        lassign [split $key ,] c net
        set y [dict get $::chan($c) $net]
        set xs $::reach($key)
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        if {[info exists ::pinned($net)] && $::pinned($net) eq $c} { set lo $xleft }
        lay::paint_box metal2 [expr {$lo - 0.2}] [expr {$y - 0.15}] [expr {$hi + 0.2}] [expr {$y + 0.15}]
    }
}

proc pins {xleft} {
    foreach net [array names ::pinned] {
        set y [dict get $::chan($::pinned($net)) $net]
        lay::pin $net metal2 [expr {$xleft - 0.2}] [expr {$y - 0.15}] [expr {$xleft + 0.6}] [expr {$y + 0.15}]
    }
}

# FLOORPLAN
# Lower row: the hold logic and the two comparators, which face the middle channel with their
# inputs, outputs and bias. Upper row: photoreceptor, A1, A2 and the differencer in signal
# order, with pr, a1 and a2 climbing to the top channel between the blocks.
if {[catch {
    load chan_core -force
    units microns

    set pitch 0.5
    set chan(bottom) [lay::channel 0.35 {vss}]
    set ylow 1.4
    place hold h 0 $ylow
    place comparator con [expr {[lindex $edge(h) 2] + 2.0}] $ylow
    place comparator coff [expr {[lindex $edge(con) 2] + 2.0}] $ylow
    set ylowtop [expr {$ylow + [lindex $lay::S(con) 1]}]

    set middle {von voff on off vbp_cmp en rst hold sleep holdb vdd diff vss - vbp_diff vref pr vbn_sf pd a1 a2}
    set chan(middle) [lay::channel [expr {$ylowtop + 0.5}] $middle]
    set yup [expr {$ylowtop + 0.5 + [llength $middle] * $pitch + 0.3}]
    place photoreceptor pr 0 $yup
    place preamp a1 [expr {[lindex $edge(pr) 2] + 2.5}] $yup
    place preamp a2 [expr {[lindex $edge(a1) 2] + 2.0}] $yup
    place differencer diff [expr {[lindex $edge(a2) 2] + 3.0}] $yup
    set yuptop [expr {$yup + [lindex $lay::S(diff) 1]}]
    set chan(top) [lay::channel [expr {$yuptop + 0.5}] {vbp_pr vldc1 vldc2 vdd pr a1 a2}]
    set ytop [expr {$yuptop + 0.5 + 7 * $pitch + 0.3}]

    foreach p {h con coff} { set rows($p) {bottom middle} }
    foreach p {pr a1 a2 diff} { set rows($p) {middle top} }

    # NETS AND THE ACCESS POINTS THEY JOIN
    wire {
        vss      {h.vss con.vss coff.vss pr.vss a1.vss a2.vss diff.vss}
        vdd      {h.vdd con.vdd coff.vdd pr.vdd a1.nw a2.nw diff.vdd}
        hold     {diff.hold con.hold coff.hold}
        sleep    {h.sleep diff.sleep}
        holdb    {h.holdb diff.holdb}
        en       {h.en con.en coff.en}
        rst      {h.rst}
        von      {con.inp}
        voff     {coff.inn}
        diff     {con.inn coff.inp diff.diff}
        on       {con.out}
        off      {coff.out}
        vbp_cmp  {con.vbp coff.vbp}
        vbp_diff {diff.vbp}
        vref     {diff.vref}
        pd       {pr.pd}
        pr       {pr.pr a1.in}
        vbn_sf   {pr.vbn}
        vbp_pr   {pr.vbp}
        vldc1    {a1.src}
        vldc2    {a2.src}
        a1       {a1.out a2.in}
        a2       {a2.out diff.a2}
    }

    # RISERS BETWEEN CHANNELS
    riser_col pr [expr {[lindex $edge(pr) 2] + 1.4}] {middle top}
    riser_col vdd -0.6 {middle top}
    riser_col a1 [expr {[lindex $edge(a1) 2] + 1.0}] {middle top}
    riser_col a2 [expr {[lindex $edge(a2) 2] + 0.9}] {middle top}
    riser_col vss -1.3 {bottom middle}
    check_verticals

    # TRACKS AND PINS
    foreach net {pd en rst on off vbn_sf vbp_diff vbp_cmp vref von voff pr a1 a2 diff vdd vss} {
        set pinned($net) middle
    }
    foreach net {vbp_pr vldc1 vldc2} { set pinned($net) top }
    foreach net [array names pinned] { lappend reach($pinned($net),$net) 0 }
    tracks -2.0
    pins -2.0

    select top cell
    writeall force
    gds write chan_core.gds
    set right 0
    foreach p [array names edge] { set right [expr {max($right, [lindex $edge($p) 2])}] }
    puts "chan_core: [format %.2f [expr {$right + 1.0}]] x [format %.2f $ytop] um"
} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
