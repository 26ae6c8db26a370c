.subckt handshake on off en ack cack crst vrefr req_n con_n coff_n rst vdd vss

* ROW REQUEST
* Open drain, the row's pull-up sits in row_if.
xreq_on req_n on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, some 50 times the row pull-up's 2 uA
xreq_off req_n off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xreq_on

* POLARITY ONTO THE COLUMN
* The ack device sits on the line, so a pixel that fires without its ack adds only a junction.
xcon_ack con_n ack con_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the minimum, 1 pF against 8 uA in about 15 ns at ss_cold
xcon_on con_mid on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xcon_ack
xcoff_ack coff_n ack coff_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xcon_ack
xcoff_off coff_mid off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xcon_ack

* REFRACTORY NODE
xrefr_ack refr ack refr_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, the pair still beats xkeep about tenfold
xrefr_cack refr_mid cack vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, and a small gate on the column's cack
xrefr_crst refr crst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so its leakage stays far below the recharge current at ff_hot
xrefr_sleep refr en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xrefr_crst

* LOCAL INVERTER OF EN
* The sleep clamp needs en inverted. Two small devices here cost less than a second enable line
* along the column, and they draw nothing once en has settled.
xen_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against off-state leakage, drives two gates only
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xen_p

* RECHARGE
* The cut opens the recharge in sleep, so that xrefr_sleep holds refr without a current through it.
xcut feed en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against leakage in sleep, a few mV at nA
xrecharge refr vrefr feed vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one unit of the vrefr mirror in column_if, long for matching

* RESET OUTPUT
* refr ramps at a few tenths of a volt a microsecond. Both inverter devices are long, which keeps
* the current through them under 1 uA while refr passes the threshold, and xkeep then snaps refr
* to vdd, so rst falls within about 20 ns.
xrst_p rst refr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ raises rst and the core's hold gates in about 15 ns at ss_cold
xrst_n rst refr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit the current during the ramp, and most of refr's capacitance
xkeep refr rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback, the reset pair and xrefr_crst overcome it

.ends handshake
