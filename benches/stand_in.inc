* PREAMPS OF THE STAND-IN PIXELS
* The preamp's own devices with every finger multiplied by the number of pixels it stands for.
* ngspice does not carry an instance's m into the kit's device subcircuits, so the count goes on
* each device. The finger sizes are the preamp's, so the model bins are the same.
.subckt preamp_group in out src nw vss pixels=1
XMin out in src nw sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m={10*pixels} ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtop out out mid vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m={8*pixels} ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbot mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m={8*pixels} ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends preamp_group
