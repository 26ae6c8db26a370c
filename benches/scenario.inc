* FUNCTION SCENARIO
* Supply ramps in 10 us with en low, en rises at 40 us and rst is released 20 us later.
* The pixel, at k times the replica's photocurrent, then steps by 1.2, 0.8, 1.05 and 0.95,
* each followed by a 2 ms window, while the replica stays at the background. The bench
* resets after every event.
.param ipix={k*iph}
.param t_en=40u t_rel=60u t_first=400u window=2m
.param t1={t_first} t2={t_first+window} t3={t_first+2*window} t4={t_first+3*window} t_end={t_first+4*window}

Vstim stim 0 pwl(0 {ipix} {t1} {ipix} {t1+1u} {1.2*ipix} {t2} {1.2*ipix} {t2+1u} {0.96*ipix}
+ {t3} {0.96*ipix} {t3+1u} {1.008*ipix} {t4} {1.008*ipix} {t4+1u} {0.9576*ipix})
Vstim_rep stim_rep 0 {iph}
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en+5n} {vdd})
Vrst rst_init 0 pwl(0 {vdd} {t_rel} {vdd} {t_rel+5n} 0)
.include benches/fixture.inc

.tran 1u {t_end}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata waves.txt v(stim) v(en) v(rst) v(on) v(off)
.endc
