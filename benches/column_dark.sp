column_dark: the column from power-up at a dim background, with the controller's own power-up count
.param iph={iph} kcol=1

* SCENARIO
* The supply ramps with en low. The controller holds crst for its power-up count (5 ms), then
* pixels at 1/4 and 4 times the replica step by 1.2 and then 0.8 together, 2 ms a window.
.param t_en=20u t_first=6m window=2m t_end={t_first+2*window}
.param k0=0.25 k1=1 k2=1 k3=4

Vdd vdd 0 pwl(0 0 10u {vdd})
Ven en 0 pwl(0 0 {t_en} 0 {t_en+5n} {vdd})

* PHOTOCURRENTS
Vstim0 stim0 0 pwl(0 {k0*iph}
+ {t_first} {k0*iph} {t_first+1u} {1.2*k0*iph}
+ {t_first+window} {1.2*k0*iph} {t_first+window+1u} {0.96*k0*iph})
Vstim1 stim1 0 {k1*iph}
Vstim2 stim2 0 {k2*iph}
Vstim3 stim3 0 pwl(0 {k3*iph}
+ {t_first} {k3*iph} {t_first+1u} {1.2*k3*iph}
+ {t_first+window} {1.2*k3*iph} {t_first+window+1u} {0.96*k3*iph})
Vstim_rep stim_rep 0 {iph}
Vstim_col stim_col 0 {kcol*iph}

.include benches/column_bench.inc

* At a dim background the chain moves over hundreds of microseconds, so the controller's outputs
* may reach the circuit 1 us late. Every analog step is shorter than that.
.model ctl d_cosim simulation="ivlng" delay=1u sim_args=["$ROOT/build/logic/column_cosim_dark.vvp"]

* tolerances and solver as in the column bench
.options reltol=1e-3 chgtol=1e-15
.tran 0.95u {t_end} 0 0.95u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let points = length(time)
echo "time_points = $&points"
wrdata waves.txt v(en) v(stim0) v(stim1) v(stim2) v(stim3) v(req_n0) v(req_n1) v(req_n2) v(req_n3) v(ack0) v(ack1) v(ack2) v(ack3) v(cack) v(crst) v(con_n) v(coff_n)
.endc
.end
