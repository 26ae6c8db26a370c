* CHANNEL FROM ITS BLOCKS
* Each loop is broken by a 0 V source from its forward side x_LOOP to its return side y_LOOP,
* with a current injection on x_LOOP. All sources are zero unless a bench turns them on.
Xbias en en_b ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vdd 0 bias_gen

* PIXEL, BROKEN AT THE GATE OF MFB
* Its preamps sit on line1 and line2, which the deck joins to vldc1 and vldc2 directly or
* through the column's straps.
Xpr pd y_pr x_pr pr ib_pr ib_sf vdd 0 photoreceptor
Vbreak_pr x_pr y_pr dc 0 ac 0
Iinject_pr 0 x_pr dc 0 ac 0
Xa1 pr a1 line1 vdd 0 preamp
Xa2 a1 a2 line2 vdd 0 preamp

* PIXEL WIRING
* The extracted core's wiring (make layout; signoff extract), rounded, because the blocks here
* are schematics: pd to amp adds to Cm, and fg's share to a2 and diff adds to C1 and C2.
Cw_pd pd 0 5.5f
Cw_pd_amp pd y_pr 4.6f
Cw_pd_vdd pd vdd 1f
Cw_pd_a1 pd a1 1.3f
Cw_amp y_pr 0 7.1f
Cw_amp_vdd y_pr vdd 3.4f
Cw_amp_pr y_pr pr 2.5f
Cw_pr pr 0 9.4f
Cw_pr_vdd pr vdd 8.4f
Cw_pr_vldc1 pr line1 3.5f
Cw_pr_a1 pr a1 3.1f
Cw_a1 a1 0 40f
Cw_a2 a2 0 76f
Cw_fg_a2 y_diff a2 26f
Cw_fg_diff y_diff diff 3f
Cw_fg y_diff 0 8f

* DIFFERENCER, BROKEN AT THE AMPLIFIER INPUT
* Lbias closes the loop at DC only (1 Hz against C2), standing in for the reset that sets fg.
.include ip/differencer.spice
Xamp x_diff vref diff ib_diff 0 vdd 0 differencer_amp
Xnetwork a2 y_diff diff vref 0 vdd 0 ib_diff vdd 0 differencer_network
Vbreak_diff x_diff y_diff dc 0 ac 0
Iinject_diff 0 x_diff dc 0 ac 0
Lbias diff y_diff 1e12
Xon von diff on 0 ib_cmp en vdd 0 comparator
Xoff diff voff off 0 ib_cmp en vdd 0 comparator
Cw_diff diff 0 56f

* LEVEL CONTROL, BROKEN AT EACH OTA OUTPUT
* A flat copy of level_ctrl, kept in step with it, because the OTA outputs are inside it.
Xpr_rep pd_rep amp_rep amp_rep pr_rep ib_pr ib_sf vdd 0 photoreceptor
Xa1_rep pr_rep a1_rep vldc1 vdd 0 preamp
Xa2_rep a1_rep a2_rep vldc2 vdd 0 preamp
Xota1 a1_rep ib_a1 y_lc1 ib_lc vdd 0 lc_ota
Xota2 a2_rep ib_a2 y_lc2 ib_lc vdd 0 lc_ota
Xdrv1 x_lc1 vldc1 en en_b vpreset vdd 0 line_driver
Xdrv2 x_lc2 vldc2 en en_b vpreset vdd 0 line_driver
XMpc pc ib_pr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpn pc pc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMps vpreset pc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd vpreset vpreset vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
Cw_pd_rep pd_rep 0 5.5f
Cw_pd_amp_rep pd_rep amp_rep 4.6f
Cw_pd_vdd_rep pd_rep vdd 1f
Cw_pd_a1_rep pd_rep a1_rep 1.3f
Cw_amp_rep amp_rep 0 7.1f
Cw_amp_vdd_rep amp_rep vdd 3.4f
Cw_amp_pr_rep amp_rep pr_rep 2.5f
Cw_pr_rep pr_rep 0 9.4f
Cw_pr_vdd_rep pr_rep vdd 8.4f
Cw_pr_vldc1_rep pr_rep vldc1 3.5f
Cw_pr_a1_rep pr_rep a1_rep 3.1f
Cw_a1_rep a1_rep 0 15f
Cw_a1_vdd_rep a1_rep vdd 5.5f
Cw_a1_a2_rep a1_rep a2_rep 6.7f
Cw_a1_vldc1_rep a1_rep vldc1 4.3f
Cw_a1_vldc2_rep a1_rep vldc2 3.6f
Cw_a2_rep a2_rep 0 5f
Cw_ctl1 y_lc1 0 5f
Cw_ctl2 y_lc2 0 5f
Cw_vldc1 vldc1 0 20f
Cw_vldc2 vldc2 0 20f
Vbreak_lc1 x_lc1 y_lc1 dc 0 ac 0
Iinject_lc1 0 x_lc1 dc 0 ac 0
Vbreak_lc2 x_lc2 y_lc2 dc 0 ac 0
Iinject_lc2 0 x_lc2 dc 0 ac 0
