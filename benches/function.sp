function: whole channel from a supply ramp, sleep, wake, then +-20% and +-5% pixel steps
.param iph={iph} k=1

Vdd vdd 0 pwl(0 0 10u {vdd})
.include benches/scenario.inc
.end
