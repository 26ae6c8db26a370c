step record for the score tests, diff settling after the reset release
* As ngspice45_step.txt to 56 us, then diff settles the last 6 mV with a 2.4 us time constant.
Vstim stim 0 pwl(0 1n 30u 1n 31u 1.2n)
Ven en 0 pwl(0 0 2u 0 3u 1.8)
Vrst rst 0 pwl(0 0 52u 0 53u 1.8 55u 1.8 56u 0)
Von on 0 pwl(0 0 50u 0 51u 1.8 52u 1.8 53u 0)
Voff off 0 0
Vramp ramp 0 pwl(0 0.6 31u 0.6 40u 0.52 53u 0.52 56u 0.598)
Bdiff diff 0 V = v(ramp) + (time > 56u ? 6m*(1 - exp(-(time - 56u)/2.4u)) : 0)
Vvref vref 0 0.6
.tran 1u 100u 0 1u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata tests/cases/ngspice45_step_settled.txt v(stim) v(en) v(rst) v(on) v(off) v(diff) v(vref)
.endc
.end
