step: one pixel photocurrent step from the settled state, 2 ms window
.param iph={iph} ratio={ratio}

* TIMING
* The first 0.3 ms after reset release carry no step, for the drift of diff and for the pedestal,
* which score.py reads 20 us after release once diff has settled. The channel starts from its
* operating point with en high, so only diff has to settle before the step.
* A second reset then starts the step window from a fresh reset, as after an event.
.param t_rel=10u t_drift_end=312u t_reset=320u t_step=350u t_end=2.35m

Vdd vdd 0 {vdd}
Vstim stim 0 pwl(0 {iph} {t_step} {iph} {t_step+1u} {iph*ratio})
Vstim_rep stim_rep 0 {iph}
Ven en_src 0 {vdd}
Vrst rst_init 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+5n} 0 {t_reset} 0 {t_reset+5n} {vdd} {t_reset+2u} {vdd} {t_reset+2u+5n} 0)
.include benches/fixture.inc

.tran 1u {t_end}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata waves.txt v(stim) v(en) v(rst) v(on) v(off) v(xdut.diff) v(vref)
.endc
.end
