.subckt column_if con_n coff_n any_n con_sense coff_sense any_sense cack_in cack crst_in crst vbp_pu vrefr vdd vss

* BIASES
* Each diode is fed by a reference current sunk from its node, so the pull-up strength and the
* refractory time follow currents, not fixed voltages.
xpu_diode vbp_pu vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one pull-up unit at 100 nA
xrefr_diode vrefr vrefr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=32 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 32 recharge units, about 3 nA for each pixel at 100 nA

* LINE PULL-UPS
xpu_con con_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=80 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 8 uA raises 1 pF in about 120 ns
xpu_coff coff_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=80 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xpu_con
xpu_any any_n vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=80 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xpu_con

* SENSE
* Two inverters a line keep the lines' polarity, active low. The first is long, because the lines
* rise slowly through its threshold.
xcon1_p con con_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against the current during the slow rise
xcon1_n con con_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcon1_p
xcon2_p con_sense con vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sharp edge into the synchroniser
xcon2_n con_sense con vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xcoff1_p coff coff_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcon1_p
xcoff1_n coff coff_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcon1_n
xcoff2_p coff_sense coff vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xcon2_p
xcoff2_n coff_sense coff vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcon2_n
xany1_p any any_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcon1_p
xany1_n any any_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcon1_n
xany2_p any_sense any vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xcon2_p
xany2_n any_sense any vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xcon2_n

* CACK DRIVER
* cack must fall below the pixels' NMOS threshold well inside one clock, because a row granted
* next would otherwise see ack and cack together and reset unreported. The output PMOS is long,
* because a short PMOS that is off while idle leaks about 25 nA/um at ff_hot.
xcack1_p cack_b cack_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a quarter of the output stage
xcack1_n cack_b cack_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcack1_p
xcack2_p cack cack_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 pF of column in a few ns, long because it is off while idle
xcack2_n cack cack_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF below threshold in a few ns at ss_cold

* CRST DRIVER
xcrst1_p crst_b crst_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xcack1_p
xcrst1_n crst_b crst_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xcack1_n
xcrst2_p crst crst_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xcack2_p
xcrst2_n crst crst_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xcack2_n
.ends column_if
