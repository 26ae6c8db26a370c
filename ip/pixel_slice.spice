.subckt pixel_slice pd0 pd1 pd2 pd3 ack0 ack1 ack2 ack3 req_n0 req_n1 req_n2 req_n3 en cack crst vrefr con_n coff_n vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff vdd vss
Xpix0 pd0 en ack0 cack crst vrefr req_n0 con_n coff_n vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff vdd vss on0 off0 rst0 pr0 a1_0 a2_0 diff0 pixel
Xpix1 pd1 en ack1 cack crst vrefr req_n1 con_n coff_n vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff vdd vss on1 off1 rst1 pr1 a1_1 a2_1 diff1 pixel
Xpix2 pd2 en ack2 cack crst vrefr req_n2 con_n coff_n vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff vdd vss on2 off2 rst2 pr2 a1_2 a2_2 diff2 pixel
Xpix3 pd3 en ack3 cack crst vrefr req_n3 con_n coff_n vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff vdd vss on3 off3 rst3 pr3 a1_3 a2_3 diff3 pixel
.ends pixel_slice
