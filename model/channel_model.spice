* CHANNEL MODEL
* The model cards (photoreceptor_fit, preamp1_fit, level_loop1_fit, preamp2_fit, level_loop2_fit,
* differencer_fit, comparator_on_fit, comparator_off_fit) come from the model bench at each corner.
.subckt channel_model stim stim_rep rst vref von voff on off pr a1 a2 diff vdd
Npr stim pr photoreceptor_fit
Npr_rep stim_rep pr_rep photoreceptor_fit
Na1 pr ref1 stim_rep a1 preamp1_fit
Na1_rep pr_rep ref1 stim_rep a1_rep preamp1_fit
Nloop1 a1_rep stim_rep ref1 level_loop1_fit
Na2 a1 ref2 stim_rep a2 preamp2_fit
Na2_rep a1_rep ref2 stim_rep a2_rep preamp2_fit
Nloop2 a2_rep stim_rep ref2 level_loop2_fit
Ndiff a2 rst vref vdd diff differencer_fit
Non von diff rst vdd on comparator_on_fit
Noff diff voff rst vdd off comparator_off_fit
.ends channel_model
