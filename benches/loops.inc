* LOOP GAINS
* Two .ac runs per loop (voltage, then current injection) give the loop gain by Middlebrook's
* method. The pixel sees k times the replica's photocurrent.
Vstim stim 0 {k*iph}
Vstim_rep stim_rep 0 {iph}
Ven en 0 {vdd}
.include benches/sources.inc
.include benches/blocks.inc

.control
foreach loop pr diff lc1 lc2
  alter vbreak_$loop acmag=1
  ac dec 20 10 1g
  let tv = -v(y_$loop)/v(x_$loop)
  set voltage_run = $curplot
  alter vbreak_$loop acmag=0
  alter iinject_$loop acmag=1
  ac dec 20 10 1g
  let iy = i(vbreak_$loop)
  let ti = iy/(1 - iy)
  let tv = {$voltage_run}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  alter iinject_$loop acmag=0

  let tdb = db(t)
  let tph = cph(t)*180/pi
  let t0_db = tdb[0]
  echo "{$loop}_dc_gain_db = $&t0_db"
  let f_cross = -1
  meas ac f_cross when tdb=0 fall=1
  if f_cross > 0
    let ugf_khz = f_cross/1000
    echo "{$loop}_ugf_khz = $&ugf_khz"
    meas ac phase_cross find tph at=f_cross
    let pm = 180 + phase_cross
    echo "{$loop}_pm_deg = $&pm"
  end
end
.endc
