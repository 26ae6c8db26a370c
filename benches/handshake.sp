handshake: one live pixel through its row and column interfaces, an ON and an OFF event at 10 nA
* The controller is three PWL sources at fixed times, placed after the latest event and release
* seen at any corner. handshake.py checks that order from the waves.
.param iph=10n ratio=1.3
.param t_sleep=5u t_crst_off=6u t_crst_on=24u t_wake=25u t_crst_end=45u
.param t_up=75u t_ack_on=87u t_down=115u t_ack_off=127u t_end=155u
.param t_cack=500n t_free=1u edge=2n

Vdd vdd 0 {vdd}
Vdd_if vdd_if 0 {vdd}

* STIMULUS
Vstim stim 0 pwl(0 {iph} {t_up} {iph} {t_up+1u} {iph*ratio} {t_down} {iph*ratio} {t_down+1u} {iph})
Vstim_rep stim_rep 0 {iph}
Ven en_src 0 pwl(0 {vdd} {t_sleep} {vdd} {t_sleep+5n} 0 {t_wake} 0 {t_wake+5n} {vdd})
Ren en_src en 1k

* CONTROLLER
* crst is released during sleep on purpose, so that the pixel's own clamp alone holds rst.
Vcrst crst_in 0 pwl(0 {vdd} {t_crst_off} {vdd} {t_crst_off+edge} 0 {t_crst_on} 0 {t_crst_on+edge} {vdd}
+ {t_crst_end} {vdd} {t_crst_end+edge} 0)
Vack ack_in 0 pwl(0 0 {t_ack_on} 0 {t_ack_on+edge} {vdd} {t_ack_on+t_free} {vdd} {t_ack_on+t_free+edge} 0
+ {t_ack_off} 0 {t_ack_off+edge} {vdd} {t_ack_off+t_free} {vdd} {t_ack_off+t_free+edge} 0)
Vcack cack_in 0 pwl(0 0 {t_ack_on+t_cack} 0 {t_ack_on+t_cack+edge} {vdd} {t_ack_on+t_free} {vdd} {t_ack_on+t_free+edge} 0
+ {t_ack_off+t_cack} 0 {t_ack_off+t_cack+edge} {vdd} {t_ack_off+t_free} {vdd} {t_ack_off+t_free+edge} 0)

* LIVE PIXEL WITH LEVEL CONTROL AND BIAS
* The pixel is put together here from the extracted core and the handshake's schematic, not taken
* as the drawn tile, because the probes below read the handshake's own devices by name and the
* extracted tile numbers its devices. The column bench runs the drawn tiles.
.subckt pixel_parts pd en ack cack crst vrefr req_n con_n coff_n vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff vdd vss on off rst pr a1 a2 diff
Xcore pd en rst on off vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff pr a1 a2 diff vdd vss chan_core
Xhandshake on off en ack cack crst vrefr req_n con_n coff_n rst vdd vss handshake
.ends pixel_parts
.include ip/level_ctrl.spice
.include benches/sources.inc
Xpix pd en ack cack crst vrefr req_n con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd 0
+ on off rst pr a1 a2 diff pixel_parts
Xlevel pd_rep vldc1 vldc2 ib_a1 ib_a2 ib_pr ib_sf ib_lc en en_b vdd 0 level_ctrl
Xbias en en_b ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vdd 0 bias_gen
Cw_vldc1 vldc1 0 10f
Cw_vldc2 vldc2 0 10f

* LINE INTERFACE
* On a supply of its own, so that its current can be read apart from the pixel's.
Xrow req_n req_sense ack_in ack any_n vbp_pu vdd_if 0 row_if
Xcolumn con_n coff_n any_n con_sense coff_sense any_sense cack_in cack crst_in crst vbp_pu vrefr vdd_if 0 column_if
Iib_hs vbp_pu 0 100n
Rib_hs vbp_pu 0 100meg
Iib_refr vrefr 0 100n
Rib_refr vrefr 0 100meg

* IDLE PIXELS AND ROWS
* The other 63 pixels of the column and their rows, at rest: junctions and gates on the lines.
xidle_con_ack con_n 0 idle_con_mid 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=63 ad=0.24 as=0.24 pd=2.26 ps=2.26
xidle_con_on idle_con_mid 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=63 ad=0.24 as=0.24 pd=2.26 ps=2.26
xidle_coff_ack coff_n 0 idle_coff_mid 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=63 ad=0.24 as=0.24 pd=2.26 ps=2.26
xidle_coff_off idle_coff_mid 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=63 ad=0.24 as=0.24 pd=2.26 ps=2.26
xidle_cack 0 cack 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=63 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_crst 0 crst 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 m=63 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_recharge vdd vrefr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=63 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidle_any any_n 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=63 ad=0.24 as=0.24 pd=2.26 ps=2.26
xidle_pull vdd vbp_pu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 m=1260 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRES
Cw_con con_n 0 1p
Cw_coff coff_n 0 1p
Cw_any any_n 0 1p
Cw_cack cack 0 1p
Cw_crst crst 0 1p
Cw_req req_n 0 0.2p
Cw_ack ack 0 0.2p
Cw_sense_con con_sense 0 10f
Cw_sense_coff coff_sense 0 10f
Cw_sense_any any_sense 0 10f
Cw_sense_req req_sense 0 10f

.tran 10n {t_end} 0 50n
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(stim) v(en) v(ack_in) v(cack_in) v(crst_in) v(req_n) v(con_n) v(coff_n) v(any_n)
+ v(req_sense) v(con_sense) v(coff_sense) v(any_sense) v(ack) v(cack) v(crst) v(on) v(off) v(rst)
+ v(diff) v(vref) v(xpix.xhandshake.refr) i(Vdd_if)
+ @m.xpix.xhandshake.xen_p.msky130_fd_pr__pfet_01v8[id] @m.xpix.xhandshake.xcut.msky130_fd_pr__pfet_01v8[id]
+ @m.xpix.xhandshake.xrst_p.msky130_fd_pr__pfet_01v8[id] @m.xpix.xhandshake.xkeep.msky130_fd_pr__pfet_01v8[id]
run

* HANDSHAKE SUPPLY CURRENT
* The pixel's handshake shares vdd with its core, so its current is the sum of the drain
* currents of its four PMOS devices with their sources on vdd. The model gives a PMOS drain
* current as positive from source to drain.
let i_hs = (@m.xpix.xhandshake.xen_p.msky130_fd_pr__pfet_01v8[id] + @m.xpix.xhandshake.xcut.msky130_fd_pr__pfet_01v8[id]
+ + @m.xpix.xhandshake.xrst_p.msky130_fd_pr__pfet_01v8[id] + @m.xpix.xhandshake.xkeep.msky130_fd_pr__pfet_01v8[id])

wrdata waves.txt v(stim) v(en) v(ack_in) v(cack_in) v(crst_in) v(req_n) v(con_n) v(coff_n) v(any_n)
+ v(req_sense) v(con_sense) v(coff_sense) v(any_sense) v(ack) v(cack) v(crst) v(on) v(off) v(rst)
+ v(diff) v(vref) v(xpix.xhandshake.refr) i(Vdd_if) i_hs
.endc
.end
