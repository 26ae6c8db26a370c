op: operating point of the channel, awake with the differencer in reset
* Node levels and the saturation margin |Vds| - |Vdsat| in mV of each device of the signal path
* and of the level loops, with the pixel at k times the replica's photocurrent.
* tools/op_table.py makes doc/operating_point.rst from it.
.param iph={iph} k={k}

Vdd vdd 0 {vdd}
Vstim stim 0 {k*iph}
Vstim_rep stim_rep 0 {iph}
Ven en_src 0 {vdd}
Vrst rst_init 0 {vdd}
.include benches/fixture.inc

.control
op
let vdd_level = v(vdd)

* LEVELS
let pd_level = v(pd)
let pr = v(xdut.pr)
let vldc1 = v(xdut.vldc1)
let a1 = v(xdut.a1)
let vodc1 = v(ib_a1)
let vldc2 = v(xdut.vldc2)
let a2 = v(xdut.a2)
let vodc2 = v(ib_a2)
let ota1_tail = v(xdut.xlevel.xota1.tail)
let ota2_tail = v(xdut.xlevel.xota2.tail)
let a1_in_vsd = vldc1 - a1
let a2_in_vsd = vldc2 - a2
let vldc1_headroom = vdd_level - vldc1
let vldc2_headroom = vdd_level - vldc2
echo "pd = $&pd_level"
echo "pr = $&pr"
echo "vldc1 = $&vldc1"
echo "a1 = $&a1"
echo "vodc1 = $&vodc1"
echo "vldc2 = $&vldc2"
echo "a2 = $&a2"
echo "vodc2 = $&vodc2"
echo "ota1_tail = $&ota1_tail"
echo "ota2_tail = $&ota2_tail"
echo "a1_in_vsd = $&a1_in_vsd"
echo "a2_in_vsd = $&a2_in_vsd"
echo "vldc1_headroom = $&vldc1_headroom"
echo "vldc2_headroom = $&vldc2_headroom"

* SATURATION MARGINS
let sat_pr_mfb = 1000*(abs(@m.xdut.xcore.xpr.xmfb.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xpr.xmfb.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_pr_mfb_mv = $&sat_pr_mfb"
let sat_pr_mn = 1000*(abs(@m.xdut.xcore.xpr.xmn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xpr.xmn.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_pr_mn_mv = $&sat_pr_mn"
let sat_pr_mp = 1000*(abs(@m.xdut.xcore.xpr.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xpr.xmp.msky130_fd_pr__pfet_01v8[vdsat]))
echo "sat_pr_mp_mv = $&sat_pr_mp"
let sat_pr_msf = 1000*(abs(@m.xdut.xcore.xpr.xmsf1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xpr.xmsf1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "sat_pr_msf_mv = $&sat_pr_msf"
let sat_pr_msk = 1000*(abs(@m.xdut.xcore.xpr.xmsk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xpr.xmsk.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_pr_msk_mv = $&sat_pr_msk"
let sat_a1_in = 1000*(abs(@m.xdut.xcore.xa1.xmin1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xa1.xmin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_a1_in_mv = $&sat_a1_in"
let sat_a1_load = 1000*(abs(@m.xdut.xcore.xa1.xmtop1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xa1.xmtop1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "sat_a1_load_mv = $&sat_a1_load"
let sat_a2_in = 1000*(abs(@m.xdut.xcore.xa2.xmin1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xa2.xmin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_a2_in_mv = $&sat_a2_in"
let sat_a2_load = 1000*(abs(@m.xdut.xcore.xa2.xmtop1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xa2.xmtop1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "sat_a2_load_mv = $&sat_a2_load"
let sat_diff_tail = 1000*(abs(@m.xdut.xcore.xdiff.xamp.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xdiff.xamp.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
echo "sat_diff_tail_mv = $&sat_diff_tail"
let sat_diff_inp = 1000*(abs(@m.xdut.xcore.xdiff.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xdiff.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_diff_inp_mv = $&sat_diff_inp"
let sat_diff_inn = 1000*(abs(@m.xdut.xcore.xdiff.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xdiff.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_diff_inn_mv = $&sat_diff_inn"
let sat_diff_mirror = 1000*(abs(@m.xdut.xcore.xdiff.xamp.xmirror_high.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xdiff.xamp.xmirror_high.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_diff_mirror_mv = $&sat_diff_mirror"
let sat_diff_sink = 1000*(abs(@m.xdut.xcore.xdiff.xamp.xsink_high.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xdiff.xamp.xsink_high.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_diff_sink_mv = $&sat_diff_sink"
let sat_on_tail = 1000*(abs(@m.xdut.xcore.xon.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xon.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
echo "sat_on_tail_mv = $&sat_on_tail"
let sat_on_inp = 1000*(abs(@m.xdut.xcore.xon.xinp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xon.xinp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_on_inp_mv = $&sat_on_inp"
let sat_on_inn = 1000*(abs(@m.xdut.xcore.xon.xinn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xon.xinn1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_on_inn_mv = $&sat_on_inn"
let sat_off_tail = 1000*(abs(@m.xdut.xcore.xoff.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xoff.xtail.msky130_fd_pr__pfet_01v8[vdsat]))
echo "sat_off_tail_mv = $&sat_off_tail"
let sat_off_inp = 1000*(abs(@m.xdut.xcore.xoff.xinp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xoff.xinp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_off_inp_mv = $&sat_off_inp"
let sat_off_inn = 1000*(abs(@m.xdut.xcore.xoff.xinn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xoff.xinn1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_off_inn_mv = $&sat_off_inn"
let sat_ota1_in = 1000*(abs(@m.xdut.xlevel.xota1.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xlevel.xota1.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "sat_ota1_in_mv = $&sat_ota1_in"
let sat_ota1_load = 1000*(abs(@m.xdut.xlevel.xota1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xlevel.xota1.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_ota1_load_mv = $&sat_ota1_load"
let sat_ota1_tail = 1000*(abs(@m.xdut.xlevel.xota1.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlevel.xota1.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_ota1_tail_mv = $&sat_ota1_tail"
let sat_ota2_in = 1000*(abs(@m.xdut.xlevel.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xlevel.xota2.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "sat_ota2_in_mv = $&sat_ota2_in"
let sat_ota2_load = 1000*(abs(@m.xdut.xlevel.xota2.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xlevel.xota2.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_ota2_load_mv = $&sat_ota2_load"
let sat_ota2_tail = 1000*(abs(@m.xdut.xlevel.xota2.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlevel.xota2.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_ota2_tail_mv = $&sat_ota2_tail"
let sat_rep_a1_in = 1000*(abs(@m.xdut.xlevel.xa1.xmin1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xlevel.xa1.xmin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_rep_a1_in_mv = $&sat_rep_a1_in"
let sat_rep_a2_in = 1000*(abs(@m.xdut.xlevel.xa2.xmin1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xlevel.xa2.xmin1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_rep_a2_in_mv = $&sat_rep_a2_in"
let sat_driver1 = 1000*(abs(@m.xdut.xlevel.xdrv1.xmdrv.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlevel.xdrv1.xmdrv.msky130_fd_pr__pfet_01v8[vdsat]))
echo "sat_driver1_mv = $&sat_driver1"
let sat_driver2 = 1000*(abs(@m.xdut.xlevel.xdrv2.xmdrv.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlevel.xdrv2.xmdrv.msky130_fd_pr__pfet_01v8[vdsat]))
echo "sat_driver2_mv = $&sat_driver2"
.endc
.end
