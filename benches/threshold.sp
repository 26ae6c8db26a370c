threshold: ON threshold in contrast at 1 nA, photocurrent rising exponentially

* The pixel photocurrent grows by 1% every 25 us from t_start (tau = 2.5 ms) and reaches about
* 42% by the end of the run. A chain that lags the ramp by t_lag reads t_lag/tau high in relative
* contrast. Ramps of 2.5, 5 and 10 ms at tt put the lag near 10 us, so on_pct reads about 0.4%
* of contrast above the 11.2% of a very slow ramp. The lag is common to every mismatch sample.
* The ramp starts 20 us after reset release, once diff has settled (about 2.4 us of time constant).
.param t_rel=10u t_start=30u tau=2.5m t_end=900u

Vdd vdd 0 {vdd}
Bstim stim 0 V = 1e-9*exp(max(time - {t_start}, 0)/{tau})
Vstim_rep stim_rep 0 1e-9
Ven en_src 0 {vdd}
Vrst rst_init 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+5n} 0)
.include benches/fixture.inc

.tran 1u {t_end}
.csparam t_start={t_start}
.csparam tau={tau}
.csparam t_end={t_end}
.control
run
meas tran diff_start find v(xdut.diff) at=$&t_start
let diff_start_mv = 1000*diff_start
echo "diff_start_mv = $&diff_start_mv"

* ON THRESHOLD
* With no ON event by the end, the threshold lies above the ramp's last contrast, so that
* contrast is printed as a lower bound. An ON event before the ramp puts the threshold at or
* below 0%, so 0 is printed.
let t_on = -1
meas tran t_on when v(on)=0.9 rise=1
let on_pct = 100*(exp((t_end - t_start)/tau) - 1)
if t_on > 0
  let on_pct = 0
  if t_on >= t_start
    let on_pct = 100*(exp((t_on - t_start)/tau) - 1)
  end
end
echo "on_pct = $&on_pct"

* STRAY EVENTS
* ON events before the ramp and OFF events anywhere, counted as rising edges on the saved points
let points = length(time)
let on_high = v(on) gt 0.9
let off_high = v(off) gt 0.9
let settling = time lt t_start
let on_rises = on_high[1,points-1]*(1 - on_high[0,points-2])*settling[1,points-1]
let off_rises = off_high[1,points-1]*(1 - off_high[0,points-2])
let stray_events = floor((mean(on_rises) + mean(off_rises))*(points - 1) + 0.5)
echo "stray_events = $&stray_events"
.endc
.end
