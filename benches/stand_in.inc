* Written by tools/stand_in.py; edit the generator or the blocks, not this file.
* Each group is a block of ip/ with every device's count multiplied by pixels. ngspice does
* not carry an instance's m into the kit's device subcircuits, so the count goes on each device.

.subckt photoreceptor_group pd amp fb pr vbp vbn vdd vss pixels=1
XMfb vdd fb pd vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={pixels}
XMn amp pd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78 m={pixels}
XMp amp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={pixels}
XCm pd amp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m={pixels}
XMsf1 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24 m={pixels}
XMsf2 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24 m={pixels}
XMsf3 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24 m={pixels}
XMsf4 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24 m={pixels}
XMsf5 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24 m={pixels}
XMsf6 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24 m={pixels}
XMsk pr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={pixels}
.ends photoreceptor_group

.subckt preamp_group in out src nw vss pixels=1
XMin1 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMin2 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMin3 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMin4 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMin5 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMin6 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMin7 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMin8 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMin9 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMin10 out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={pixels}
XMtop1 out out mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMtop2 out out mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMtop3 out out mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMtop4 out out mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMtop5 out out mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMtop6 out out mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMtop7 out out mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMtop8 out out mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMbot1 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMbot2 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMbot3 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMbot4 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMbot5 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMbot6 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMbot7 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
XMbot8 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m={pixels}
.ends preamp_group

.subckt differencer_amp_group inn inp out vbp sleep vdd vss pixels=1
xtail tail_bias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m={2*pixels} ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp mirror inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={pixels}
xinn out inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={pixels}
xmirror_low mirror_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={pixels}
xmirror_high mirror mirror mirror_mid vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={pixels}
xsink_low sink_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={pixels}
xsink_high out mirror sink_mid vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={pixels}
xcut tail sleep tail_bias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={pixels}
.ends differencer_amp_group

.subckt comparator_group inp inn out hold vbp en vdd vss pixels=1
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m={2*pixels} ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp1 first_inp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={pixels}
xinn1 first_out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={pixels}
xinn2 first_out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={pixels}
xinp2 first_inp inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={pixels}
xmirror first_inp first_inp foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={pixels}
xsink first_out first_inp foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={pixels}
xload second vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={pixels}
xgain second first_out foot vss sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={pixels}
xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={pixels}
xnor_pa nor_mid second vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={pixels}
xnor_pb out hold nor_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={pixels}
xnor_na out second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={pixels}
xnor_nb out hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={pixels}
.ends comparator_group
