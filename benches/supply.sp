supply: supply current awake at 1 nA, bench bias currents included, then asleep

Vdd vdd 0 {vdd}
Vstim stim 0 1e-9
Vstim_rep stim_rep 0 1e-9
Ven en_src 0 pwl(0 {vdd} 45u {vdd} 45.005u 0)
Vrst rst_init 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
.include benches/fixture.inc

* The bench current sources hang on vdd, so i(Vdd) carries them too. Their share, in uA on
* bench_ref, is the currents into ib_sf, ib_a1, ib_a2 and ib_lc, those drawn out of ib_pr,
* ib_diff and ib_cmp through the channel's bias diodes, and the 100 MOhm shunts beside them.
Bbench bench_ref 0 V = {1e6*(4*i_unit + 2*i_set + i_lc)}
+ + 1e6*(4*v(vdd) - v(ib_sf) - v(ib_a1) - v(ib_a2) - v(ib_lc) + v(ib_pr) + v(ib_diff) + v(ib_cmp))/1e8

.tran 0.1u 100u
.control
run
meas tran idd_avg avg i(Vdd) from=20u to=40u
meas tran idd_sleep_avg avg i(Vdd) from=80u to=100u
meas tran bench_ua avg v(bench_ref) from=20u to=40u
meas tran bench_sleep_ua avg v(bench_ref) from=80u to=100u
let idd_ua = -1e6*idd_avg
let idd_sleep_ua = -1e6*idd_sleep_avg
let own_ua = idd_ua - bench_ua
let own_sleep_ua = idd_sleep_ua - bench_sleep_ua
echo "idd_ua = $&idd_ua"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "own_ua = $&own_ua"
echo "own_sleep_ua = $&own_sleep_ua"
.endc
.end
