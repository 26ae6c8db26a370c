namespace eval lay {
    variable T        ;# T(dev,term) = list of terminal rectangles in the top cell
    variable B        ;# B(dev) = device bounding box in the top cell
    variable outdir .
}

# Lengths are in microns, on the 5 nm grid. Every wire goes where the block files put it;
# nothing here chooses a route.
proc lay::g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc lay::paint_box {layer x1 y1 x2 y2} {
    box values [lay::g $x1] [lay::g $y1] [lay::g $x2] [lay::g $y2]
    paint $layer
}

# Rectangles of the given layers in a saved .mag file, in microns (the generator writes magscale 1 2).
proc lay::mag_rects {file layers} {
    set f [open $file]
    set text [read $f]
    close $f
    set scale 0.01
    if {[regexp {magscale 1 2} $text]} { set scale 0.005 }
    set out {}
    set cur ""
    foreach line [split $text "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> cur]} { continue }
        if {[lsearch -exact $layers $cur] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend out [list $cur [expr {$a*$scale}] [expr {$b*$scale}] [expr {$c*$scale}] [expr {$d*$scale}]]
        }
    }
    return $out
}

proc lay::fixed_bbox {file} {
    set f [open $file]
    set text [read $f]
    close $f
    if {![regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $text -> a b c d]} { error "no FIXED_BBOX in $file" }
    return [list [expr {$a*0.005}] [expr {$b*0.005}] [expr {$c*0.005}] [expr {$d*0.005}]]
}

# Join rectangles that touch or overlap into groups and return each group's bounding box.
proc lay::groups {rects} {
    set boxes {}
    foreach r $rects { lappend boxes [lrange $r 1 4] }
    set changed 1
    while {$changed} {
        set changed 0
        set out {}
        foreach b $boxes {
            set merged 0
            for {set i 0} {$i < [llength $out]} {incr i} {
                lassign [lindex $out $i] x1 y1 x2 y2
                lassign $b a1 b1 a2 b2
                if {$a1 <= $x2 + 1e-6 && $a2 >= $x1 - 1e-6 && $b1 <= $y2 + 1e-6 && $b2 >= $y1 - 1e-6} {
                    lset out $i [list [expr {min($x1,$a1)}] [expr {min($y1,$b1)}] [expr {max($x2,$a2)}] [expr {max($y2,$b2)}]]
                    set merged 1
                    set changed 1
                    break
                }
            }
            if {!$merged} { lappend out $b }
        }
        set boxes $out
    }
    return $boxes
}

# Place one kit device with its bounding box's lower left at (x, y) and record its terminals:
#   MOSFET: g (gate pads, left to right), sd (source/drain strips, left to right), b (guard ring metal, if any)
#   MIM:    top (metal4 over the top plate), bot (metal3 bottom plate)
proc lay::dev {name type x y params} {
    variable T
    variable B
    variable outdir
    set x [lay::g $x]
    set y [lay::g $y]
    box values $x $y $x $y
    magic::gencell sky130::$type $name {*}$params
    set cd [instance list celldef $name]
    if {$cd eq ""} { error "generator made no instance $name ($type $params)" }
    writeall force $cd
    set file [file join $outdir $cd.mag]
    lassign [lay::fixed_bbox $file] bx1 by1 bx2 by2
    set dx [expr {$x - $bx1}]
    set dy [expr {$y - $by1}]
    set B($name) [list $x $y [expr {$x + $bx2 - $bx1}] [expr {$y + $by2 - $by1}]]
    if {[string match *cap_mim* $type]} {
        set T($name,top) [lay::moved [lay::groups [lay::mag_rects $file {metal4}]] $dx $dy]
        set T($name,bot) [lay::moved [lay::groups [lay::mag_rects $file {metal3}]] $dx $dy]
        return
    }
    set dtop -1e9
    set dx1 1e9
    set dx2 -1e9
    foreach r [lay::groups [lay::mag_rects $file {ndiffc pdiffc}]] {
        lassign $r a b c d
        set dtop [expr {max($dtop, $d)}]
        set dx1 [expr {min($dx1, $a)}]
        set dx2 [expr {max($dx2, $c)}]
    }
    set g {}
    set sd {}
    set b {}
    foreach r [lay::groups [lay::mag_rects $file {metal1}]] {
        lassign $r a bb c d
        if {$bb >= $dtop} {
            lappend g $r
        } elseif {$c < $dx1 - 0.01 || $a > $dx2 + 0.01} {
            lappend b $r
        } else {
            lappend sd $r
        }
    }
    set T($name,g) [lsort -real -index 0 [lay::moved $g $dx $dy]]
    set T($name,sd) [lsort -real -index 0 [lay::moved $sd $dx $dy]]
    set T($name,b) [lay::moved $b $dx $dy]
}

proc lay::moved {rects dx dy} {
    set out {}
    foreach r $rects {
        lassign $r a b c d
        lappend out [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return $out
}

# A terminal is DEV.g, DEV.sd, DEV.b, DEV.top or DEV.bot with an optional index: DEV.sd0, DEV.sd2.
# Without an index it means every rectangle of that kind (all gate pads, say).
proc lay::term {spec} {
    variable T
    if {![regexp {^([^.]+)\.([a-z]+)([0-9]*)$} $spec -> d k i]} { error "bad terminal $spec" }
    if {![info exists T($d,$k)]} { error "no terminal $k on $d" }
    set all $T($d,$k)
    if {$i eq ""} { return $all }
    if {$i >= [llength $all]} { error "$spec: $d has [llength $all] $k terminals" }
    return [list [lindex $all $i]]
}

# Metal1 from each terminal rectangle, straight up or down to a metal2 track at y, with a via.
# The stub is 0.26 wide, centred on the terminal. Stubs closer than 0.6 share one via and a
# metal1 bar along the track, which keeps their vias apart.
proc lay::stubs {y specs} {
    set xs {}
    foreach spec $specs {
        foreach r [lay::term $spec] {
            lassign $r a b c d
            set xc [expr {($a + $c) / 2.0}]
            set x1 [expr {$xc - 0.13}]
            set x2 [expr {$xc + 0.13}]
            if {$y > $d} {
                lay::paint_box metal1 $x1 $b $x2 [expr {$y + 0.16}]
            } elseif {$y < $b} {
                lay::paint_box metal1 $x1 [expr {$y - 0.16}] $x2 $d
            } else {
                lay::paint_box metal1 $x1 [expr {min($b, $y - 0.16)}] $x2 [expr {max($d, $y + 0.16)}]
            }
            lappend xs $xc
        }
    }
    set xs [lsort -real $xs]
    set group {}
    foreach xc [concat $xs 1e9] {
        if {[llength $group] > 0 && $xc - [lindex $group end] >= 0.6} {
            set lo [lindex $group 0]
            set hi [lindex $group end]
            if {$hi > $lo} {
                lay::paint_box metal1 [expr {$lo - 0.13}] [expr {$y - 0.16}] [expr {$hi + 0.13}] [expr {$y + 0.16}]
            }
            lay::paint_box via1 [expr {$lo - 0.13}] [expr {$y - 0.13}] [expr {$lo + 0.13}] [expr {$y + 0.13}]
            set group {}
        }
        lappend group $xc
    }
    return $xs
}

# One net's metal2 track at y, from x1 to x2 at least, reaching every terminal given.
proc lay::track {y specs {x1 ""} {x2 ""}} {
    set xs [lay::stubs $y $specs]
    if {$x1 ne ""} { lappend xs $x1 }
    if {$x2 ne ""} { lappend xs $x2 }
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    lay::paint_box metal2 [expr {$lo - 0.2}] [expr {$y - 0.15}] [expr {$hi + 0.2}] [expr {$y + 0.15}]
}

# A metal3 riser at x through the tracks at the heights given, with a via at each.
proc lay::riser {x args} {
    set lo [tcl::mathfunc::min {*}$args]
    set hi [tcl::mathfunc::max {*}$args]
    lay::paint_box metal3 [expr {$x - 0.2}] [expr {$lo - 0.2}] [expr {$x + 0.2}] [expr {$hi + 0.2}]
    foreach y $args {
        lay::paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# A port label on a metal rectangle of the top cell.
proc lay::pin {name layer x1 y1 x2 y2} {
    lay::paint_box $layer $x1 $y1 $x2 $y2
    box values [lay::g $x1] [lay::g $y1] [lay::g $x2] [lay::g $y2]
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Track heights for a channel: the nets from the bottom up, one pitch apart, starting at y.
proc lay::channel {y nets {pitch 0.5}} {
    set out [dict create]
    foreach n $nets {
        if {$n ne "-"} { dict set out $n $y }
        set y [expr {$y + $pitch}]
    }
    return $out
}

# A block's access point: metal3 from its track at y to the block's bottom (y0) or top edge.
proc lay::access {p net x y edge y0 top} {
    variable P
    if {$edge eq "top"} {
        lay::paint_box metal3 [expr {$x - 0.2}] [expr {min($y - 0.2, $top - 0.7)}] [expr {$x + 0.2}] $top
        set P(${p}$net) [list [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top]
    } else {
        lay::paint_box metal3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {max($y + 0.2, $y0 + 0.7)}]
        set P(${p}$net) [list [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y0 + 0.4}]]
    }
    lay::paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Devices of one type and body, abutted left to right from (x, y) so that their guard rings and
# wells merge; the first gets metal on its left ring side (terminal b).
proc lay::row {p names type x y params} {
    foreach name $names {
        set ring [expr {$name eq [lindex $names 0] ? {viagl 100} : {}}]
        lay::dev $p$name $type $x $y [concat $params $ring]
        set x [lindex $lay::B($p$name) 2]
    }
    return $x
}

# Widen a block's supply access point to 0.6 um from y1 to y2.
proc lay::widen {p net y1 y2} {
    variable P
    lassign $P($p$net) a b c d
    set x [expr {($a + $c) / 2.0}]
    lay::paint_box metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    set P($p$net) [list [lay::g [expr {$x - 0.3}]] $b [lay::g [expr {$x + 0.3}]] $d]
}
