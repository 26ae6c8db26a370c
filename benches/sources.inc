* PHOTODIODES
* stim and stim_rep carry the photocurrent in amperes as a voltage
Bph pd 0 I = v(stim)
Bdark pd 0 I = 0.5p*pow(2, (temper - 70)/7)
Cpd pd 0 60f
Bph_rep pd_rep 0 I = v(stim_rep)
Bdark_rep pd_rep 0 I = 0.5p*pow(2, (temper - 70)/7)
Cpd_rep pd_rep 0 60f

.include bias_sources.inc
