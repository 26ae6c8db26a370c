local_range: the function scenario with the pixel at k times the replica's photocurrent
.param iph={iph} k={k}

Vdd vdd 0 pwl(0 0 10u {vdd})
.include benches/scenario.inc
.end
