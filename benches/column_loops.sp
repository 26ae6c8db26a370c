column_loops: both level loops with 64 pixels on the level lines
.param iph={iph} k=1 kcol=1

Vdd vdd 0 {vdd}
.include benches/loops.inc

* STAND-IN FOR THE OTHER 63 PIXELS
* One photoreceptor lit at kcol times the replica drives A1 and A2 groups of 63 pixels in all,
* split in four groups along the straps. The live pixel sits at the far end.
.include benches/stand_in.inc
Vstim_col stim_col 0 {kcol*iph}
Bph_col pd_col 0 I = v(stim_col)
Bdark_col pd_col 0 I = 0.5p*pow(2, (temper - 70)/7)
Cpd_col pd_col 0 60f
Xpr_col pd_col amp_col amp_col pr_col ib_pr ib_sf vdd 0 photoreceptor
Xa1_col1 pr_col a1_col1 strap1_1 vdd 0 preamp_group pixels=16
Xa1_col2 pr_col a1_col2 strap1_2 vdd 0 preamp_group pixels=16
Xa1_col3 pr_col a1_col3 strap1_3 vdd 0 preamp_group pixels=16
Xa1_col4 pr_col a1_col4 line1 vdd 0 preamp_group pixels=15
Xa2_col1 a1_col1 a2_col1 strap2_1 vdd 0 preamp_group pixels=16
Xa2_col2 a1_col2 a2_col2 strap2_2 vdd 0 preamp_group pixels=16
Xa2_col3 a1_col3 a2_col3 strap2_3 vdd 0 preamp_group pixels=16
Xa2_col4 a1_col4 a2_col4 line2 vdd 0 preamp_group pixels=15

* STRAPS
* Metal3, 3 um wide, over 64 tiles of the drawn core's 67.5 um: 68 Ohm and about 0.5 pF each,
* in four segments. Each tile adds its pr-to-vldc1 wiring (3.5 f) and a1 and a2 wiring.
Rs1_1 vldc1 strap1_1 17
Rs1_2 strap1_1 strap1_2 17
Rs1_3 strap1_2 strap1_3 17
Rs1_4 strap1_3 line1 17
Rs2_1 vldc2 strap2_1 17
Rs2_2 strap2_1 strap2_2 17
Rs2_3 strap2_2 strap2_3 17
Rs2_4 strap2_3 line2 17
Cs1_1 strap1_1 0 125f
Cs1_2 strap1_2 0 125f
Cs1_3 strap1_3 0 125f
Cs1_4 line1 0 125f
Cs2_1 strap2_1 0 125f
Cs2_2 strap2_2 0 125f
Cs2_3 strap2_3 0 125f
Cs2_4 line2 0 125f
Cw_pr_col pr_col 0 {63*17.8f}
Cw_pr_strap1 pr_col strap1_2 {63*3.5f}
Cw_a1_col1 a1_col1 0 {16*40f}
Cw_a1_col2 a1_col2 0 {16*40f}
Cw_a1_col3 a1_col3 0 {16*40f}
Cw_a1_col4 a1_col4 0 {15*40f}

.control
op
let strap1_ua = 1e6*(v(vldc1) - v(strap1_1))/17
let strap2_ua = 1e6*(v(vldc2) - v(strap2_1))/17
let rep1_error_mv = 1000*(v(a1_rep) - v(ib_a1))
let rep2_error_mv = 1000*(v(a2_rep) - v(ib_a2))
let pix1_error_mv = 1000*(v(a1) - v(ib_a1))
let pix2_error_mv = 1000*(v(a2) - v(ib_a2))
let drop1_mv = 1000*(v(vldc1) - v(line1))
let gate1 = v(xdrv1.gate)
let gate2 = v(xdrv2.gate)
echo "strap1_ua = $&strap1_ua"
echo "strap2_ua = $&strap2_ua"
echo "rep1_error_mv = $&rep1_error_mv"
echo "rep2_error_mv = $&rep2_error_mv"
echo "pix1_error_mv = $&pix1_error_mv"
echo "pix2_error_mv = $&pix2_error_mv"
echo "drop1_mv = $&drop1_mv"
echo "gate1_v = $&gate1"
echo "gate2_v = $&gate2"
.endc
.end
