.subckt lc_ota inp inn out vbn vdd vss

* INPUT PAIR
* The OTA drives only the line driver's gate, so it carries no DC output current. A small tail
* keeps its transconductance low, so the gate's compensation stays a few pF.
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small gate, so a1_rep carries the pixel's a1 load and no more
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XM1

* MIRROR LOAD
XMp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small area keeps the mirror pole well above the crossover
XMp2 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XMp1

* TAIL
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one copy of the ib_lc unit, 0.5 uA

Cw_d1 d1 vss 2f
Cw_tail tail vss 3f
.ends lc_ota
