.subckt level_ctrl pd_rep vldc1 vldc2 vodc1 vodc2 vbp_pr vbn_sf vbn_lc en en_b vdd vss

* REPLICA CHAIN
Xpr pd_rep amp_rep amp_rep pr_rep vbp_pr vbn_sf vdd vss photoreceptor
Xa1 pr_rep a1_rep vldc1 vdd vss preamp
Xa2 a1_rep a2_rep vldc2 vdd vss preamp

* LEVEL LOOPS
* The driver inverts, so the replica output goes to the OTA's non-inverting input.
Xota1 a1_rep vodc1 ctl1 vbn_lc vdd vss lc_ota
Xota2 a2_rep vodc2 ctl2 vbn_lc vdd vss lc_ota
Xdrv1 ctl1 vldc1 en en_b vpreset vdd vss line_driver
Xdrv2 ctl2 vldc2 en en_b vpreset vdd vss line_driver

* GATE PRESET
* A diode of the driver's type at ten times the channel's current density, from a copy of ib_pr,
* which stays on through sleep. It carries 1 uA so that its 1/gm (about 40 kOhm) puts the zero
* it adds to the gate's impedance near 1 MHz, above the loops' crossover.
XMpc pc vbp_pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; five copies of the ib_pr unit, 0.5 uA
XMpn pc pc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; diode
XMps vpreset pc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; twice the diode, 1 uA
XMpd vpreset vpreset vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=7 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; seven driver fingers, about 0.08 V above the channel's Vsg

* WIRE ESTIMATES
* The replica stays schematic. Its photoreceptor nodes and a1 carry the pixel's wiring as
* extracted (make layout), rounded, so that replica and pixel settle alike after power-up: pd to
* amp adds to Cm, and pd and pr see a1's swing at enable, which follows a1's own load. a2 carries
* an estimate.
Cw_pd_rep pd_rep vss 5.5f
Cw_pd_amp_rep pd_rep amp_rep 4.6f
Cw_pd_vdd_rep pd_rep vdd 1f
Cw_pd_a1_rep pd_rep a1_rep 1.3f
Cw_amp_rep amp_rep vss 7.1f
Cw_amp_vdd_rep amp_rep vdd 3.4f
Cw_amp_pr_rep amp_rep pr_rep 2.5f
Cw_pr_rep pr_rep vss 9.4f
Cw_pr_vdd_rep pr_rep vdd 8.4f
Cw_pr_vldc1_rep pr_rep vldc1 3.5f
Cw_pr_a1_rep pr_rep a1_rep 3.1f
Cw_a1_rep a1_rep vss 15f
Cw_a1_vdd_rep a1_rep vdd 5.5f
Cw_a1_a2_rep a1_rep a2_rep 6.7f
Cw_a1_vldc1_rep a1_rep vldc1 4.3f
Cw_a1_vldc2_rep a1_rep vldc2 3.6f
Cw_a2_rep a2_rep vss 5f
Cw_ctl1 ctl1 vss 5f
Cw_ctl2 ctl2 vss 5f
Cw_vldc1 vldc1 vss 10f
Cw_vldc2 vldc2 vss 10f
.ends level_ctrl
