loops: loop gain of the photoreceptor, both level loops and the differencer with reset open
.param iph={iph} k=1

Vdd vdd 0 {vdd}
.include benches/loops.inc
Rline1 vldc1 line1 1
Rline2 vldc2 line2 1
.end
