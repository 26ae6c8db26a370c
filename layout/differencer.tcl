namespace eval differencer {
    variable ox 0
    variable oy 0
    variable prefix ""
}

# HELPERS (block coordinates)

proc differencer::dev {name type x y params} {
    variable ox
    variable oy
    variable prefix
    lay::dev $prefix$name $type [expr {$ox + $x}] [expr {$oy + $y}] $params
}

# Terminals are given without the prefix: "inp.g" becomes "${prefix}inp.g".
proc differencer::track {y terms {x1 ""} {x2 ""}} {
    variable ox
    variable oy
    variable prefix
    set specs {}
    foreach t $terms { lappend specs $prefix$t }
    if {$x1 ne ""} { set x1 [expr {$ox + $x1}] }
    if {$x2 ne ""} { set x2 [expr {$ox + $x2}] }
    lay::track [expr {$oy + $y}] $specs $x1 $x2
}

proc differencer::paint {layer x1 y1 x2 y2} {
    variable ox
    variable oy
    lay::paint_box $layer [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

# Metal3 riser at x from y1 to y2, with a via2 at each track in vias.
proc differencer::lane {x y1 y2 vias {width 0.34}} {
    set half [expr {$width / 2.0}]
    differencer::paint metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach y $vias {
        differencer::paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# Metal1 jumper between two metal2 tracks. Under the MIM array, where no metal3 may pass, it
# crosses a row along a shared guard ring, which is li only.
proc differencer::jumper {x y1 y2} {
    differencer::paint metal1 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}]
    foreach y [list $y1 $y2] {
        differencer::paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

proc differencer::access {port x1 y1 x2 y2} {
    variable ox
    variable oy
    variable prefix
    set ::lay::P($prefix$port) [list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}

proc draw_differencer {prefix x0 y0} {
    set differencer::ox $x0
    set differencer::oy $y0
    set differencer::prefix $prefix
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    set plvt sky130_fd_pr__pfet_01v8_lvt
    set ring {guard 1 topc 1 botc 0}

    # MIRROR ROW (bottom, under the array)
    differencer::dev mirror_low  $nmos  0.3  2.1 [list w 1 l 8 nf 1 {*}$ring viagl 100]
    differencer::dev mirror_high $nmos 10.23 2.1 [list w 2 l 2 nf 1 {*}$ring]
    differencer::dev sink_high   $nmos 13.66 2.1 [list w 2 l 2 nf 1 {*}$ring]
    differencer::dev sink_low    $nmos 17.59 2.1 [list w 1 l 8 nf 1 {*}$ring]

    differencer::track 0.6 {mirror_low.b mirror_low.sd0 sink_low.sd1} "" 25.9
    differencer::track 1.2 {mirror_low.sd1 mirror_high.sd0}
    differencer::track 1.2 {sink_high.sd1 sink_low.sd0}
    differencer::track 1.8 {mirror_high.sd1} "" 13.66
    differencer::track 1.8 {sink_high.sd0} "" 18.85
    differencer::track 5.75 {mirror_low.g mirror_high.g sink_high.g sink_low.g} 10.02 13.66
    differencer::jumper 13.66 1.8 5.75

    # TAIL AND STARVE ROW
    differencer::dev tail   $pmos  0.3  7.3 [list w 1 l 4 nf 2 {*}$ring viagl 100]
    differencer::dev starve $pmos 10.02 7.3 [list w 1 l 4 nf 1 {*}$ring]
    differencer::dev cut    $pmos 15.45 7.3 [list w 1 l 0.5 nf 1 {*}$ring]

    differencer::track 6.35 {tail.sd1 cut.sd0}
    differencer::track 6.35 {cut.sd1} "" 17.6
    differencer::track 6.95 {starve.sd1} "" 21.25
    differencer::track 7.55 {tail.b tail.sd0 tail.sd2 starve.sd0} "" 20.4
    differencer::track 9.95 {tail.g starve.g} "" 18.15
    differencer::track 10.55 {cut.g} "" 22.45
    # xcut's gate drops to 5.15 at x 22.45 and runs under the reset N row to the sleep lane,
    # because the N row's gate tracks block 10.45.
    differencer::track 5.15 {} 22.45 31.5
    differencer::jumper 10.02 5.75 10.55
    differencer::jumper 17.6 6.35 11.15

    # INPUT PAIR
    differencer::dev inp $plvt 0.3  11.5 [list w 6 l 6 nf 1 {*}$ring viagl 100]
    differencer::dev inn $plvt 7.73 11.5 [list w 6 l 6 nf 1 {*}$ring]
    differencer::paint metal1 0.185 9.5 0.415 11.6

    differencer::track 10.55 {inp.sd1} 10.02
    differencer::track 11.15 {inp.sd0 inn.sd0} "" 17.6
    differencer::track 11.75 {inn.sd1} 10.0 18.85

    # C1 AND C2 ARRAY
    # Three columns and five rows, C2 in the middle. Gaps next to C2 are wider so that no C1
    # metal3 comes within 1.34 um of C2's MIM (capm.11) and C2's plate clears the C1 MIMs.
    set columns {0 6.2 12.4}
    set rows {1.2 5.24 9.98 14.72 18.76}
    set names {c1a c1b c1c c1d c1e c1f c1g c1h c1i c1j c1k c1l c1m c1n}
    set index 0
    foreach row $rows {
        foreach column $columns {
            if {$row == 9.98 && $column == 6.2} {
                set name c2
            } else {
                set name [lindex $names $index]
                incr index
            }
            differencer::dev $name sky130_fd_pr__cap_mim_m3_1 $column $row {w 3.2 l 3.2}
        }
    }

    # C1 bottom plates joined in one metal3 sheet around a hole for C2
    differencer::paint metal3  0.0  1.2  5.06 22.36
    differencer::paint metal3 11.66 1.2 17.46 22.36
    differencer::paint metal3  5.06 1.2 11.66  8.84
    differencer::paint metal3  5.06 14.72 11.66 22.36

    # C2 bottom plate down to the diff track
    differencer::paint via2 9.86 11.61 10.14 11.89

    # Top plates: one metal4 strap a column, joined by a bar above the array
    foreach column $columns {
        differencer::paint metal4 [expr {$column + 1.2}] 1.5 [expr {$column + 2.4}] 23.2
    }
    differencer::paint metal4 1.2 22.6 18.45 23.2
    differencer::paint metal3 17.95 22.6 18.35 23.2
    differencer::paint via3 17.99 22.74 18.31 23.06

    # RESET SEQUENCE, N ROW
    set logic_n [list w 0.84 l 0.3 nf 1 {*}$ring]
    differencer::dev release_n $nmos 23.33 7.8 [list {*}$logic_n viagl 100]
    differencer::dev hold_n    $nmos 25.06 7.8 $logic_n
    differencer::dev fast3_n   $nmos 26.79 7.8 $logic_n
    differencer::dev fast2_n   $nmos 28.52 7.8 $logic_n
    differencer::dev fast1_n   $nmos 30.25 7.8 $logic_n

    differencer::track 6.35 {release_n.b release_n.sd1 hold_n.sd1 fast3_n.sd0 fast2_n.sd0 fast1_n.sd0} 25.9
    differencer::track 6.95 {release_n.sd0} "" 25.0
    differencer::track 6.95 {hold_n.sd0} "" 26.9
    differencer::track 6.95 {fast2_n.sd1} 28.9
    differencer::track 6.95 {fast1_n.sd1} 30.8
    differencer::track 7.55 {fast3_n.sd1} 23.7

    differencer::track 9.85 {hold_n.g} 25.0
    differencer::track 9.85 {fast3_n.g} "" 28.9
    differencer::track 9.85 {fast1_n.g} "" 32.7
    differencer::track 10.45 {release_n.g} 23.7
    differencer::track 10.45 {fast2_n.g} "" 30.8

    # RESET SEQUENCE, P ROW
    set logic_p [list w 0.84 l 0.5 nf 1 {*}$ring]
    differencer::dev release_p $pmos 23.33 12.0 [list {*}$logic_p viagl 100]
    differencer::dev hold_p    $pmos 25.26 12.0 $logic_p
    differencer::dev fast3_p   $pmos 27.19 12.0 $logic_p
    differencer::dev fast2_p   $pmos 29.12 12.0 $logic_p
    differencer::dev fast1_p   $pmos 31.05 12.0 $logic_p

    differencer::track 11.05 {release_p.sd0} 21.25
    differencer::track 11.05 {release_p.sd1} "" 25.0
    differencer::track 11.05 {hold_p.sd0} "" 26.9
    differencer::track 11.05 {fast2_p.sd1} 28.9
    differencer::track 11.65 {fast3_p.sd1} 23.7
    differencer::track 11.65 {fast1_p.sd1} 30.8
    differencer::track 12.25 {release_p.b hold_p.sd1 fast3_p.sd0 fast2_p.sd0 fast1_p.sd0} 20.4

    differencer::track 14.1 {hold_p.g} 25.0
    differencer::track 14.1 {fast3_p.g} "" 28.9
    differencer::track 14.1 {fast1_p.g} "" 32.7
    differencer::track 14.7 {release_p.g} 23.7
    differencer::track 14.7 {fast2_p.g} "" 30.8

    # RESET ISLAND
    # xdummy and xreset_fg sit in a p-well on vref inside a deep n-well. The ring's n-well is
    # merged with the input pair's and the P row's wells, because nwell.7 wants any other n-well
    # 4.5 um away.
    differencer::dev dummy    $nmos 19.69 18.9 [list w 0.42 l 0.18 nf 1 {*}$ring viagl 100]
    differencer::dev reset_fg $nmos 22.12 18.9 [list w 0.84 l 0.15 nf 1 {*}$ring]
    box values [expr {$x0 + 18.35}] [expr {$y0 + 17.6}] [expr {$x0 + 25.0}] [expr {$y0 + 22.3}]
    # The kit's procedure reads the box size in internal units
    units internal
    sky130::deep_nwell_draw
    units microns
    differencer::paint nwell 15.3 17.2 18.35 22.7
    differencer::paint nwell 18.3 13.9 25.4 17.3

    # Island ring tap down to the P row's vdd track
    differencer::paint metal1 21.285 12.25 21.515 17.745
    differencer::paint viali 21.315 17.485 21.485 17.655
    differencer::paint metal1 21.27 12.09 21.53 12.41
    differencer::paint via1 21.27 12.12 21.53 12.38

    # RESET AND SLEEP SWITCHES
    differencer::dev reset_diff $nmos 25.8  18.9 [list w 0.84 l 0.15 nf 1 {*}$ring]
    differencer::dev clamp      $nmos 27.88 18.9 [list w 0.42 l 0.15 nf 1 {*}$ring]
    differencer::dev sleep      $nmos 29.46 18.9 [list w 0.42 l 0.15 nf 1 {*}$ring]

    # fg runs on one short track from xinn's gate to the reset island, with vref above it
    differencer::track 19.15 {inn.g dummy.sd0 dummy.sd1 reset_fg.sd0} 18.15
    differencer::track 19.75 {inp.g dummy.b} 19.55 31.3
    differencer::track 19.15 {clamp.sd1 sleep.sd1} "" 31.3
    differencer::jumper 31.3 19.15 19.75
    differencer::track 18.55 {reset_fg.sd1 reset_diff.sd1 clamp.sd0}
    differencer::track 17.95 {reset_diff.sd0 sleep.sd0} 28.3
    differencer::track 15.3 {} 18.85 28.3
    differencer::track 21.35 {dummy.g clamp.g} 25.0
    differencer::track 21.35 {sleep.g} "" 31.5
    differencer::track 21.95 {reset_fg.g} "" 23.7
    differencer::track 21.95 {reset_diff.g} "" 26.9

    # RISERS
    differencer::lane 18.15 0 10.15 {9.95}                             ;# vbp
    differencer::lane 18.15 18.95 23.2 {19.15}                         ;# fg
    differencer::lane 18.85 0 15.5 {1.8 11.75 15.3}                    ;# diff
    differencer::lane 19.55 0 19.95 {19.75}                            ;# vref
    differencer::lane 20.4 0 12.45 {7.55 12.25} 0.6                    ;# vdd
    differencer::lane 21.25 6.75 11.25 {6.95 11.05}                    ;# starve
    differencer::lane 22.45 4.95 10.75 {5.15 10.55}                    ;# sleep
    differencer::lane 23.7 7.35 22.15 {7.55 10.45 11.65 14.7 21.95}    ;# hold_fast
    differencer::lane 25.0 6.75 21.55 {6.95 9.85 11.05 14.1 21.35}     ;# release
    differencer::lane 25.9 0 6.55 {0.6 6.35} 0.6                       ;# vss
    differencer::lane 26.9 0 22.15 {6.95 11.05 21.95}                  ;# hold
    differencer::lane 28.3 15.1 18.15 {15.3 17.95}                     ;# diff
    differencer::lane 28.9 6.75 14.3 {6.95 9.85 11.05 14.1}            ;# fast2
    differencer::lane 30.8 6.75 14.9 {6.95 10.45 11.65 14.7}           ;# fast1
    differencer::lane 31.5 0 21.55 {5.15 21.35}                        ;# sleep
    differencer::lane 32.7 0 14.3 {9.85 14.1}                          ;# holdb

    # ACCESS POINTS
    differencer::paint metal3 0.3 22.36 0.9 23.3
    differencer::access a2     0.3 22.3 0.9 23.3
    differencer::access vbp   18.0  0.0 18.3 1.0
    differencer::access diff  18.7  0.0 19.0 1.0
    differencer::access vref  19.4  0.0 19.7 1.0
    differencer::access vdd   20.1  0.0 20.7 1.0
    differencer::access hold  26.75 0.0 27.05 1.0
    differencer::access vss   25.6  0.0 26.2 1.0
    differencer::access sleep 31.35 0.0 31.65 1.0
    differencer::access holdb 32.55 0.0 32.85 1.0
    set lay::S($prefix) {33.4 23.3}
}
