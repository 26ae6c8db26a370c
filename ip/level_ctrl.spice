.subckt level_ctrl pd_rep vldc1 vldc2 vodc1 vodc2 vbp_pr vbn_sf vbn_lc vdd vss

* REPLICA CHAIN
Xpr pd_rep amp_rep amp_rep pr_rep vbp_pr vbn_sf vdd vss photoreceptor
Xa1 pr_rep a1_rep vldc1 vdd vss preamp
Xa2 a1_rep a2_rep vldc2 vdd vss preamp

* LEVEL LOOPS
Xota1 vodc1 a1_rep vldc1 vbn_lc vdd vss lc_ota
Xota2 vodc2 a2_rep vldc2 vbn_lc vdd vss lc_ota

* LOOP COMPENSATION
* The dominant pole sits on the replica outputs, not on vldc. The line is held by the sources of
* two preamp inputs (about 90 kOhm at 0.15 uA a stage), so a pole there would need tens of pF.
Xc1 a1_rep vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48 ; 4.6 pF, 49 deg or more with the pixel at 1/4 to 10 times the replica
Xc2 a2_rep vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48 ; 4.6 pF, as Xc1

* WIRE ESTIMATES
* The replica stays schematic. Its photoreceptor nodes carry the pixel's wiring as extracted
* (make layout), rounded, so that replica and pixel settle alike after power-up: pd to amp adds
* to Cm, and pd and pr see a1's swing at enable. The preamp outputs carry estimates, which their
* 4.6 pF capacitors swamp.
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
Cw_a1_rep a1_rep vss 5f
Cw_a2_rep a2_rep vss 5f
Cw_vldc1 vldc1 vss 10f
Cw_vldc2 vldc2 vss 10f
.ends level_ctrl
