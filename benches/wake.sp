wake: enable at 1 nA after 400 us of sleep, reset released 20 us later, 100 us quiet window
* The run starts awake, so that the operating point converges, and sleeps 400 us before en rises
* at 405 us. The photoreceptors stay biased in sleep, so pd keeps its level and the wake is that
* of the preamps, the level loops and the differencer.

Vdd vdd 0 {vdd}
Vstim stim 0 1e-9
Vstim_rep stim_rep 0 1e-9
Ven en_src 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 405u 0 405.005u {vdd})
Vrst rst_init 0 pwl(0 {vdd} 425u {vdd} 425.005u 0)
.include benches/fixture.inc

.tran 0.1u 525u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata waves.txt v(stim) v(en) v(rst) v(on) v(off) v(xdut.a1) v(xdut.a2) v(pd)
.endc
.end
