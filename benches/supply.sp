supply: supply current awake at 1 nA, bench bias currents included

Vdd vdd 0 {vdd}
Vstim stim 0 1e-9
Vstim_rep stim_rep 0 1e-9
Ven en_src 0 {vdd}
Vrst rst_init 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
.include benches/fixture.inc

* The bench current sources hang on vdd, so i(Vdd) carries them too.
.tran 0.1u 40u
.control
run
meas tran idd_avg avg i(Vdd) from=20u to=40u
let idd_ua = -1e6*idd_avg
echo "idd_ua = $&idd_ua"
.endc
.end
