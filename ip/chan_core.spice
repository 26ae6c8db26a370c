.subckt chan_core pd en rst on off vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff pr a1 a2 diff vdd vss

* SIGNAL CHAIN
Xpr pd amp amp pr vbp_pr vbn_sf vdd vss photoreceptor
Xa1 pr a1 vldc1 vdd vss preamp
Xa2 a1 a2 vldc2 vdd vss preamp
Xdiff a2 diff vref hold holdb sleep vbp_diff vdd vss differencer
Xon von diff on hold vbp_cmp vdd vss comparator ; fires when diff falls below von
Xoff diff voff off hold vbp_cmp vdd vss comparator ; fires when diff rises above voff

* HOLD LOGIC
* hold = rst or not en, so the differencer is reset and the outputs are held low while asleep
XMsp sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMsn sleep en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnp1a nor_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, two fingers each, twice the inverter width
XMnp1b nor_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnp2a holdb sleep nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnp2b holdb sleep nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnn1 holdb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnn2 holdb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhp hold holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMhn hold holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends chan_core
