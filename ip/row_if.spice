.subckt row_if req_n req_sense ack_in ack any_n vbp_pu vdd vss

* REQUEST PULL-UP
xpull req_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 20 units of the vbp_pu mirror, 2 uA raises 0.2 pF of row in about 90 ns

* REQUEST SENSE
* req_sense keeps the line's polarity, active low, for the controller's req_n input. The first
* inverter is long, because the line rises slowly through its threshold.
xsense1_p req req_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against the current during the slow rise
xsense1_n req req_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xsense1_p
xsense2_p req_sense req vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sharp edge into the synchroniser
xsense2_n req_sense req vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* ANY REQUEST
xany any_n req vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the minimum, 1 pF against 8 uA in about 10 ns

* ACK DRIVER
* A short PMOS that is off while idle leaks about 25 nA/um at ff_hot, so the ones off at rest are
* drawn at 0.5 um.
xack1_p ack_b ack_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small load for the bridge
xack1_n ack_b ack_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xack2_p ack ack_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 pF of row in a few ns, long because it is off while idle
xack2_n ack ack_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xack2_p
.ends row_if
