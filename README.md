# Temporal-contrast pixel channel and column (SKY130)

This IP is a column of 64 pixels for an always-on, duty-cycled event imager, and the pixel channel
it is built from. Each pixel reports an ON or OFF event when the light on its photodiode changes
by about 10% in log terms, from 10 pA to 10 nA of photocurrent, and wakes within a few
microseconds so that the imager can sleep between frames. The column reads its pixels' events
through a four-phase handshake and a SystemVerilog controller, which hands out each event's row
address and polarity on a valid/ready stream. It is built on SKY130 1.8 V devices with the kit's
MIM capacitors, and runs from 1.62 to 1.98 V over 0 to 70 C.

## The channel

A feedback log photoreceptor drives two preamplifiers (A1, A2), whose output levels are held by
a replica of the chain under two level loops. Each preamp is a weak-inversion PMOS input over two
stacked weak-inversion diode loads, so its gain (1.6 to 1.85) does not follow its current, and a
pixel at 1/4 to 4 times the replica's light works as one at the replica's light. A capacitive
differencer (C1/C2 = 14) amplifies the change since the last reset, and two comparators detect ON
and OFF. The bench resets the differencer after each event. The photoreceptors stay biased while
the channel sleeps, so a wake does not disturb them. The bias lines keep their voltage through
sleep, and the differencer amplifier and the comparators cut their own branches instead. Each level loop drives its vldc line through
a PMOS line driver, so one level control holds the lines of one pixel or of a column of 64; the
driver's gate keeps its voltage through sleep.

```
 pd ──► PHOTORECEPTOR ─pr─► A1 ─a1─► A2 ─a2─┤C1├─fg─► DIFFERENCER ─diff─┬─► COMPARATOR ON  ─► on
                             │         │            (amp to vref, C2,      └─► COMPARATOR OFF ─► off
                           vldc1     vldc2            reset switch)
                             ▲         ▲
 pd_rep ► PHOTORECEPTOR ─► A1 rep ─► A2 rep         each replica output is held at its set point
                             │         │             (vodc1, vodc2) by an OTA that drives the
                             │         └─OTA2─►DRV2  gate of a PMOS line driver (DRV) on its
                             └─OTA1─►DRV1            vldc line
```

## The column

A column holds 64 pixels (ip/pixel.spice: chan_core and its handshake) that share the two level
straps, two wired-OR column lines (con_n and coff_n) and the column's acknowledge (cack) and
reset (crst). One level control and one bias generator serve the whole column. Each row has a
row interface beside the column, and a column interface and the controller sit at its foot.
ip/column.spice is the netlist of the whole column (written by tools/column_netlist.py), and
rtl/column_ctrl.sv the controller.

```
            vldc1, vldc2 straps ◄─────────────────── LEVEL CONTROL and BIAS (one a column)
 pd[y] ──► PIXEL y = chan_core + handshake ── req_n[y] ──► ROW_IF y ── req_sense[y] ──► COLUMN_CTRL
           (y = 0 … 63)                     ◄── ack[y] ───  (pull-up,  ◄── ack_in[y] ──  (rtl/, 10 MHz)
                                                             sense, ack    any_n ──┐       synchronisers,
                                            ── con_n ──►     driver) ──────────────┤       round robin,
                                            ── coff_n ─►  COLUMN_IF: pull-ups,  ───┘       crst counts
                                            ◄── cack ───  sense, cack and crst  ◄─► con, coff, any,
                                            ◄── crst ───  drivers, biases              cack, crst
                                                                       ev_valid, ev_addr[5:0], ev_pol ◄► ev_ready
```

A pixel that fires pulls its row's req_n low. The controller grants one requesting row by round
robin and raises its ack, the pixel pulls con_n (ON) or coff_n (OFF), and the controller holds
ev_addr and ev_pol with ev_valid until ev_ready, then raises cack. ack and cack together pull
the pixel's refractory node low, which resets the pixel and releases its lines; the controller
then lowers ack and cack and grants the next row only after cack has been low for a whole clock.
The refractory node recharges through a starved PMOS and holds the pixel in reset for T_refr
(about 5 us). crst, which every pixel ORs with ack·cack, is set directly by en low and released
200 clocks after en rises, or POWERUP_CYCLES (default 50000, 5 ms) after the first en following
rst_n, so that dim pixels settle after power-up.

Ports of `column` (ip/column.spice):

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd0 … pd63, pd_rep | inout | the pixels' and the replica's photodiode cathodes |
| en | in | enable of every pixel, the level control and the bias, active high |
| ib_pr, ib_sf, ib_a1, ib_a2, ib_lc, ib_diff, ib_cmp | in | bias currents as for `channel` |
| vbp_pu, vrefr | in | 100 nA each, drawn out of the pin: pull-up strength and refractory time |
| vref, von, voff | in | as for `channel` |
| req_sense0 … req_sense63 | out | each row's request to the controller, active low |
| ack_in0 … ack_in63 | in | the controller's acknowledge of each row, active high |
| con_sense, coff_sense, any_sense | out | column lines and any request, to the controller, active low |
| cack_in, crst_in | in | the controller's column acknowledge and column reset, active high |

Ports of `column_ctrl` (rtl/column_ctrl.sv, parameters N = 64, WAKE_CYCLES = 200,
POWERUP_CYCLES = 50000):

| Port | Direction | Function |
|---|---|---|
| clk | in | 10 MHz; may stop while en is low |
| rst_n | in | asynchronous assert, released synchronously by its source |
| en | in | the column's enable; crst follows it at once |
| req_n[63:0], con_n, coff_n, any_n | in | from the line interface, asynchronous, active low |
| ack[63:0], cack, crst | out | to the line interface, active high |
| ev_valid, ev_addr[5:0], ev_pol | out | event: row and polarity (1 for ON), held until accepted |
| ev_ready | in | the receiver accepts the event while ev_valid is high |

## Results

Figures from ngspice, worst case over the five corners of the specification (tt, ss and ff at
0 C and 70 C), from `signoff run` on signoff/channel.toml, signoff/crossed.toml and
signoff/pixel.toml in `bash .ci/run` on a clean clone at commit fe19dd3. The pixel tile
(chan_core and its handshake) and a slice of four tiles are drawn (layout/, `make layout`). The
channel's benches simulate the extracted chan_core as it sits in the tile, the column bench the
extracted slice and the tile's wake row the extracted tile (capacitance only, from Magic); the
level control, bias generator, line interface and bench fixture stay schematic, which is why
signoff's own table says "met on the schematic" for these rows. The column's controller runs as RTL in Icarus. The loop
and noise benches break loops inside the blocks, so they simulate the blocks' schematics with
the extracted core's node capacitances (benches/blocks.inc); the From column says which.

| Row | Limit | Worst | At | From |
|---|---|---|---|---|
| step_latency (20% step gives its event) | at most 2000 us | 299.5 us | ss_cold, 10 pA, 1.2 | extracted core |
| step_polarity (events of the other polarity) | 0 | 0 | every corner and background | extracted core |
| step_small (events after a 5% step) | 0 | 0 | every corner and background | extracted core |
| gain (pr to diff) | 27 to 33 dB | 29.76 to 31.90 dB | ff_cold, 10 pA / ff_hot, 10 nA | extracted core |
| level_a1 (A1 output from its set point) | at most 30 mV | 2.97 mV | ff_cold | extracted core |
| level_a2 (A2 output from its set point) | at most 30 mV | 2.97 mV | ff_cold | extracted core |
| wake_settle (enable to A1, A2 within 30 mV, 1 nA) | at most 20 us | 2.43 us | ss_hot | extracted core |
| wake_quiet (events after reset release) | 0 | 0 | every corner | extracted core |
| wake_settle_fast (stretch) | at most 5 us | 2.43 us | ss_hot, after 400 us asleep; fails after a sleep of 20 ms at ff_hot | extracted core |
| threshold_sigma (ON threshold, 30 samples) | at most 3% | 0.58% | tt | extracted core |
| supply_current (awake at 1 nA, bench currents included) | at most 25 uA | 5.92 uA | tt | extracted core |
| photoreceptor_phase_margin | at least 45 deg | 68.0 deg | ff_cold, 10 nA | blocks |
| level1_phase_margin | at least 45 deg | 89.7 deg | ff_hot, 10 nA | blocks |
| level2_phase_margin | at least 45 deg | 93.5 deg | ff_hot, 10 nA | blocks |
| differencer_phase_margin | at least 45 deg | 98.8 deg | ff_cold, 10 pA | blocks |
| function_typical (failed windows, 3 backgrounds) | 0 | 0 | tt | extracted core |
| function_corners (failed windows, 1 nA) | 0 | 0 | every corner | extracted core |
| model_gain (model against transistors) | at most 1.5 dB | 0.15 dB | ff_hot | model against extracted core |
| column_level1_phase_margin (64 pixels on the line) | at least 45 deg | 94.8 deg | ff_hot, 10 pA | blocks and stand-in |
| column_level2_phase_margin (64 pixels on the line) | at least 45 deg | 93.2 deg | ff_hot, 10 pA | blocks and stand-in |
| local_range (project row: pixel at 1/4 and 4 times the replica, 1 nA) | 0 failed windows | 0 | every corner | extracted core |
| function_mismatch (project row: 10 mismatch samples, 1 nA) | 0 failed windows | 0 | tt | extracted core |
| threshold_sigma_ff_cold (project row: as threshold_sigma at ff_cold) | at most 3% | 0.74% | ff_cold | extracted core |
| threshold_stray_events (project row: events off the threshold ramp, 30 samples) | 0 | 0 | tt and ff_cold | extracted core |
| local_level1_phase_margin (project row: k = 1/4 and 4) | at least 45 deg | 90.9 deg | ff_hot, k = 1/4 | blocks |
| local_level2_phase_margin (project row: k = 1/4 and 4) | at least 45 deg | 90.5 deg | ff_hot, k = 4 | blocks |
| noise_margin (project row: 5% step to threshold, in rms noise) | at least 5 | **2.24, unmet** | ff_hot, 1 nA | blocks |
| model_chain_gain (project row: the model's own gain, pr to diff) | 27 to 33 dB | 29.72 to 31.95 dB | ff_cold / ff_hot | model |
| gain_crossed (fs at 1.62 V, 0 C and 70 C, 10 pA) | 27 to 33 dB | 27.87 dB | fs_cold_lv | extracted core |
| step rows at the same crossings, 10 pA | as the step rows | 420.1 us, 0, 0 | fs_cold_lv | extracted core |
| wake_settle of the pixel tile alone (signoff/pixel.toml) | at most 20 us | 1.47 us | ss_hot | extracted tile |
| column_function_typical (failed windows, column from power-up, 1 nA and 10 nA) | 0 | 0 | tt | extracted slice of four tiles, schematic line interface, RTL |
| column_function_corners (failed windows, column from power-up, 10 nA) | 0 | 0 | every corner | extracted slice of four tiles, schematic line interface, RTL |
| column_wake_settle (project row: enable to A1, A2 within 30 mV after 60 us asleep, 10 nA at every corner and 1 nA at tt) | at most 20 us | 12.10 us | tt, 1 nA | extracted slice of four tiles, schematic line interface, RTL |
| column_wake_quiet (project row: events in the 100 us after crst's release) | 0 | 0 | every corner | extracted slice of four tiles, schematic line interface, RTL |
| logic_bench (the controller's self-checking bench, 1731 events) | 0 failures | 0 | no corner | RTL |
| logic_reset (unknown outputs after reset, idle inputs) | 0 | 0 | no corner | RTL only; the flow's netlist is not built yet |

The column bench (benches/column.sp) runs four live pixels at 1/4, 1, 1 and 4 times the replica,
the extracted slice of four abutted tiles at the far end of the level straps (rows 60 to 63),
with their row and column interfaces, the level control and a stand-in for the other 60 pixels,
with the controller's RTL in Icarus through d_cosim. In every run it reported every
pixel that stepped by 20%, and nothing else, with no lost request. One event's handshake held ack
high 1.60 us in the bench, of which about 0.6 us is the bench's bridge delay (estimated from runs
with 200 and 300 ns of delay), and a row served
fourth in a window where all four pixels fired waited 7.55 us at most (ff_hot). After 60 us
asleep the column woke with no event in the 100 us after crst's release, and A1 and A2 of the
live pixels came within 30 mV 9.30 to 12.10 us after en (the column_wake rows), while crst
released the column 20.45 us after en. The bench drew 79.2 to 83.1 uA awake and 21.0 to 22.1 uA
asleep at 10 nA, bench references and line interface included. From power-up at
10 pA with the controller's own 5 ms count the column also started cleanly (column_dark, tt, a
run in doc/design_notes.rst, Column bench). The planted controller fault, a stuck round-robin
pointer, is caught by logic_bench. The controller has not been through the flow yet, so the
flow's slack and violation rows stand in `signoff/pending`.

Every row of the specification is met but the flow's five. The project's own noise row is unmet
at the hot corners and stands in `signoff/pending` with the flow's rows, so signoff/channel.toml
ends in SIGNOFF OPEN; signoff/pixel.toml (DRC in KLayout's deck and Magic's full rules, LVS and
extraction of the tile and the slice, the wake row on the tile alone and the layout fault) and
signoff/crossed.toml end in SIGNOFF PASS. Only a last line of SIGNOFF PASS is signed off. The planted faults are caught: C2 of
two units (drawn in the layout and the schematic) by the gain row and by the model's own gain,
swapped level OTA inputs by level_a1, a stuck round-robin pointer in the controller by
logic_bench, and an open C1 unit in the layout by LVS. A whole
`bash .ci/run` took 30.0 minutes on 8 cores (182 CPU-minutes) on a clean clone at commit fe19dd3;
the column's six runs took 69 of its 182 minutes of run time, 11 to 12 minutes each, eight runs
at a time (design notes, CI time and Bias lines at wake). The clean-clone run at commit efb7e65,
with the same circuits and benches, took 33.7 minutes (230 CPU-minutes), each column run 14.7 to
16.0 minutes. Both are over the 100 CPU-minutes that a
two-core machine allows, which stands in `signoff/pending` as ci_time.

The datasheet, doc/datasheet.rst, covers the channel and the column's wake and supply current,
from the clean-clone run at commit fe19dd3 and the datasheet runs and threshold sweep that it
names. It gives every figure as minimum, typical and maximum over the
corners with its conditions and source: latency, gain, levels, wake, thresholds, supply current
awake and asleep, noise, local range, a change of the whole scene and area, with the main curves.

## Model

model/channel_model.va is a Verilog-A model of the chain for OpenVAF (`make model` compiles it
into build/model, and signoff/channel.toml loads it through `[spice] osdi`). The model bench,
benches/model.py, fits its parameters at each corner to runs of the extracted core in the same
sign-off run and compares the model's gain with the transistors' (model_gain above, figures of
the model). `make threshold-sweep` runs the model bench at the five corners and sweeps the ON and
OFF thresholds from 1 pA to 100 nA with the pixel at 1/4, 1 and 4 times the background, into
doc/threshold_sweep.rst and doc/threshold_sweep.png. Those thresholds are the model's; the
transistors' threshold is measured at 1 nA and tt only.

## Layout

![pixel tile](doc/pixel_layout.png)

The pixel tile (chan_core and its handshake) is 102.9 x 64.0 um, 6,615 um2 (pixel.area_um2),
with 851 fF of extracted wiring capacitance (pixel.wiring_fF), from the run named above. That is
4.1 times the 1,600 um2 the pixel was meant to fit, and a column of 64 stands 4.1 mm tall; the
blocks alone take about 2,420 um2 in this drawing style, and the channels between them and the
lines at the tile's edges most of the rest (design notes, Pixel tile, with three attempts at the
area). From the bottom: the line channel (req_n and ack across the tile, the column lines to
the right edge), the hold logic, both comparators and the handshake, the middle wiring channel,
then the photoreceptor, A1, A2 and the differencer with its 3 x 5 MIM array (C2 in the centre).
en and the bias lines run the length of the column on metal3 at the left edge, the column lines
(cack, crst, vrefr, con_n, coff_n) on metal3 at the right edge, and vdd, vss and the 3 um level
straps on metal4 over the core. Tiles abut top to bottom, every vertical line joining its
neighbour's.

![slice of four tiles](doc/pixel_slice_layout.png)

The slice of four abutted tiles is 102.9 x 256.2 um (pixel_slice.area_um2 26,461, 3,396 fF of
wiring). signoff/pixel.toml passes DRC in KLayout's deck and Magic's full rules and LVS on the
tile and the slice, and the column bench simulates the extracted slice. chan_core stays a cell of
its own inside the tile, 90.6 x 60.5 um, which the channel's benches extract alone.
doc/design_notes.rst gives the matching and each DRC, LVS and extraction failure met.

## What an integrator should know

- The channel reports light that changes against the replica's. When pixel and replica see the
  same +-20% step (the whole scene changes), the level loops take it up within microseconds, and
  no event comes out: `make global` on the extracted core gave none at any of the five corners at
  10 pA or 1 nA, with diff within 2.16 mV of vref, pedestal included (tt, 10 pA, `make datasheet-runs`
  at commit fe19dd3).
- A pixel at 1/4 to 4 times the replica's light is covered by the local_range row. In runs on the
  schematic before the layout, 10 times also passed, while at 1/10 the function scenario failed
  at every corner because of the power-up, and a wake after sleep fired at ss_hot only
  (doc/design_notes.rst).
- The replica stays schematic and carries the pixel's photoreceptor and a1 wiring as extracted,
  so that the two settle alike after power-up (ip/level_ctrl.spice). A replica drawn elsewhere
  should be drawn like the pixel's photoreceptor and A1, or its wiring matched to the pixel's
  again. At 10 pA the function scenario keeps only a few millivolts in its wake interval and last
  windows (doc/design_notes.rst, Level lines for a column and Reset sequence).
- The reset switch on fg opens alone, and hold, the dummy and the comparators follow 83 to 94 ns
  later, so the trapped charge no longer follows skews between inverters. The pedestal is trimmed
  by xdummy's length on the mean over 30 mismatch samples of the extracted core. Without mismatch
  it reads -1.47 to -0.75 mV over the corners with this layout; a change to the array, the hold
  routing or a2's wiring moves it and calls for a new trim.
- One level control drives a column of 64 pixels as well as the channel: each vldc line has a
  PMOS driver whose gate holds its voltage through sleep, and the column_loops rows hold the
  loops with 64 pixels on the lines. The lines carry 5 to 20 uA with the rest of the column at
  1/2 to 2 times the replica (column_loops, schematic level control).
- The photoreceptors are not cut by en, so the channel draws their bias in sleep (two loop
  amplifiers and two followers, pixel and replica, and the ib_pr and ib_sf references), and so
  does the line drivers' gate preset (1.5 uA for the level control). The ib_diff and ib_cmp
  references also flow through their diodes in sleep, which keeps a column's bias lines at their
  voltage, and each differencer amplifier and comparator cuts its own branch instead. After
  power-up, allow about five photoreceptor time constants of the darkest pixel, Cm n UT / iph with
  Cm = 72 fF (about 50 us at 0.25 nA), before the first reset release.
- Keep rst high for at least 1 us after en rises. At wake each comparator's gain stage dips for
  about 0.6 us, and only hold keeps it off the outputs (design review row 50). crst does this in
  the column.

- The column's power-up count, POWERUP_CYCLES, must cover five photoreceptor time constants of
  the darkest pixel the column serves. With the default 5 ms the column started cleanly at 10 pA
  with pixels at 1/4 and 4 times the replica (column_dark, tt); with 100 us, the same start gave
  16 events in the wake interval (design notes, Column bench). The column bench uses 1000 clocks
  (100 us), enough for its 1 nA and 10 nA backgrounds.
- The refractory time follows the current drawn out of vrefr: about 5 us at 100 nA (4.5 to 6.0 us
  over the corners). It limits how fast one pixel can report a growing change, and keeps its diff
  settled before the next event.
- The line interface's two 100 nA references flow in sleep too, and a waiting pixel's row
  pull-up (2 uA) and the any_n pull-up (8 uA) conduct until it is served.
- The pixel tile is 102.9 x 64.0 um and abuts top to bottom. en and the bias lines (metal3, left
  edge), the column lines (metal3, right edge), vdd and vss (metal4, 2 um) and the level
  straps (metal4, 3 um, about 64 Ohm over 64 tiles) run through it; req_n and ack cross it on
  metal2 near its bottom edge, pinned on the left, and pd is a metal2 pin on the left edge. The
  photodiode is not in the tile. The channel's rows are judged on chan_core as extracted alone,
  so the couplings from the handshake and the lines over the core are in the column bench's
  slice and the tile's wake row only.
- The controller's outputs reach the transistors 300 ns late in the column bench. That delay is
  the bench's, so that the co-simulation never takes back a time point. ack and cack are delayed
  alike, so their order holds, but each handshake waits for two delayed outputs, so the bench's
  handshake figures read about 0.6 us above the circuit's own.

## Running it

The project needs ngspice 45, Magic 8.3, OpenVAF, GNU make, Python 3.11 with numpy, scipy and
pytest (matplotlib for the plots in doc/), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
sign-off command installed on the design machines.
`signoff` supplies the models and corners to every bench, extracts and checks the layout, and
judges the rows; it is not part of this repository. Only a last line of SIGNOFF PASS is signed
off.

```
make function CORNER=tt      # the channel's main bench: the whole scenario at 10 pA, 1 nA and 10 nA
make local_range CORNER=tt   # the same with the pixel at 1/4 and 4 times the replica's 1 nA
make global CORNER=tt        # pixel and replica step together (no row)
make column_loops CORNER=tt  # both level loops with 64 pixels on the lines
make column CORNER=tt        # the column bench: four live pixels, line interface and controller (at 1 nA and 10 nA at tt)
make column-dark CORNER=tt   # the column from power-up at 10 pA with the controller's own count (no row)
make handshake CORNER=tt     # one pixel's handshake through its row and column interfaces (no row)
make logic                   # the column controller's self-checking bench (Icarus)
make logic-reset             # unknown controller outputs after reset
make cosim                   # the controller's .vvp files for the column's d_cosim bench
bash .ci/run                 # installs what the tests use, then runs make test
```

`make test` runs the Python tests, prints `signoff/pending`, draws the layout, compiles the model
and runs `signoff run` on every configuration in `signoff/`. The benches simulate the extracted
core and every run loads the model, so every bench target first draws the layout (`make layout`,
into build/layout) and compiles the model (`make model`, into build/model) when their sources
have changed. `make layout-png` rewrites doc/pixel_layout.png and doc/pixel_slice_layout.png from
the built GDS with KLayout's Python (`$PYTHON_EXE`). Each bench can be run alone at one corner (`make step
CORNER=ss_cold`), and `make op-table` rewrites `doc/operating_point.rst`.

The datasheet's generated parts come from three make targets. `make threshold-sweep` writes the
model's threshold sweep into doc/. `make datasheet-runs` runs the supply bench (awake and asleep)
and the whole-scene step at the five corners into build/datasheet. After `make test`, `make
datasheet RUN_NAME="..." EXTRA_NAME="..."` writes doc/datasheet_table.rst and the datasheet's
plots from build/signoff/channel, build/datasheet and the sweep, naming the runs as given.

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
| ib_lc | in | 500 nA into the pin; each level OTA tail is one copy |
| vref, von, voff | in | differencer reference 0.6 V, thresholds 0.495 V and 0.705 V |

chan_core also brings pr, a1, a2 and diff out as test pins.

## Layout of the repository

| Path | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block: photoreceptor, preamp, differencer, comparator, chan_core, lc_ota, line_driver, level_ctrl, bias_gen, channel; handshake, pixel, pixel_slice, row_if, column_if and column (written by tools/column_netlist.py) |
| rtl/ | the column controller in SystemVerilog, one module a file |
| layout/ | the Magic Tcl script that draws the pixel tile and the slice of four (pixel.tcl) around chan_core (chan_core.tcl), one file a block, and the drawing procedures (draw.tcl) |
| benches/ | ngspice testbenches, the bench fixture, the Python that scores event records, the model bench with its fits, and the controller's logic bench, reset test and co-simulation wrapper |
| signoff/ | the sign-off configurations (the channel and the column at the locked corners, the drawn tile and slice on their own, and two crossed corners), the locked limits and the pending list |
| model/ | the Verilog-A model (channel_model.va) and the subcircuit that wires its blocks as the channel |
| tools/ | generators of the operating-point table, the threshold sweep, the datasheet's table and plots, the layout pictures and the column's netlist |
| tests/ | pytest tests of the measurement code; tests/cases holds their input files |
| doc/ | datasheet, design review, design notes, operating-point table, threshold sweep, plots |

The benches follow the specification's conditions: a 60 fF photodiode with 0.5 pA of dark
current at 70 C halving every 7 C, bias currents from sources with a 100 MOhm shunt, reference
voltages through 10 kOhm, en and rst through 1 kOhm with 5 ns edges, 10 fF on each output, and a
2 us reset pulse 1 us after each event from XSPICE one-shots in the bench.
