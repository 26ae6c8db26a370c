* AMPLIFIER
* The output is on the inn side, so fg rising pulls out down.
.subckt differencer_amp inn inp out vbp sleep vdd vss
xtail tail_bias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two bias units, 200 nA
xinp mirror inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for weak inversion, long for gain
xinn out inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xinp
xmirror_low mirror_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ self-cascode lower half
xmirror_high mirror mirror mirror_mid vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ self-cascode upper half, eight times the aspect
xsink_low sink_mid mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmirror_low
xsink_high out mirror sink_mid vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmirror_high

* SLEEP CUT
* xcut opens the tail in sleep while vbp keeps its voltage, so xtail sits with no current and its
* gate charge barely moves at wake. A foot switch would not do, because the sleep clamp holds
* diff at vref and would draw the tail current through xinn.
xcut tail sleep tail_bias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long against leakage in sleep, under 15 mV at 200 nA
.ends differencer_amp

* CAPACITORS AND SWITCHES
* Kept apart from the amplifier so that the loop bench can break the loop at fg.
.subckt differencer_network a2 fg diff vref hold holdb sleep vbp vdd vss

* C1, fourteen units from a2
xc1a fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF unit
xc1b fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1c fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1d fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1e fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1f fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1g fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1h fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1i fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1j fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1k fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1l fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1m fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc1n fg a2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* C2, one unit to diff
xc2 fg diff sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* RESET SWITCH AND DUMMY
* xreset_fg and xdummy sit in a p-well tied to vref (deep n-well), because a junction on fg
* leaks about 70 fA to the substrate at ff, 70 C. The switch is split at reset_mid, which is
* clamped to vref while open, so that diff below vref never forward-biases the p-well next to fg.
xreset_fg fg hold_fast reset_mid vref sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the dummy's width
xdummy fg release fg vref sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of xreset_fg in width, length trimmed on the extracted core for a mean pedestal near zero over mismatch samples
xreset_diff reset_mid hold diff vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xreset_fg
xclamp reset_mid release vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds reset_mid

* RESET SEQUENCE
* xreset_fg opens first and alone, on hold_fast, three inverters after holdb. release then rises
* on a starved pull-up and hold falls tens of ns later, so the dummy, xreset_diff and the
* comparators move after fg is cut off, and their kicks land on it as fixed charge, not by skew.
xfast1_p fast1 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.42 um2 for matching, long against off-state leakage
xfast1_n fast1 holdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four times the minimum area for matching, long against off-state leakage
xfast2_p fast2 fast1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfast1_p
xfast2_n fast2 fast1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfast1_n
xfast3_p hold_fast fast2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfast1_p
xfast3_n hold_fast fast2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xfast1_n, and a sharp edge for xreset_fg

xstarve starve vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one bias unit, conducts only while release rises
xrelease_p release hold_fast starve vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the chain, so that the row abuts
xrelease_n release hold_fast vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the chain, so that the row abuts
xhold_p hold release vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives both comparators' hold
xhold_n hold release vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives both comparators' hold

* SLEEP CLAMP
xsleep diff sleep vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, only holds diff
.ends differencer_network

* DIFFERENCER
* hold is an output: it follows holdb inverted, and falls only once xreset_fg has opened.
.subckt differencer a2 diff vref hold holdb sleep vbp vdd vss
xamp fg vref diff vbp sleep vdd vss differencer_amp
xnetwork a2 fg diff vref hold holdb sleep vbp vdd vss differencer_network
.ends differencer
