# Temporal-contrast pixel channel (SKY130)

This IP is one pixel channel of an always-on, duty-cycled event imager. It reports an ON or OFF
event when the light on its photodiode changes by about 10% in log terms, from 10 pA to 10 nA of
photocurrent, and it wakes within a few microseconds so that the imager can sleep between frames.
It is built on SKY130 1.8 V devices with the kit's MIM capacitors, and runs from 1.62 to 1.98 V
over 0 to 70 C.

A feedback log photoreceptor drives two preamplifiers (A1, A2), whose output levels are held by
a replica of the chain under two level loops. Each preamp is a weak-inversion PMOS input over two
stacked weak-inversion diode loads, so its gain (1.6 to 1.85) does not follow its current, and a
pixel at 1/4 to 4 times the replica's light works as one at the replica's light. A capacitive
differencer (C1/C2 = 14) amplifies the change since the last reset, and two comparators detect ON
and OFF. The bench resets the differencer after each event. The photoreceptors stay biased while
the channel sleeps, so a wake does not disturb them.

```
 pd ──► PHOTORECEPTOR ─pr─► A1 ─a1─► A2 ─a2─┤C1├─fg─► DIFFERENCER ─diff─┬─► COMPARATOR ON  ─► on
                             │         │            (amp to vref, C2,      └─► COMPARATOR OFF ─► off
                           vldc1     vldc2            reset switch)
                             ▲         ▲
 pd_rep ► PHOTORECEPTOR ─► A1 rep ─► A2 rep         each replica output is held at its set point
                             └─OTA1    └─OTA2        (vodc1, vodc2) by an OTA on its vldc line
```

## Results

Schematic figures from ngspice, worst case over the five corners of the specification (tt,
ss and ff at 0 C and 70 C), from `signoff run signoff/channel.toml` and
`signoff run signoff/crossed.toml` in `bash .ci/run` on a clean clone at commit c3a1d98. The last
two rows are at the crossed corners of signoff/crossed.toml (fs at 1.62 V, 0 C and 70 C). The
core is not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | Worst | At |
|---|---|---|---|
| step_latency (20% step gives its event) | at most 2000 us | 352.6 us | ss_cold, 10 pA, 1.2 |
| step_polarity (events of the other polarity) | 0 | 0 | every corner and background |
| step_small (events after a 5% step) | 0 | 0 | every corner and background |
| gain (pr to diff) | 27 to 33 dB | 28.74 to 31.66 dB | ff_cold, 10 pA / ss_hot, 1 nA |
| level_a1 (A1 output from its set point) | at most 30 mV | 4.39 mV | ff_hot |
| level_a2 (A2 output from its set point) | at most 30 mV | 4.14 mV | ss_cold |
| wake_settle (enable to A1, A2 within 30 mV, 1 nA) | at most 20 us | 3.44 us | ss_hot |
| wake_quiet (events after reset release) | 0 | 0 | every corner |
| wake_settle_fast (stretch) | at most 5 us | 3.44 us | ss_hot |
| threshold_sigma (ON threshold, 30 samples) | at most 3% | 0.51% | tt |
| supply_current (awake at 1 nA, bench currents included) | at most 25 uA | 12.8 uA | tt |
| photoreceptor_phase_margin | at least 45 deg | 69.3 deg | ff_cold, 10 nA |
| level1_phase_margin | at least 45 deg | 60.6 deg | ff_cold, 10 pA |
| level2_phase_margin | at least 45 deg | 60.5 deg | ff_cold, 10 pA |
| differencer_phase_margin | at least 45 deg | 96.9 deg | ff_cold, 10 nA |
| function_typical (failed windows, 3 backgrounds) | 0 | 0 | tt |
| function_corners (failed windows, 1 nA) | 0 | 0 | every corner |
| model_gain (model against transistors) | at most 1.5 dB | not measured | the model is not built |
| local_range (project row: pixel at 1/4 and 4 times the replica, 1 nA) | 0 failed windows | 0 | every corner |
| function_mismatch (project row: 10 mismatch samples, 1 nA) | 0 failed windows | 0 | tt |
| local_level1_phase_margin (project row: k = 1/4 and 4) | at least 45 deg | 53.3 deg | ff_cold, k = 4 |
| local_level2_phase_margin (project row: k = 1/4 and 4) | at least 45 deg | 49.2 deg | ff_hot, k = 1/4 |
| noise_margin (project row: 5% step to threshold, in rms noise) | at least 5 | **2.32, unmet** | ff_hot, 1 nA |
| gain_crossed (fs at 1.62 V, 0 C and 70 C, 10 pA) | 27 to 33 dB | 27.48 dB | fs_cold_lv |
| step rows at the same crossings, 10 pA | as the step rows | 490.7 us, 0, 0 | fs_cold_lv |

Every row of the specification is met on the schematic except model_gain, whose model is not
built yet. The project's own noise row is unmet at the hot corners. Both stand in
`signoff/pending`, with the drawn core, the model and the layout fault, so the run ends in
SIGNOFF OPEN. Only a last line of SIGNOFF PASS is signed off. The two planted circuit faults
(C2 of two units, swapped level OTA inputs) are caught by the gain and level_a1 rows.

## What an integrator should know

- The channel reports light that changes against the replica's. When pixel and replica see the
  same +-20% step (the whole scene changes), the level loops, which cross unity gain at 0.79 to
  1.08 MHz, take it up within microseconds, and no event comes out: the global bench gave none at
  any corner at 10 pA or 1 nA, with diff within 2.7 mV of vref.
- A pixel at 1/4 to 4 times the replica's light is covered by the local_range row. At 10 times it
  also passes; at 1/10 the function scenario fails at every corner because of the power-up, and
  a wake after sleep fires at ss_hot only (doc/design_notes.rst).
- The photoreceptors are not cut by en, so the channel draws their bias in sleep (two loop
  amplifiers of 0.1 uA each and the ib_pr reference). After power-up, allow about five
  photoreceptor time constants of the darkest pixel, Cm n UT / iph with Cm = 72 fF (about 50 us at
  0.25 nA), before the first reset release.

## Running it

The project needs ngspice 45, GNU make, Python 3.11 with numpy and pytest, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command installed on the design machines. `signoff`
supplies the models and corners to every bench and judges the rows; it is not part of this
repository.

```
make function CORNER=tt      # the channel's main bench: the whole scenario at 10 pA, 1 nA and 10 nA
make local_range CORNER=tt   # the same with the pixel at 1/4 and 4 times the replica's 1 nA
make global CORNER=tt        # pixel and replica step together (no row)
bash .ci/run                 # installs what the tests use, then runs make test
```

`make test` runs the Python tests, prints `signoff/pending` and runs `signoff run` on every
configuration in `signoff/`. Each bench can be run alone at one corner (`make step
CORNER=ss_cold`), and `make op-table` rewrites `doc/operating_point.rst`.

## Ports of `channel`

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd, pd_rep | inout | pixel and replica photodiode cathodes |
| en | in | enable, active high; low cuts every bias current but the photoreceptors' |
| rst | in | differencer reset, active high |
| on, off | out | events, active high, full swing; held low during reset and sleep |
| ib_pr, ib_diff, ib_cmp | in | 100 nA each, drawn out of the pin (PMOS bias diodes) |
| ib_sf | in | 100 nA into the pin (NMOS bias diode) |
| ib_a1, ib_a2 | in | 300 nA into the pin; the pin voltage is the set point vodc1 (vodc2) |
| ib_lc | in | 500 nA into the pin; each level OTA tail is nine copies |
| vref, von, voff | in | differencer reference 0.6 V, thresholds 0.495 V and 0.705 V |

chan_core also brings pr, a1, a2 and diff out as test pins.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block: photoreceptor, preamp, differencer, comparator, chan_core, lc_ota, level_ctrl, bias_gen, channel |
| benches/ | ngspice testbenches, the bench fixture, and the Python that scores event records |
| signoff/ | the sign-off configurations (the channel at the locked corners, and two crossed corners), the locked limits and the pending list |
| tools/ | the operating-point table generator |
| tests/ | pytest tests of the measurement code; tests/cases holds their input files |
| doc/ | design review, design notes, operating-point table |

The benches follow the specification's conditions: a 60 fF photodiode with 0.5 pA of dark
current at 70 C halving every 7 C, bias currents from sources with a 100 MOhm shunt, reference
voltages through 10 kOhm, en and rst through 1 kOhm with 5 ns edges, 10 fF on each output, and a
2 us reset pulse 1 us after each event from XSPICE one-shots in the bench.
