global: pixel and replica step together by +20% and back, 2 ms window each
.param iph={iph}

* TIMING
* The first 2 ms after reset release let the channel settle. A second reset then starts the
* up window fresh, and the down window follows it with no reset of its own.
.param t_rel=10u t_reset=2.02m t_up=2.05m window=2m
.param t_down={t_up+window} t_end={t_up+2*window}

Vdd vdd 0 {vdd}
Vstim stim 0 pwl(0 {iph} {t_up} {iph} {t_up+1u} {1.2*iph} {t_down} {1.2*iph} {t_down+1u} {iph})
Vstim_rep stim_rep 0 pwl(0 {iph} {t_up} {iph} {t_up+1u} {1.2*iph} {t_down} {1.2*iph} {t_down+1u} {iph})
Ven en_src 0 {vdd}
Vrst rst_init 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+5n} 0 {t_reset} 0 {t_reset+5n} {vdd} {t_reset+2u} {vdd} {t_reset+2u+5n} 0)
.include benches/fixture.inc

.tran 0.5u {t_end}
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_end={t_end}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata waves.txt v(stim) v(stim_rep) v(en) v(rst) v(on) v(off) v(xdut.diff) v(vref)

* EVENTS AND EXCURSION
* Rising edges are counted on the sampled record, so no measure can fail and leave a stale
* value behind. Each output stays high for at least 1 us, longer than the 0.5 us step.
let points = length(time)
let on_high = v(on) gt 0.9
let off_high = v(off) gt 0.9
let on_rise = on_high[1,points-1] and not on_high[0,points-2]
let off_rise = off_high[1,points-1] and not off_high[0,points-2]
let edge_time = time[1,points-1]
let excursion = abs(v(xdut.diff) - v(vref))

let start_up = t_up
let stop_up = t_down
let start_down = t_down
let stop_down = t_end
foreach name up down
  let start = start_$name
  let stop = stop_$name
  let edge_window = (edge_time ge start) and (edge_time lt stop)
  let on_events = floor(mean(on_rise and edge_window)*length(edge_window) + 0.5)
  let off_events = floor(mean(off_rise and edge_window)*length(edge_window) + 0.5)
  let in_window = (time ge start) and (time le stop)
  let excursion_mv = 1000*vecmax(excursion*in_window)
  echo "{$name}_on_events = $&on_events"
  echo "{$name}_off_events = $&off_events"
  echo "{$name}_excursion_mv = $&excursion_mv"
end
.endc
.end
