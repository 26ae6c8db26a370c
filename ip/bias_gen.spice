.subckt bias_gen en en_b ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vdd vss

* ENABLE INVERTER
XMinvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives only switch gates, the line drivers' included
XMinvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* PMOS BIAS UNITS
XMpr ib_pr ib_pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS bias unit, 100 nA
XMdiff ib_diff ib_diff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS bias unit, 100 nA
XMcmp ib_cmp ib_cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; PMOS bias unit, 100 nA

* NMOS BIAS UNITS AND SET POINTS
XMsf ib_sf ib_sf vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NMOS bias unit, 100 nA
XMlc ib_lc ib_lc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one OTA tail unit at 0.5 uA
XMa1 ib_a1 ib_a1 sp1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 m=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; preamp load stack at twice the width, sets vodc1 at 0.15 uA a stage
XMa1b sp1 sp1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 m=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; lower half of the stack
XMa2 ib_a2 ib_a2 sp2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 m=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; as XMa1, sets vodc2
XMa2b sp2 sp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 m=2 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; lower half of the stack

* SLEEP SWITCHES
* Each switch takes the bench current while en is low, so every mirror fed from the pin is off.
* ib_pr, ib_sf, ib_diff and ib_cmp have none: their lines carry the gates of a whole column and
* keep their voltage through sleep. The photoreceptors stay biased, and each pixel's differencer
* amplifier and comparators cut their own branches.
XSlc ib_lc en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, carries only the bench current in sleep
XSa1 ib_a1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, carries only the bench current in sleep
XSa2 ib_a2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, carries only the bench current in sleep

Cw_en_b en_b vss 10f
Cw_sp1 sp1 vss 1f
Cw_sp2 sp2 vss 1f
.ends bias_gen
