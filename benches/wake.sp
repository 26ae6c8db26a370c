wake: enable at 1 nA from sleep, reset released 20 us later, 100 us quiet window

Vdd vdd 0 {vdd}
Vstim stim 0 1e-9
Vstim_rep stim_rep 0 1e-9
Ven en_src 0 pwl(0 0 10u 0 10.005u {vdd})
Vrst rst_init 0 pwl(0 {vdd} 30u {vdd} 30.005u 0)
.include benches/fixture.inc

.tran 0.1u 130u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata waves.txt v(stim) v(en) v(rst) v(on) v(off) v(xdut.a1) v(xdut.a2)
.endc
.end
