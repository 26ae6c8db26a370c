.subckt preamp in out src nw vss
XMin out in src nw sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; weak inversion, gm/Id near 19
XMload out out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; strong inversion, stage gain about 2.2
Cw_out out vss 2f
.ends preamp
