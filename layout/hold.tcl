proc draw_hold {p x0 y0} {
    # sleep = not en, holdb = not (rst or sleep); hold comes back from the differencer
    set gate {guard 1 topc 1 botc 0}
    set gap 0.35

    # CHANNEL 0 AND NFET ROW
    set ch0 [lay::channel [expr {$y0 + $gap}] {vss sleep holdb}]
    set y [expr {[dict get $ch0 holdb] + $gap + 0.15}]
    lay::row $p {sn nn1 nn2} sky130_fd_pr__nfet_01v8 $x0 $y [concat {w 0.84 l 0.3} $gate]

    # CHANNEL 1 AND PFET ROW
    # The series pair is two fingers of 0.84, so every pfet has the same height and the rings abut.
    set ch1 [lay::channel [expr {[lindex $lay::B(${p}sn) 3] + $gap}] {en rst sleep holdb nor_mid vdd}]
    set y [expr {[dict get $ch1 vdd] + $gap + 0.15}]
    set x $x0
    foreach {d nf} {sp 1 np1 2 np2 2} {
        set ring [expr {$d eq "sp" ? {viagl 100} : {}}]
        lay::dev ${p}$d sky130_fd_pr__pfet_01v8 $x $y [concat [list w 0.84 l 0.5 nf $nf] $ring $gate]
        set x [lindex $lay::B(${p}$d) 2]
    }
    set ch2 [lay::channel [expr {[lindex $lay::B(${p}sp) 3] + $gap}] {en rst sleep}]
    set top [expr {[dict get $ch2 sleep] + $gap}]
    set width [expr {max($x, [lindex $lay::B(${p}nn2) 2]) - $x0}]

    # RISER COLUMNS
    set k 0
    foreach n {vss sleep holdb en rst vdd} {
        set cx($n) [expr {$x0 + 0.6 + 0.7 * $k}]
        incr k
    }
    set lay::S($p) [list [expr {max($width, $cx(vdd) + 0.6 - $x0)}] [expr {$top - $y0}]]

    # TRACKS
    lay::track [dict get $ch0 vss] [list ${p}sn.sd0 ${p}nn1.sd1 ${p}nn2.sd0 ${p}sn.b] $cx(vss)
    lay::track [dict get $ch0 sleep] [list ${p}sn.sd1] $cx(sleep)
    lay::track [dict get $ch0 holdb] [list ${p}nn1.sd0 ${p}nn2.sd1] $cx(holdb)

    lay::track [dict get $ch1 en] [list ${p}sn.g] $cx(en)
    lay::track [dict get $ch1 rst] [list ${p}nn1.g] $cx(rst)
    lay::track [dict get $ch1 sleep] [list ${p}nn2.g ${p}sp.sd1] $cx(sleep)
    lay::track [dict get $ch1 holdb] [list ${p}np2.sd1] $cx(holdb)
    lay::track [dict get $ch1 nor_mid] [list ${p}np1.sd1 ${p}np2.sd0 ${p}np2.sd2]
    lay::track [dict get $ch1 vdd] [list ${p}sp.sd0 ${p}np1.sd0 ${p}np1.sd2 ${p}sp.b] $cx(vdd)

    lay::track [dict get $ch2 en] [list ${p}sp.g] $cx(en)
    lay::track [dict get $ch2 rst] [list ${p}np1.g] $cx(rst)
    lay::track [dict get $ch2 sleep] [list ${p}np2.g] $cx(sleep)

    # RISERS AND ACCESS POINTS
    lay::riser $cx(sleep) [dict get $ch0 sleep] [dict get $ch1 sleep] [dict get $ch2 sleep]
    lay::riser $cx(holdb) [dict get $ch0 holdb] [dict get $ch1 holdb]
    foreach n {en rst} {
        lay::riser $cx($n) [dict get $ch1 $n] [dict get $ch2 $n]
    }
    foreach {n ch edge} [list vss $ch0 bottom en $ch2 top rst $ch2 top vdd $ch1 top sleep $ch2 top holdb $ch1 top] {
        lay::access $p $n $cx($n) [dict get $ch $n] $edge $y0 $top
    }
}
