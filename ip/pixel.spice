.subckt pixel pd en ack cack crst vrefr req_n con_n coff_n vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff vdd vss on off rst pr a1 a2 diff
Xcore pd en rst on off vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff pr a1 a2 diff vdd vss chan_core
Xhandshake on off en ack cack crst vrefr req_n con_n coff_n rst vdd vss handshake
.ends pixel
