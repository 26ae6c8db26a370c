threshold: ON threshold in contrast at 1 nA, photocurrent rising exponentially

* The pixel photocurrent grows by 1% every 25 us from t_start (tau = 2.5 ms) and reaches 42%
* by the end of the run. A chain that lags the ramp by t_lag reads t_lag/tau high in relative
* contrast. Ramps of 2.5, 5 and 10 ms at tt put the lag near 10 us, so on_pct reads about 0.4%
* of contrast above the 11.2% of a very slow ramp. The lag is common to every mismatch sample.
.param t_rel=10u t_start=20u tau=2.5m

Vdd vdd 0 {vdd}
Bstim stim 0 V = 1e-9*exp(max(time - {t_start}, 0)/{tau})
Vstim_rep stim_rep 0 1e-9
Ven en_src 0 {vdd}
Vrst rst_init 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+5n} 0)
.include benches/fixture.inc

.tran 1u 900u
.csparam t_start={t_start}
.csparam tau={tau}
.control
run
let t_on = -1
meas tran t_on when v(on)=0.9 rise=1 from=$&t_start
meas tran diff_start find v(xdut.diff) at=$&t_start
let diff_start_mv = 1000*diff_start
echo "diff_start_mv = $&diff_start_mv"
if t_on > 0
  let on_pct = 100*(exp((t_on - t_start)/tau) - 1)
  echo "on_pct = $&on_pct"
end
.endc
.end
