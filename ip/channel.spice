.subckt channel pd pd_rep en rst on off ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vref von voff vdd vss
Xcore pd en rst on off ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff pr a1 a2 diff vdd vss chan_core
Xlevel pd_rep vldc1 vldc2 ib_a1 ib_a2 ib_pr ib_sf ib_lc en en_b vdd vss level_ctrl
Xbias en en_b ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vdd vss bias_gen

* WIRE ESTIMATES
Cw_vldc1 vldc1 vss 10f ; shared line to the replica
Cw_vldc2 vldc2 vss 10f
.ends channel
