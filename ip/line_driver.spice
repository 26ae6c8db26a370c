.subckt line_driver ctl line en en_b vpreset vdd vss

* DRIVER
* Regular PMOS, so the gate stays inside the OTA's output range: 0.61 V of Vsg at 0.3 uA (ff_hot,
* one pixel) to 1.06 V at 40 uA (ss_cold, a column), saturated with 0.2 V across it at 40 uA.
XMdrv line gate src vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twenty fingers make 160/0.5

* SLEEP SWITCHES
* The switch in the source cuts the line while the gate keeps its operating voltage on Cc, so
* the line comes back at its own current at wake without slewing the compensated gate.
XMsw src en_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 0.6 kOhm, 25 mV at 40 uA at ss_cold
XMpass_n gate en ctl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; transmission gate, carries no DC current
XMpass_p gate en_b ctl vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* COMPENSATION
* The dominant pole of the level loop sits on the gate. Its capacitor returns to vpreset, a PMOS
* diode below vdd, so the held Vsg follows the supply and an uncharged capacitor at power-up
* leaves the gate near its operating point rather than at vdd.
Xcc gate vpreset sky130_fd_pr__cap_mim_m3_1 w=48 l=48 ; 4.6 pF

Cw_gate gate vss 5f
Cw_src src vss 5f
.ends line_driver
