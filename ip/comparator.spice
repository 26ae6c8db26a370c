* COMPARATOR
.subckt comparator inp inn out hold vbp en vdd vss

* INPUT STAGE
* Pair fingers in the order inp, inn, inn, inp, in a well of their own on tail
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two bias units, 200 nA; one w=2 device gives only 111 nA at tt
xinp1 first_inp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one of two fingers, 12.5 um2 a side for about 5 mV of offset; W/L kept at 1, so Vsg drops only 20 mV
xinn1 first_out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one of two fingers
xinn2 first_out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one of two fingers
xinp2 first_inp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one of two fingers
xmirror first_inp first_inp foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L of 1/12 as before for the pair's Vsd, 3 um2 for about 2 mV of offset
xsink first_out first_inp foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xmirror

* GAIN STAGE
* xgain runs at the density of xmirror, so its trip point sits at the balanced first_out.
xload second vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one bias unit, 100 nA
xgain second first_out foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same size and current as xmirror

* SLEEP CUT
* The foot opens both stages in sleep while vbp keeps its voltage. xgain shares it with the
* mirror, so its trip point does not move.
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against leakage in sleep, about 1.5 mV at 300 nA

* OUTPUT GATE
* A static NOR, so out stays low during hold even when the bias is off and second floats.
xnor_pa nor_mid second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long to cut off-state leakage at ff hot
xnor_pb out hold nor_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xnor_pa
xnor_na out second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against leakage
xnor_nb out hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long against leakage
.ends comparator
