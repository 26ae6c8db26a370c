.subckt chan_core pd en rst on off vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff pr a1 a2 diff vdd vss

* SIGNAL CHAIN
Xpr pd amp amp pr vbp_pr vbn_sf vdd vss photoreceptor
Xa1 pr a1 vldc1 vdd vss preamp
Xa2 a1 a2 vldc2 vdd vss preamp
Xdiff a2 diff vref hold holdb sleep vbp_diff vdd vss differencer
Xon von diff on hold vbp_cmp en vdd vss comparator ; fires when diff falls below von
Xoff diff voff off hold vbp_cmp en vdd vss comparator ; fires when diff rises above voff

* HOLD LOGIC
* holdb = not (rst or not en). The differencer opens its reset switch on holdb's rising edge and
* returns hold, which falls tens of ns later, so the outputs stay low during reset and sleep.
XMsp sleep en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 0.42 um2 for matching
XMsn sleep en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; four times the minimum area for matching
XMnp1a nor_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; series pair, two fingers each, twice the inverter width
XMnp1b nor_mid rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnp2a holdb sleep nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnp2b holdb sleep nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMnn1 holdb rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; four times the minimum area for matching
XMnn2 holdb sleep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; as XMnn1
.ends chan_core
