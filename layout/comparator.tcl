proc draw_comparator {p x0 y0} {
    # Channels between the rows hold the metal2 tracks, gate tracks below source and drain
    # tracks, so that stubs of different nets never cross. first_out, reached from both rows of
    # channel 2, takes one track between the two groups. Short pieces share a height with another
    # net where their spans leave room, which keeps the sleep foot from adding tracks.
    set gate {guard 1 topc 1 botc 0}
    set gap 0.35

    # CHANNEL 0 AND ROW 1: MIRROR PAIR AND FOOT
    # first_out shares first_inp's height, right of the mirror's drain strip, and rises at the
    # right end of the riser columns.
    set ch0 [lay::channel [expr {$y0 + $gap}] {vss first_inp foot}]
    dict set ch0 first_out [dict get $ch0 first_inp]
    set y [expr {[dict get $ch0 foot] + $gap + 0.15}]
    lay::dev ${p}mirror sky130_fd_pr__nfet_01v8 $x0 $y [concat {w 0.5 l 6 viagl 100} $gate]
    lay::dev ${p}sink sky130_fd_pr__nfet_01v8 [lindex $lay::B(${p}mirror) 2] $y [concat {w 0.5 l 6} $gate]
    # The foot is shorter than sink, so its ring side against sink's carries no contacts (glc 0).
    lay::dev ${p}foot sky130_fd_pr__nfet_01v8 [lindex $lay::B(${p}sink) 2] $y [concat {w 0.42 l 0.5 glc 0} $gate]

    # CHANNEL 1 AND ROW 2: GAIN AND OUTPUT NOR
    set ch1 [lay::channel [expr {[lindex $lay::B(${p}sink) 3] + $gap}] {first_inp vss second out nor_mid vdd}]
    # Row 2 starts above the out track. nor_mid and vdd, reached only by the NOR pfets' strips,
    # run in metal2 over the row. foot takes nor_mid's height left of the NOR, and en takes
    # first_inp's height above the foot's gate, right of first_inp's end.
    dict set ch1 foot [dict get $ch1 nor_mid]
    dict set ch1 en [dict get $ch1 first_inp]
    set y [expr {[dict get $ch1 out] + $gap + 0.15}]
    lay::dev ${p}gain sky130_fd_pr__nfet_01v8 $x0 $y [concat {w 0.5 l 6 viagl 100} $gate]
    lay::dev ${p}nor_na sky130_fd_pr__nfet_01v8 [expr {[lindex $lay::B(${p}gain) 2] + 0.5}] $y [concat {w 0.42 l 0.3 viagl 100} $gate]
    lay::dev ${p}nor_nb sky130_fd_pr__nfet_01v8 [lindex $lay::B(${p}nor_na) 2] $y [concat {w 0.42 l 0.3} $gate]
    # The NOR pfets stand 0.8 um from the nfets, because their n-well reaches past the bounding box.
    set x [expr {[lindex $lay::B(${p}nor_nb) 2] + 0.8}]
    lay::dev ${p}nor_pa sky130_fd_pr__pfet_01v8 $x $y [concat {w 1 l 0.5 viagl 100} $gate]
    lay::dev ${p}nor_pb sky130_fd_pr__pfet_01v8 [lindex $lay::B(${p}nor_pa) 2] $y [concat {w 1 l 0.5} $gate]

    # CHANNEL 2 AND ROW 3: INPUT PAIR, FINGERS INP INN INN INP
    set ch2 [lay::channel [expr {[lindex $lay::B(${p}gain) 3] + $gap}] {hold second first_out first_inp tail}]
    set y [expr {[dict get $ch2 tail] + $gap + 0.15}]
    lay::row $p {inp1 inn1 inn2 inp2} sky130_fd_pr__pfet_01v8_lvt $x0 $y [concat {w 2.5 l 2.5} $gate]

    # CHANNEL 3 AND ROW 4: BIAS PFETS
    set ch3 [lay::channel [expr {[lindex $lay::B(${p}inp1) 3] + $gap}] {inp inn tail second vdd}]
    set y [expr {[dict get $ch3 vdd] + $gap + 0.15}]
    lay::dev ${p}tail sky130_fd_pr__pfet_01v8 $x0 $y [concat {w 1 l 4 nf 2 viagl 100} $gate]
    lay::dev ${p}load sky130_fd_pr__pfet_01v8 [lindex $lay::B(${p}tail) 2] $y [concat {w 1 l 4} $gate]
    set ch4 [lay::channel [expr {[lindex $lay::B(${p}tail) 3] + $gap}] {vbp}]

    set width 0
    foreach d {mirror sink foot nor_pb inp2 load} {
        set width [expr {max($width, [lindex $lay::B(${p}$d) 2] - $x0)}]
    }
    set top [expr {[dict get $ch4 vbp] + $gap}]
    set lay::S($p) [list $width [expr {$top - $y0}]]

    # RISER COLUMNS
    # en leaves straight above the foot's gate, clear of every other column.
    set k 0
    foreach n {vss first_inp foot second out hold tail vdd vbp inp inn first_out} {
        set cx($n) [expr {$x0 + 1.0 + 0.7 * $k}]
        incr k
    }
    lassign [lindex $lay::T(${p}foot,g) 0] gx1 gy1 gx2 gy2
    set cx(en) [lay::g [expr {($gx1 + $gx2) / 2.0}]]

    # TRACKS
    lay::track [dict get $ch0 vss] [list ${p}mirror.b ${p}foot.sd1] $cx(vss)
    lay::track [dict get $ch0 first_inp] [list ${p}mirror.sd1] $cx(first_inp)
    lay::track [dict get $ch0 first_out] [list ${p}sink.sd1] $cx(first_out)
    lay::track [dict get $ch0 foot] [list ${p}mirror.sd0 ${p}sink.sd0 ${p}foot.sd0] $cx(foot)

    lay::track [dict get $ch1 first_inp] [list ${p}mirror.g ${p}sink.g] $cx(first_inp)
    lay::track [dict get $ch1 en] [list ${p}foot.g] $cx(en)
    lay::track [dict get $ch1 vss] [list ${p}nor_na.sd0 ${p}nor_nb.sd1 ${p}gain.b ${p}nor_na.b] $cx(vss)
    lay::track [dict get $ch1 foot] [list ${p}gain.sd0] $cx(foot)
    lay::track [dict get $ch1 second] [list ${p}gain.sd1] $cx(second)
    lay::track [dict get $ch1 out] [list ${p}nor_na.sd1 ${p}nor_nb.sd0 ${p}nor_pb.sd1] $cx(out)
    lay::track [dict get $ch1 nor_mid] [list ${p}nor_pa.sd1 ${p}nor_pb.sd0]
    lay::track [dict get $ch1 vdd] [list ${p}nor_pa.sd0 ${p}nor_pa.b] $cx(vdd)

    lay::track [dict get $ch2 hold] [list ${p}nor_nb.g ${p}nor_pb.g] $cx(hold)
    lay::track [dict get $ch2 second] [list ${p}nor_na.g ${p}nor_pa.g] $cx(second)
    lay::track [dict get $ch2 first_out] [list ${p}gain.g ${p}inn1.sd0 ${p}inn2.sd0] $cx(first_out)
    lay::track [dict get $ch2 first_inp] [list ${p}inp1.sd0 ${p}inp2.sd0] $cx(first_inp)
    lay::track [dict get $ch2 tail] [list ${p}inp1.sd1 ${p}inn1.sd1 ${p}inn2.sd1 ${p}inp2.sd1 ${p}inp1.b] $cx(tail)

    lay::track [dict get $ch3 inp] [list ${p}inp1.g ${p}inp2.g] $cx(inp)
    lay::track [dict get $ch3 inn] [list ${p}inn1.g ${p}inn2.g] $cx(inn)
    lay::track [dict get $ch3 tail] [list ${p}tail.sd1] $cx(tail)
    lay::track [dict get $ch3 second] [list ${p}load.sd1] $cx(second)
    lay::track [dict get $ch3 vdd] [list ${p}tail.sd0 ${p}tail.sd2 ${p}load.sd0 ${p}tail.b] $cx(vdd)

    lay::track [dict get $ch4 vbp] [list ${p}tail.g ${p}load.g] $cx(vbp)

    # RISERS
    lay::riser $cx(vss) [dict get $ch0 vss] [dict get $ch1 vss]
    lay::riser $cx(first_inp) [dict get $ch0 first_inp] [dict get $ch1 first_inp] [dict get $ch2 first_inp]
    lay::riser $cx(first_out) [dict get $ch0 first_out] [dict get $ch2 first_out]
    lay::riser $cx(foot) [dict get $ch0 foot] [dict get $ch1 foot]
    lay::riser $cx(second) [dict get $ch1 second] [dict get $ch2 second] [dict get $ch3 second]
    lay::riser $cx(tail) [dict get $ch2 tail] [dict get $ch3 tail]
    lay::riser $cx(vdd) [dict get $ch1 vdd] [dict get $ch3 vdd]

    # ACCESS POINTS
    # out, hold and en leave from channels 1 and 2, so their metal3 crosses the rows above.
    foreach {n ch edge} [list vss $ch0 bottom inp $ch3 top inn $ch3 top out $ch1 top vdd $ch3 top vbp $ch4 top hold $ch2 top en $ch1 top] {
        lay::access $p $n $cx($n) [dict get $ch $n] $edge $y0 $top
    }
}
