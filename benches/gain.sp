gain: settled response of diff and pr to a 2% pixel step, level control closed
.param iph={iph}

* TIMING
* pr settles on the photoreceptor time constant Cm*n*UT/iph, about 0.3 ms at 10 pA and 70 C.
* The wait of 2 ms at 10 pA, scaled as 1/iph with 100 us at least, leaves under 1% of the pr
* step (pr_settled_pct 99.8 at ss_hot on the extracted core). pr_settled_pct sets the step at
* t_meas against the step half a wait later. The run is repeated without the step and the two
* are subtracted, so the leakage drift of diff drops out.
.param t_rel=10u t_step=40u t_settle={max(100u, 2m*1e-11/iph)}
.param t_meas={t_step+t_settle} t_check={t_step+1.5*t_settle} t_end={t_step+1.5*t_settle+2u}
.param step_on=1

Vdd vdd 0 {vdd}
Vstim stim 0 pwl(0 {iph} {t_step} {iph} {t_step+1u} {iph*(1+0.02*step_on)})
Vstim_rep stim_rep 0 {iph}
Ven en_src 0 {vdd}
Vrst rst_init 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+5n} 0)
.include benches/fixture.inc

.tran 0.5u {t_end}
.csparam t_before={t_step-1u}
.csparam t_after={t_meas}
.csparam t_check={t_check}
.control
run
meas tran pr_before find v(xdut.pr) at=$&t_before
meas tran pr_after find v(xdut.pr) at=$&t_after
meas tran pr_check find v(xdut.pr) at=$&t_check
meas tran diff_after find v(xdut.diff) at=$&t_after
meas tran diff_before find v(xdut.diff) at=$&t_before
meas tran on_step max v(on) from=0 to=$&t_after
meas tran off_step max v(off) from=0 to=$&t_after
alterparam step_on=0
reset
run
meas tran diff_flat find v(xdut.diff) at=$&t_after
meas tran on_flat max v(on) from=0 to=$&t_after
meas tran off_flat max v(off) from=0 to=$&t_after
let delta_pr = tran1.pr_after - tran1.pr_before
let delta_diff = diff_flat - tran1.diff_after
let gain_db = db(delta_diff/delta_pr)
let pr_step_mv = 1000*delta_pr
let pr_settled_pct = 100*delta_pr/(tran1.pr_check - tran1.pr_before)
let diff_step_mv = 1000*delta_diff
* an event in either run means a reset disturbed diff, so no gain is printed
if (tran1.on_step < 0.9) & (tran1.off_step < 0.9) & (on_flat < 0.9) & (off_flat < 0.9)
  echo "gain_db = $&gain_db"
end
echo "pr_step_mv = $&pr_step_mv"
echo "pr_settled_pct = $&pr_settled_pct"
echo "diff_step_mv = $&diff_step_mv"
.endc
.end
