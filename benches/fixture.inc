* CHANNEL UNDER TEST
.include ip/level_ctrl.spice
.include ip/channel.spice
Xdut pd pd_rep en rst on off ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vref von voff vdd 0 channel

.include benches/sources.inc

* LOGIC INPUTS AND LOADS
Ren en_src en 1k
Rrst rst_src rst 1k
Con on 0 10f
Coff off 0 10f

* RESET AFTER EACH EVENT
* The bench pulses rst for 2 us, 1 us after any event, on top of its own rst_init pattern.
Aos_on on 0 0 reset_on reset_after_event
Aos_off off 0 0 reset_off reset_after_event
.model reset_after_event oneshot(cntl_array=[0 1] pw_array=[2e-6 2e-6] clk_trig=0.9 pos_edge_trig=TRUE
+ out_low=0 out_high=1.8 rise_time=5e-9 fall_time=5e-9 rise_delay=1e-6 fall_delay=5e-9 retrig=FALSE)
Brst rst_src 0 V = max(v(rst_init), max(v(reset_on), v(reset_off))*v(vdd)/1.8)
