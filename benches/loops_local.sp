loops_local: loop gains with the pixel at k times the replica's photocurrent
.param iph={iph} k={k}

Vdd vdd 0 {vdd}
.include benches/loops.inc
.end
