.subckt lc_ota inp inn out vbn vdd vss

* INPUT PAIR
* The pair and the mirror are ratioed 1:8 so that the output side carries 8/9 of the tail.
* This gives about 1.8 times the transconductance of a balanced pair for the same current.
XM1 d1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion, L=4 keeps gds low for the standing offset
XM2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 m=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; eight units of XM1, G_ota near 90 uS

* MIRROR LOAD
XMp1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small area keeps the mirror pole near 4 MHz
XMp2 out d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; saturated with out up to 0.21 V below vdd

* TAIL
XMt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nine copies of the ib_lc unit, 4.5 uA

Cw_d1 d1 vss 2f
Cw_tail tail vss 3f
.ends lc_ota
