* COLUMN UNDER TEST
* Rows 60 to 63 are live pixels, the drawn slice of four tiles at the far end of the level
* straps. The other 60 stand in on the level lines and as load on the column lines. The level
* straps run from the level control at row 0 to row 63.
.include ip/pixel.spice
.include ip/pixel_slice.spice
.include ip/level_ctrl.spice
.include benches/stand_in.inc
.include benches/bias_sources.inc

* PHOTODIODES
Bph0 pd0 0 I = v(stim0)
Bph1 pd1 0 I = v(stim1)
Bph2 pd2 0 I = v(stim2)
Bph3 pd3 0 I = v(stim3)
Bph_rep pd_rep 0 I = v(stim_rep)
Bph_col pd_col 0 I = 60*v(stim_col)
Bdark0 pd0 0 I = 0.5p*pow(2, (temper - 70)/7)
Bdark1 pd1 0 I = 0.5p*pow(2, (temper - 70)/7)
Bdark2 pd2 0 I = 0.5p*pow(2, (temper - 70)/7)
Bdark3 pd3 0 I = 0.5p*pow(2, (temper - 70)/7)
Bdark_rep pd_rep 0 I = 0.5p*pow(2, (temper - 70)/7)
Bdark_col pd_col 0 I = 60*0.5p*pow(2, (temper - 70)/7)
Cpd0 pd0 0 60f
Cpd1 pd1 0 60f
Cpd2 pd2 0 60f
Cpd3 pd3 0 60f
Cpd_rep pd_rep 0 60f
Cpd_col pd_col 0 {60*60f}

* LIVE PIXELS
Xslice pd0 pd1 pd2 pd3 ack0 ack1 ack2 ack3 req_n0 req_n1 req_n2 req_n3 en cack crst vrefr con_n coff_n
+ ib_pr ib_sf strap1_63 strap2_63 ib_diff ib_cmp vref von voff vdd 0 pixel_slice

* STAND-IN FOR THE OTHER 60 PIXELS
* Sixty pixels' photoreceptors in parallel, lit at kcol times the replica, drive A1 and A2 groups
* of 20 pixels at each strap node past the foot. Sixty differencer amplifiers, held in reset at
* vref, and their comparators load ib_diff and ib_cmp as the pixels' bias devices do. en cuts
* them in sleep, the amplifiers through 60 copies of chan_core's sleep inverter.
Xpr_col pd_col amp_col amp_col pr_col ib_pr ib_sf vdd 0 photoreceptor_group pixels=60
Xa1_col1 pr_col a1_col1 strap1_21 vdd 0 preamp_group pixels=20
Xa1_col2 pr_col a1_col2 strap1_42 vdd 0 preamp_group pixels=20
Xa1_col3 pr_col a1_col3 strap1_63 vdd 0 preamp_group pixels=20
Xa2_col1 a1_col1 a2_col1 strap2_21 vdd 0 preamp_group pixels=20
Xa2_col2 a1_col2 a2_col2 strap2_42 vdd 0 preamp_group pixels=20
Xa2_col3 a1_col3 a2_col3 strap2_63 vdd 0 preamp_group pixels=20
Xdiff_col diff_col vref diff_col ib_diff sleep_col vdd 0 differencer_amp_group pixels=60
XMsp_col sleep_col en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=60
XMsn_col sleep_col en 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=60
XMstarve_col vdd ib_diff vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=60
Xon_col von diff_col on_col vdd ib_cmp en vdd 0 comparator_group pixels=60
Xoff_col diff_col voff off_col vdd ib_cmp en vdd 0 comparator_group pixels=60
Cw_pr_col pr_col 0 {60*17.8f}
Cw_a1_col1 a1_col1 0 {20*40f}
Cw_a1_col2 a1_col2 0 {20*40f}
Cw_a1_col3 a1_col3 0 {20*40f}

* BIAS LINES PAST THE SLICE
* Sixty tiles of the extracted tile's wiring on each bias line: the couplings between the bias
* lines and to en as capacitors between them, the rest to ground.
Cw_sf_pr ib_sf ib_pr {60*6.8f}
Cw_sf_diff ib_sf ib_diff {60*6.8f}
Cw_diff_cmp ib_diff ib_cmp {60*6.8f}
Cw_cmp_en ib_cmp en {60*3.9f}
Cw_pr_en ib_pr en {60*6.8f}
Cw_sf ib_sf 0 {60*8.5f}
Cw_diff ib_diff 0 {60*27.0f}
Cw_cmp ib_cmp 0 {60*29.0f}
Cw_pr ib_pr 0 {60*8.0f}

* LEVEL STRAPS
* Metal4, 3 um wide, 64 Ohm and about 0.5 pF over 64 tiles of 64.0 um, in three segments of 21 rows.
Rs1_21 vldc1 strap1_21 21.4
Rs1_42 strap1_21 strap1_42 21.4
Rs1_63 strap1_42 strap1_63 21.4
Rs2_21 vldc2 strap2_21 21.4
Rs2_42 strap2_21 strap2_42 21.4
Rs2_63 strap2_42 strap2_63 21.4
Cs1_21 strap1_21 0 167f
Cs1_42 strap1_42 0 167f
Cs1_63 strap1_63 0 167f
Cs2_21 strap2_21 0 167f
Cs2_42 strap2_42 0 167f
Cs2_63 strap2_63 0 167f

* LEVEL CONTROL AND BIAS
Xlevel pd_rep vldc1 vldc2 ib_a1 ib_a2 ib_pr ib_sf ib_lc en en_b vdd 0 level_ctrl
Xbias en en_b ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vdd 0 bias_gen

* LINE INTERFACE
Xrow0 req_n0 req_sense0 ack_in0 ack0 any_n vbp_pu vdd 0 row_if
Xrow1 req_n1 req_sense1 ack_in1 ack1 any_n vbp_pu vdd 0 row_if
Xrow2 req_n2 req_sense2 ack_in2 ack2 any_n vbp_pu vdd 0 row_if
Xrow3 req_n3 req_sense3 ack_in3 ack3 any_n vbp_pu vdd 0 row_if
Xcol con_n coff_n any_n con_sense coff_sense any_sense cack_in cack crst_in crst vbp_pu vrefr vdd 0 column_if
Iib_pu vbp_pu 0 100n
Iib_refr vrefr 0 100n

* COLUMN AND ROW WIRE
* A column line runs 64 tiles of 64.0 um past 64 pixels' junctions and gates, about 1 pF, of
* which the extracted slice carries four tiles. A row
* line runs to its interface beside the column.
Cw_con con_n 0 1p
Cw_coff coff_n 0 1p
Cw_cack cack 0 1p
Cw_crst crst 0 1p
Cw_any any_n 0 1p
Cw_req0 req_n0 0 0.2p
Cw_req1 req_n1 0 0.2p
Cw_req2 req_n2 0 0.2p
Cw_req3 req_n3 0 0.2p
Cw_ack0 ack0 0 0.2p
Cw_ack1 ack1 0 0.2p
Cw_ack2 ack2 0 0.2p
Cw_ack3 ack3 0 0.2p

* CONTROLLER
* The controller's RTL runs in Icarus with its own 10 MHz clock, stopped while en is low. The
* deck's model ctl names the compiled bench and sets its output delay.
Aadc_ctl [req_sense3 req_sense2 req_sense1 req_sense0 any_sense coff_sense con_sense en]
+ [d_req3 d_req2 d_req1 d_req0 d_any d_coff d_con d_en] adc_ctl
.model adc_ctl adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
Actl [d_req3 d_req2 d_req1 d_req0 d_any d_coff d_con d_en]
+ [d_valid d_crst d_cack d_ack3 d_ack2 d_ack1 d_ack0] ctl
Adac_ctl [d_valid d_crst d_cack d_ack3 d_ack2 d_ack1 d_ack0]
+ [ev_valid crst_in cack_in ack_in3 ack_in2 ack_in1 ack_in0] dac_ctl
.model dac_ctl dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
Rev_valid ev_valid 0 1meg

