.subckt photoreceptor pd amp fb pr vbp vbn vdd vss

* FEEDBACK AND LOOP AMPLIFIER
* amp and fb are separate ports so that a loop bench can break the loop at the gate of Mfb.
* chan_core and level_ctrl join them.
XMfb vdd fb pd vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; four times the minimum area against flicker noise, source junction is the pd forward clamp
XMn amp pd vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=8 ad=0.46 as=0.46 pd=3.78 ps=3.78 ; long and narrow, holds pd near 0.6 V for the preamp window, large area against flicker noise
XMp amp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one bias unit, 100 nA
XCm pd amp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 ; 72 fF, time constant Cm*n*UT/iph: 10 us at 0.25 nA for power-up, 0.25 ms at 10 pA against shot noise

* SOURCE FOLLOWER
XMsf1 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24 ; six fingers make 32/1; deep weak inversion raises pr, which keeps A1's input saturated at fs, 1.62 V and 10 pA
XMsf2 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24
XMsf3 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24
XMsf4 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24
XMsf5 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24
XMsf6 vdd amp pr vss sky130_fd_pr__nfet_01v8_lvt w=5.33 l=1 ad=1.55 as=1.55 pd=11.24 ps=11.24
XMsk pr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one bias unit of current, four units of area against flicker noise
.ends photoreceptor
