* BIAS CURRENTS
.param i_unit=100n i_set=300n i_lc=500n
Iib_pr ib_pr 0 {i_unit}
Rib_pr ib_pr 0 100meg
Iib_diff ib_diff 0 {i_unit}
Rib_diff ib_diff 0 100meg
Iib_cmp ib_cmp 0 {i_unit}
Rib_cmp ib_cmp 0 100meg
Iib_sf vdd ib_sf {i_unit}
Rib_sf vdd ib_sf 100meg
Iib_a1 vdd ib_a1 {i_set}
Rib_a1 vdd ib_a1 100meg
Iib_a2 vdd ib_a2 {i_set}
Rib_a2 vdd ib_a2 100meg
Iib_lc vdd ib_lc {i_lc}
Rib_lc vdd ib_lc 100meg

* REFERENCE AND THRESHOLDS
.param v_ref=0.6 v_on=0.495 v_off=0.705
Vref_src vref_src 0 {v_ref}
Rref vref_src vref 10k
Von_src von_src 0 {v_on}
Ron von_src von 10k
Voff_src voff_src 0 {v_off}
Roff voff_src voff 10k
