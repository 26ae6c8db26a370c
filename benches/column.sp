column: four live pixels of a 64-pixel column with their handshake and the controller, from power-up
.param iph={iph} kcol=1

* SCENARIO
* The supply ramps with en low and the controller's clock stopped. After wake each live pixel
* steps alone by 1.2, 0.8, 1.05 and 0.95 of its light, then two pixels step apart, all four step
* up together, and one pixel's light rises threefold in 30 us, faster than its refractory time
* lets it report. The column then sleeps for 60 us and wakes, crst holds it for the controller's
* 200 clocks, and 100 us with no step follow the release before one more step.
.param t_en=20u t_first=200u window=30u
.param t_pair={t_first+16*window} t_all={t_pair+window} t_triple={t_all+window}
.param t_sleep={t_triple+100u} t_wake={t_sleep+60u} t_last={t_wake+130u} t_end={t_last+window}
.param k0=0.25 k1=1 k2=1 k3=4

Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 {t_en} 0 {t_en+5n} {vdd} {t_sleep} {vdd} {t_sleep+5n} 0 {t_wake} 0 {t_wake+5n} {vdd})

* PHOTOCURRENTS
* Each step takes 1 us, the threefold rise 30 us. stim0 to stim3 carry the live pixels' photocurrents in amperes as volts.
.param s0={t_first} s1={t_first+4*window} s2={t_first+8*window} s3={t_first+12*window}
Vstim0 stim0 0 pwl(0 {k0*iph}
+ {s0} {k0*iph} {s0+1u} {1.2*k0*iph}
+ {s0+window} {1.2*k0*iph} {s0+window+1u} {0.96*k0*iph}
+ {s0+2*window} {0.96*k0*iph} {s0+2*window+1u} {1.008*k0*iph}
+ {s0+3*window} {1.008*k0*iph} {s0+3*window+1u} {0.9576*k0*iph}
+ {t_all} {0.9576*k0*iph} {t_all+1u} {1.14912*k0*iph})
Vstim1 stim1 0 pwl(0 {k1*iph}
+ {s1} {k1*iph} {s1+1u} {1.2*k1*iph}
+ {s1+window} {1.2*k1*iph} {s1+window+1u} {0.96*k1*iph}
+ {s1+2*window} {0.96*k1*iph} {s1+2*window+1u} {1.008*k1*iph}
+ {s1+3*window} {1.008*k1*iph} {s1+3*window+1u} {0.9576*k1*iph}
+ {t_pair} {0.9576*k1*iph} {t_pair+1u} {1.14912*k1*iph}
+ {t_all} {1.14912*k1*iph} {t_all+1u} {1.378944*k1*iph}
+ {t_triple} {1.378944*k1*iph} {t_triple+30u} {4.136832*k1*iph})
Vstim2 stim2 0 pwl(0 {k2*iph}
+ {s2} {k2*iph} {s2+1u} {1.2*k2*iph}
+ {s2+window} {1.2*k2*iph} {s2+window+1u} {0.96*k2*iph}
+ {s2+2*window} {0.96*k2*iph} {s2+2*window+1u} {1.008*k2*iph}
+ {s2+3*window} {1.008*k2*iph} {s2+3*window+1u} {0.9576*k2*iph}
+ {t_pair} {0.9576*k2*iph} {t_pair+1u} {0.76608*k2*iph}
+ {t_all} {0.76608*k2*iph} {t_all+1u} {0.919296*k2*iph}
+ {t_last} {0.919296*k2*iph} {t_last+1u} {0.7354368*k2*iph})
Vstim3 stim3 0 pwl(0 {k3*iph}
+ {s3} {k3*iph} {s3+1u} {1.2*k3*iph}
+ {s3+window} {1.2*k3*iph} {s3+window+1u} {0.96*k3*iph}
+ {s3+2*window} {0.96*k3*iph} {s3+2*window+1u} {1.008*k3*iph}
+ {s3+3*window} {1.008*k3*iph} {s3+3*window+1u} {0.9576*k3*iph}
+ {t_all} {0.9576*k3*iph} {t_all+1u} {1.14912*k3*iph})
Vstim_rep stim_rep 0 {iph}
Vstim_col stim_col 0 {kcol*iph}

.include benches/column_bench.inc

* The controller's outputs reach the circuit 300 ns late. Every analog step is shorter than that,
* so the co-simulation never has to take back a time point that it has already passed to Icarus.
.model ctl d_cosim simulation="ivlng" delay=300n sim_args=["$ROOT/build/logic/column_cosim.vvp"]

.csparam awake_from={t_first-40u}
.csparam awake_to={t_first-5u}
.csparam asleep_from={t_wake-30u}
.csparam asleep_to={t_wake-1u}

* Looser tolerances than the channel's benches cut the time points of each handshake about
* sevenfold. The events and handshake times of a 300 us slice at tt agree with the channel's
* tolerances within 2%. The default sparse solver, not KLU: with KLU the solution jittered by tens
* of uV on nodes of the differencer and comparators, and a 100 us slice at ss_hot took 3.6 times
* the time points.
.options reltol=1e-3 chgtol=1e-15
.tran 0.29u {t_end} 0 0.29u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
meas tran idd_awake avg i(Vdd) from=$&awake_from to=$&awake_to
meas tran idd_asleep avg i(Vdd) from=$&asleep_from to=$&asleep_to
let supply_awake_ua = -1e6*idd_awake
let supply_asleep_ua = -1e6*idd_asleep
echo "supply_awake_ua = $&supply_awake_ua"
echo "supply_asleep_ua = $&supply_asleep_ua"
let points = length(time)
echo "time_points = $&points"
wrdata waves.txt v(en) v(stim0) v(stim1) v(stim2) v(stim3) v(req_n0) v(req_n1) v(req_n2) v(req_n3) v(ack0) v(ack1) v(ack2) v(ack3) v(cack) v(crst) v(con_n) v(coff_n) v(xslice.a1_0) v(xslice.a1_1) v(xslice.a1_2) v(xslice.a1_3) v(xslice.a2_0) v(xslice.a2_1) v(xslice.a2_2) v(xslice.a2_3)
.endc
.end
