set here [file dirname [file normalize [info script]]]
source [file join $here chan_core.tcl]
source [file join $here handshake.tcl]

# The pixel is chan_core (a subcell, which the channel's benches extract on its own) with the
# handshake beside the comparators, a channel of row and column lines below, and the lines
# that run the length of the column. Tiles abut top to bottom, so every vertical line spans
# the tile exactly and the horizontal ones stay clear of its top and bottom edges.

proc vline {layer net x width y1 y2} {
    lay::paint_box $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    set ::line($net) [list $layer [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]
}

# A metal2 track joined to a metal3 line at x, the track drawn out to it from x0.
proc tap {x y x0} {
    lay::paint_box metal2 [expr {min($x, $x0) - 0.2}] [expr {$y - 0.15}] [expr {max($x, $x0) + 0.2}] [expr {$y + 0.15}]
    lay::paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    lay::paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# A port on the bottom end of a line, or on a metal2 rectangle given.
proc line_pin {net y} {
    lassign $::line($net) layer x1 x2
    lay::pin $net $layer $x1 $y $x2 [expr {$y + 0.6}]
}

if {[catch {
    # CORE AND HANDSHAKE
    load pixel -force
    units microns
    box values 0 0 0 0
    getcell chan_core child 0 0 parent 0 0

    place handshake hs [expr {[lindex $edge(coff) 2] + 1.5}] $ylow
    set rows(hs) {lines middle}

    # LINE CHANNEL
    # Below the core's vss track, from the bottom up. req_n and ack cross the whole tile, as
    # the row lines of a later array would.
    set lines {req_n ack cack crst vrefr con_n coff_n}
    set ybase [expr {[dict get $chan(bottom) vss] - 0.5 * [llength $lines]}]
    set chan(lines) [lay::channel $ybase $lines]
    set ybottom [expr {$ybase - 0.35}]
    set pitch [expr {$ytop - $ybottom}]

    # Only the pixel's own pieces are collected now; each track is drawn again over the span
    # that the core already gave it.
    array set core_reach [array get reach]
    array unset reach
    wire {
        on     {hs.on}
        off    {hs.off}
        en     {hs.en}
        rst    {hs.rst}
        vdd    {hs.vdd}
        vss    {hs.vss}
        req_n  {hs.req_n}
        ack    {hs.ack}
        cack   {hs.cack}
        crst   {hs.crst}
        vrefr  {hs.vrefr}
        con_n  {hs.con_n}
        coff_n {hs.coff_n}
    }
    check_verticals
    foreach key [array names reach] {
        if {[info exists core_reach($key)]} { lappend reach($key) {*}$core_reach($key) }
    }

    # LINES OF THE COLUMN
    # Bias and enable on metal3 left of the core's pins, the column's handshake lines on metal3
    # right of the differencer. vdd, vss and the level straps are metal4 over the core: vdd and
    # the straps above A1 and A2, whose well and source access they drop onto. The straps are
    # 3 um wide, as the column benches' strap resistance assumes. No metal4 line crosses a MIM.
    set x -2.9
    foreach net {en vbp_pr vbn_sf vbp_diff vbp_cmp vref von voff} {
        vline metal3 $net $x 0.4 $ybottom $ytop
        tap $x [dict get $chan($pinned($net)) $net] -2.0
        set x [expr {$x - 0.7}]
    }
    set xleft [expr {$x + 0.7 - 0.5}]

    set right 0
    foreach p [array names edge] { set right [expr {max($right, [lindex $edge($p) 2])}] }
    set x [expr {$right + 1.7}]
    foreach net {cack crst vrefr con_n coff_n} {
        vline metal3 $net $x 0.4 $ybottom $ytop
        lappend reach(lines,$net) $x
        lay::paint_box via2 [expr {$x - 0.14}] [expr {[dict get $chan(lines) $net] - 0.14}] [expr {$x + 0.14}] [expr {[dict get $chan(lines) $net] + 0.14}]
        set x [expr {$x + 0.7}]
    }
    set xright [expr {$x - 0.7 + 0.5}]
    foreach net {req_n ack} { lappend reach(lines,$net) $xleft $xright }

    vline metal4 vss -1.3 2.0 $ybottom $ytop
    foreach y [list 1.0 [expr {[dict get $chan(middle) vss] - 1.0}]] { via3 -1.3 $y }
    foreach {net p port} {vdd a1 nw vldc1 a1 src vldc2 a2 src} {
        lassign $lay::P($p$port) x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        vline metal4 $net $xc [expr {$net eq "vdd" ? 2.0 : 3.0}] $ybottom $ytop
        via3 $xc [dict get $chan(top) $net]
    }

    # TRACKS AND PINS
    foreach key [array names reach] {
        lassign [split $key ,] c net
        set y [dict get $chan($c) $net]
        set xs $reach($key)
        lay::paint_box metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }
    foreach net [array names line] { line_pin $net $ybottom }
    foreach net {req_n ack} {
        set y [dict get $chan(lines) $net]
        lay::pin $net metal2 [expr {$xleft - 0.2}] [expr {$y - 0.15}] [expr {$xleft + 0.6}] [expr {$y + 0.15}]
    }
    foreach net {pd on off rst pr a1 a2 diff} {
        set y [dict get $chan(middle) $net]
        lay::pin $net metal2 -2.2 [expr {$y - 0.15}] -1.4 [expr {$y + 0.15}]
    }

    select top cell
    writeall force
    gds write pixel.gds
    set width [expr {$xright - $xleft}]
    puts "pixel: [format %.2f $width] x [format %.2f $pitch] um, [format %.0f [expr {$width * $pitch}]] um2"

    # SLICE OF FOUR
    # Pixel k of the slice is row k from the bottom. Shared lines are labelled on the bottom tile.
    load pixel_slice -force
    units microns
    for {set k 0} {$k < 4} {incr k} {
        box values 0 0 0 0
        getcell pixel child 0 0 parent 0 [lay::g [expr {$k * $pitch}]]
    }
    foreach net [array names line] { line_pin $net $ybottom }
    for {set k 0} {$k < 4} {incr k} {
        set dy [lay::g [expr {$k * $pitch}]]
        foreach net {req_n ack} {
            set y [expr {[dict get $chan(lines) $net] + $dy}]
            lay::pin $net$k metal2 [expr {$xleft - 0.2}] [expr {$y - 0.15}] [expr {$xleft + 0.6}] [expr {$y + 0.15}]
        }
        set y [expr {[dict get $chan(middle) pd] + $dy}]
        lay::pin pd$k metal2 -2.2 [expr {$y - 0.15}] -1.4 [expr {$y + 0.15}]
    }
    select top cell
    writeall force
    gds write pixel_slice.gds
    puts "pixel_slice: [format %.2f $width] x [format %.2f [expr {4 * $pitch}]] um"
} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
quit -noprompt
