loops_local: loop gains with the pixel at k times the replica's photocurrent
.param iph={iph} k={k}

Vdd vdd 0 {vdd}
.include benches/loops.inc
Rline1 vldc1 line1 1
Rline2 vldc2 line2 1
.end
