noise: noise on diff against the 5% step margin, reset open
* The rms noise on diff, integrated from 80 Hz (one 2 ms window) to 100 MHz, is set against
* the room left between a 5% step and the threshold: (vref - von - |H| ln 1.05) / noise,
* where H is the change of diff per unit of ln(iph). ngspice's .noise gives the estimate.
.param iph={iph}

Vdd vdd 0 {vdd}
Vstim stim 0 0
Vstim_rep stim_rep 0 0
Ven en 0 {vdd}
.include benches/sources.inc
.include benches/blocks.inc
Rline1 vldc1 line1 1
Rline2 vldc2 line2 1

* PHOTOCURRENTS WITH SHOT NOISE
* A transistor in weak inversion carries each photocurrent, so that its channel noise stands
* for the shot noise of the photodiode. Cfilter removes the noise of its reference, and the
* large area keeps the flicker noise that a photodiode does not have to a fifth. The replica has
* its own reference, so its noise is independent and reaches diff through the level loops.
Iref vdd ref {iph}
Xref ref ref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cfilter ref 0 1u
Xshot pd ref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Iac pd 0 dc 0 ac {iph}

Iref_rep vdd ref_rep {iph}
Xref_rep ref_rep ref_rep 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cfilter_rep ref_rep 0 1u
Xshot_rep pd_rep ref_rep 0 0 sky130_fd_pr__nfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

.csparam threshold={v_ref - v_on}
.control
ac dec 20 10 100meg
let h = abs(v(diff))
let h_peak = vecmax(h)
let h_mv = 1000*h_peak
set ac_run = $curplot
noise v(diff) iac dec 20 80 100meg
let noise_rms = onoise_total
let h_peak = {$ac_run}.h_peak
let h_mv = {$ac_run}.h_mv
let noise_uv = 1e6*noise_rms
let contrast_pct = 100*noise_rms/h_peak
let margin_sigma = (threshold - h_peak*ln(1.05))/noise_rms
echo "h_mv = $&h_mv"
echo "noise_uv = $&noise_uv"
echo "contrast_pct = $&contrast_pct"
echo "margin_sigma = $&margin_sigma"
.endc
.end
