.subckt preamp in out src nw vss

* INPUT
* A1 and A2 both have the well on vdd. Body effect raises Vsg most at ff, where the input
* would otherwise lose its Vsd when a pixel off the background moves the output up.
XMin out in src nw sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; weak inversion at 0.15 uA, 44 to 47 mV per e-fold

* STACKED DIODE LOAD
* Two weak-inversion diodes give about twice the input's slope, so the stage gain (1.6 to 1.85)
* does not follow its current as a strong-inversion load's would.
XMtop out out mid vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; wide, so the stack sits low enough for the input's Vsd
XMbot mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; same as XMtop

Cw_out out vss 2f
Cw_mid mid vss 1f
.ends preamp
