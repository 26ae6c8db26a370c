Design review
=============

The plan was reviewed before any circuit was designed, against the specification and its rows.
Each finding below was worked as a concrete failing case; the plan was fixed and no limit was
eased. A second review of the plan added one more case (row 11). In rows 1 to 27 the status
column gives the state on the schematic, from the sign-off run at commit c3a1d98; rows 28 to 33
give the extracted core's, from the run named in the README, and rows 34 to 37 name their own
runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - ngspice's default gmin (1e-12 S) across every junction leaks about 0.9 pA from fg and pd.
       At ff and 70 C a -5% step fires OFF after about 0.9 ms.
     - blocker
     - ``gmin=1e-15`` for every bench, junction areas on every device. The reset switch halves on
       fg sit in a p-well tied to vref, because a substrate junction alone leaks 70 fA at ff_hot.
     - step_small at every corner, met. The step bench prints drift_mv (under 1 mV in 2 ms at
       every corner).
   * - 2
     - A five-transistor OTA that sources the line current runs its pair unbalanced, a standing
       offset of 24 to 35 mV at the hot corners against the 30 mV level limit.
     - blocker
     - bias_gen feeds each vldc line the set current of the two stages it serves, copied from the
       set-point reference, so the OTA supplies only the residual.
     - level_a1 and level_a2 at every corner, met (4.3 mV worst).
   * - 3
     - The pixel's signal current divides between its stage and the shared line, so the chain
       loses about 2 dB, and a model with an ideal vldc misses the same loss.
     - serious
     - G_ota/gm_n of 15 or more (1:8 ratioed OTA), chain centred on the gain row. The model must
       take its preamp parameters with the loop closed.
     - gain at 10 pA, 1 nA and 10 nA, met (29.2 to 32.2 dB). A block bench used while the level
       loops were designed showed a line loss of about 0.2 dB for the pair. The model bench takes
       the preamps' gains from operating points of the whole channel with the loops closed;
       model_gain met, 0.13 to 0.17 dB over the corners (row 32's run).
   * - 4
     - Both preamp devices in strong inversion give about 1.3 a stage, 23 dB for the chain.
     - blocker as written
     - Weak-inversion lvt PMOS input (20/2) against a strong-inversion lvt NMOS load (0.42/7),
       about 2.2 a stage.
     - gain at every corner, met.
   * - 5
     - At 10 pA and the hot corners pr sits too low for A1's input to stay saturated, so A1's
       gain collapses at ff_hot.
     - blocker
     - Long loop amplifier (Mn) and a weak-inversion follower raise pr, lvt loads lower vodc,
       A1's well on vdd. vodc2 equals vodc1 because a lower vodc2 costs A2's gain; A2's well on
       its source keeps its input saturated.
     - Operating-point table: A1 input Vsd 0.231 V and A2 0.251 V at ff_hot and 10 pA, vldc1
       0.31 V below vdd at ss_cold and 10 nA, all met. Gain and step rows at the hot corners, met.
   * - 6
     - The photoreceptor loop has two poles that cross as the light changes, 18 to 47 deg of
       phase margin at 10 nA.
     - blocker
     - A kit MIM Miller capacitor from pd to the amplifier output (200 fF, larger than planned,
       see row 11).
     - photoreceptor_phase_margin at every corner and background, met (81 deg worst).
   * - 7
     - The 5% and 20% tests have little margin: pedestal and leakage push diff toward OFF, and a
       +20% step at cold and 10 pA needs 27 dB.
     - serious
     - Pedestal under 3 mV (split switch with a dummy and a timed release), fg drift under 5 mV
       in 2 ms, gain within the row.
     - step_small at ff_hot and 10 nA, step_latency at the cold corners and 10 pA, met. The step
       bench prints pedestal_mv (-0.9 to -2.8 mV).
   * - 8
     - A minimum NMOS reset switch at vref = 0.9 V barely conducts at ss_cold, so a 2 us pulse
       leaves most of the excursion.
     - serious
     - vref at 0.6 V with a PMOS-input differencer amplifier.
     - step_polarity and function_corners at ss_cold, met.
   * - 9
     - A 20% step crosses a 10% threshold about twice, so a bench that counts extra events
       fails a good circuit.
     - serious
     - Each window is scored on its own (benches/score.py).
     - function_typical and function_corners, met. The scoring has its own tests.
   * - 10
     - In sleep the forced reset lets fg and diff follow a2 down, so ON fires while the biases
       return at wake.
     - serious
     - on and off held low while en is low or rst is high, diff tied to vref in sleep.
     - wake_quiet and the wake interval of the function rows, met.
   * - 11
     - Photocurrent and Mfb shot noise at 10 pA with the planned 35 us time constant is about
       2.1% rms contrast, about 20 mV on diff, so a +5% step sits only two sigma below the
       threshold, and silent transient devices hide it.
     - serious
     - A .noise budget at diff for every corner and background (noise bench), a Miller capacitor
       of 200 fF, and thresholds at vref -+105 mV. The bench also showed that the replica
       photoreceptor's noise reaches the pixel through the level loop, and that the gain spread
       over temperature takes most of the room at the hot corners.
     - noise_margin (project row, five sigma), open: 5.3 sigma at tt and 1 nA, 2.9 at ss_hot and
       1 nA. Listed in signoff/pending; the design notes give the five attempts.

Review of the change for pixels away from the background
--------------------------------------------------------

The first cut failed the function scenario with its pixel at 1/4 and 4 times the replica's
photocurrent. The three findings of that reading of the first cut, and three bench repairs found
with them, are rows 12 to 17. The change that answers them (stacked weak-inversion preamp loads at
0.15 uA a stage with both input wells on vdd, C1/C2 = 14, photoreceptors biased through sleep with
a smaller Miller capacitor) was then given, with the specification and the plan, to a reviewer
who had no part in it. The reviewer worked cases by hand and with single-device and small-block
runs on the kit's models, not with the project's benches; its findings are rows 18 to 26, each
with what was done about it. The Miller capacitor and the level-loop compensation took their
final values (72 fF, 4.6 pF) after this review. Status is from the schematic run named in the
README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 12
     - A pixel at half the replica's light (tt, 1 nA) gives no event for a +20% or a -20% step,
       because a weak-inversion input over a strong-inversion diode load has a gain that grows as
       the square root of its current, and a pixel off the background runs its stages at other
       currents.
     - blocker for an imager
     - Each preamp is an lvt PMOS input (40/1) over two stacked diode-connected lvt NMOS (40/0.5),
       both in weak inversion, so the gain is a ratio of slopes. Gain moved from A1 A2 (4.8 to
       about 3) to C1/C2 (8 to 14).
     - local_range (1/4 and 4 times, 1 nA, every corner), met. The gain from pr to diff moves by
       0.9 to 1.5 dB between k = 1/4 and 4 (design notes).
   * - 13
     - After wake a pixel off the background fires in the wake interval, because only a pixel
       identical to the replica cancels its settling against the replica's, and pd fell to 0.2 V
       in sleep.
     - serious
     - The photoreceptors stay biased through sleep and keep their operating point. The
       power-up tail settles with Cm n UT / iph, so the Miller capacitor went from 200 fF to 72 fF.
     - local_range and wake_quiet, met. Diff drifts at most 46 mV after reset release at
       k = 1/4 (ss_hot). At k = 1/10 the power-up case still fires (row 19).
   * - 14
     - A +-20% step seen by pixel and replica together gives no event: the level loops take it up
       within microseconds.
     - serious (undocumented)
     - Stated in the README with the global bench's figures. A slow-hold mode would report it and
       is beyond the specification.
     - global bench (no row): no event at any corner, 10 pA and 1 nA; level loops cross unity
       gain at 0.79 to 1.08 MHz.
   * - 15
     - The noise bench took the replica's photocurrent from a noiseless source, although the
       replica's noise reaches the pixel through the level loops (5.30 to 4.98 sigma at tt, 1 nA,
       on the first cut).
     - minor (row open)
     - A second weak-inversion device carries the replica's photocurrent with its shot noise.
     - noise_margin, open in signoff/pending with its best figure.
   * - 16
     - The threshold bench's ramp (1% every 5 us) was not slow against the chain, whose lag of
       about 10 us read 13.02% at tt against 10.86% for a ramp ten times slower.
     - minor
     - 1% every 25 us. The remaining lag costs about 0.4% of contrast and is stated in the bench.
     - threshold_sigma, met (0.52%).
   * - 17
     - Stale comments: the gain bench's settling time and the step bench's latency note.
     - minor
     - The gain bench waits 2 ms at 10 pA and prints pr_settled_pct (99.8 at ss_hot); both comments
       say what the runs show.
     - gain, met.
   * - 18
     - Wake from sleep at k = 1/10 (goal, not a row): a2 of the pixel falls in sleep and recharges
       C1 only through its own A2 current (about 8 nA), so it is still 38 mV low at reset release
       at ss_hot by the reviewer's model, 540 mV on diff.
     - serious for the goal
     - None yet. At 1/4 and 4, the row's range, a2 settles within 9 us.
     - A copy of the wake bench with the pixel at k, run outside the rows: at k = 1/10 and ss_hot
       a2 took 38 us and two events followed reset release; 7 to 12 us and none elsewhere.
   * - 19
     - Power-up at k = 1/10 (goal): the photoreceptor's power-up tail at 0.1 nA is not settled at
       reset release, 60 us after the supply ramp.
     - serious for the goal
     - None in the circuit. An integrator allows about five photoreceptor time constants of the
       darkest pixel between power-up and the first reset release (README).
     - local_range at k = 1/10 run once at the five corners: one OFF event in the wake interval at
       four, and no event for the +20% step at ff_cold.
   * - 20
     - The proposal's own failing case (ss_cold, k = 1/4, C1/C2 = 12) was left unexplained; the
       reviewer computed a gain high enough for both 20% steps.
     - serious
     - Explained by a run: diff had drifted 27 mV toward OFF from the photoreceptor's power-up
       tail before the +20% step, which then stopped 1 mV short of von. C1/C2 = 14 and the 72 fF
       capacitor (drift 46 mV at worst, was 100 mV at ss_hot) leave room.
     - local_range at ss_cold and ss_hot, met.
   * - 21
     - The 40/1 input is in moderate inversion at 0.15 uA, so the stage gain still falls as its
       current rises; the shared-line loss grows with the pixel's A2 current.
     - minor
     - Accepted. The input cannot be wider without losing A1's Vsd at ff_hot, 10 pA, k = 1/4.
     - Gain with the pixel at k = 1/4, 1, 4, 10 (1 nA, five corners): 28.6 to 32.2 dB (design
       notes); local_range, met.
   * - 22
     - A2's input keeps only 0.12 V of Vsd at ff_hot and k = 10 (goal).
     - minor
     - Accepted for the goal. At k = 4 the operating-point table gives 0.225 V (10 pA).
     - Operating-point table at k = 4; local_range at k = 10 passes at every corner.
   * - 23
     - With the new stacks the lower bound on pr applies at the cold corners too, so the Vsd gate at
       10 pA must cover every corner.
     - minor
     - The operating-point table's Vsd gates now cover all five corners and k = 1/4, 1 and 4.
     - doc/operating_point.rst, every gate met.
   * - 24
     - The level loops' phase margin falls as the pixel moves off the background, to 44 deg at
       ss_hot and k = 1/10 by the reviewer's OTA model (the loops bench ran at k = 1 only).
     - serious
     - Shown by a run: 44.2 deg at ff_hot and k = 1/4 with 3.2 pF. The replica compensation went
       to 4.6 pF, which gives 49 deg or more for k = 1/4 to 10 at every corner.
     - New project rows local_level1_phase_margin and local_level2_phase_margin (1/4 and 4,
       1 nA), met.
   * - 25
     - The smaller Miller capacitor widens the photoreceptor's noise band, so the room for a 5%
       step at the hot corners shrinks further.
     - minor (row open)
     - Accepted: the wake of an off-background pixel needs the shorter time constant.
     - noise_margin, open (2.32 sigma at ff_hot, 1 nA).
   * - 26
     - The plan gives 5 to 10 fF for the Miller capacitor and a 0.5 ms event budget at 10 pA; the
       first cut had 200 fF, and with a larger capacitor the event at 10 pA and ff_cold would pass
       the budget.
     - minor
     - The capacitor is 72 fF; its size and reasons are in the photoreceptor netlist.
     - step_latency, met (353 us at worst, ss_cold, 10 pA).

A later run at crossed corners, outside the review, added one more case:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 27
     - fs at 1.62 V and 10 pA: the set point follows the slow NMOS while A1's input Vsg follows the
       fast PMOS, so A1's input kept 45 mV of Vsd at 70 C, the gain read 24.4 dB and a 20% step
       gave no event.
     - serious
     - The photoreceptor's follower is 32/1 (was 4/1), which raises pr by about 70 mV.
     - Rows in signoff/crossed.toml (gain and steps at 10 pA, fs at 1.62 V, 0 C and 70 C), met.

The reviewer did not check the mismatch of the stacked loads, the cascoded feed's headroom or the
area of the fourteen MIM units. The first two are in the design notes (30-sample mismatch runs)
and in the operating-point table (feed saturation margins); the area waits for the drawn core.

Drawing the core and re-running every row on its extracted netlist added these cases, and the
review of the drawn core and the model added rows 34 and 35 on two benches:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 28
     - One C1 unit's top plate left off the fg strap in the layout: C1 falls by one fourteenth and
       the gain by 0.6 dB, which no row would see.
     - serious
     - None needed in the design; LVS compares the unit count.
     - Planted fault open_c1_unit (tests/faults/open_c1_unit.patch), now in signoff/pixel.toml on
       the tile and the slice, caught by lvs.
   * - 29
     - A schematic-only C2 of two units no longer moves any figure once the benches simulate the
       extracted core, so the planted gain fault went blind.
     - serious
     - The planted fault now wires one C1 unit of the drawn array to diff, in the layout and the
       schematic alike (C1 thirteen units, C2 two).
     - Planted fault c2_two_units (build: make layout), caught by the gain row (24.4 dB at tt,
       1 nA, in a run made while writing it).
   * - 30
     - diff's track ran beside hold's and sleep's: 6.9 and 7.5 fF of coupling kicked diff at every
       reset release, and with C1's plate parasitic on a2 the release left diff 80 mV high at tt.
       ff, 70 C, 10 pA gave about 120 wrong events; ff, 0 C missed 20% ON steps.
     - blocker
     - diff runs between vdd and vss; xdummy's length re-trimmed on the extracted core (0.5 um).
     - step_latency, step_polarity and step_small on the extracted core at every corner; the step
       bench prints pedestal_mv and drift_mv.
   * - 31
     - Preamps and follower drawn with fingers fall in other model size bins than the one-device
       schematic: the extracted pixel's A1 sat 26 mV from the schematic's, which the replica
       matches.
     - serious
     - The schematic lists one device a finger, as drawn, so the replica matches the pixel.
     - level_a1 and level_a2, met on the extracted core.
   * - 32
     - A model whose differencer gain is a fixed C1/C2 never sees C2 drawn as two units, so the
       specification's planted circuit fault would move no figure of the model.
     - serious
     - The model bench measures the differencer's gain on the extracted core in every run (a2
       forced, 3 mV step), and the model's own chain gain is a project row (model_chain_gain,
       27 to 33 dB).
     - Planted fault c2_two_units_model (the same patch as c2_two_units), caught by
       model_chain_gain at 23.1 to 25.3 dB over the corners. model_chain_gain met, 29.35 to
       31.56 dB. Both from the clean-clone run at commit 970fcac; a run at tt made while writing
       the bench read a differencer gain of 6.1 under the fault, against 12.6.
   * - 33
     - With a2 forced, the differencer settles 8.5 mV above its reset level at tt; in the channel
       A2 takes part of the release kick back and the pedestal is 2.7 mV. A model with the forced
       figure puts every threshold about 0.5% of contrast off at 1 nA.
     - minor
     - The pedestal is read in place, 29 us after release in the gain bench's own runs, and only
       gain, offset and time constant come from the forced run.
     - Threshold sweep: ON 11.30% at 1 nA and tt from the model on a slow ramp. The threshold
       bench's 30 mismatch samples on the transistors average 11.50% on its 2.5 ms ramp, which
       reads about 0.4% high (design notes, bench repairs).
   * - 34
     - The step bench read the reset pedestal 2 us after release, while diff settles with about
       2.4 us of time constant against the comparators' 0.4 pF. pedestal_mv left out the settling
       (0.91 mV against 2.79 mV settled at tt, 8.18 against 11.57 mV at ff_cold), and drift_mv,
       which started at 12 us, took it in.
     - minor
     - The pedestal is read 20 us after the first release, in the quiet 2 ms before the step, and
       the drift starts there. A record without rst, diff or vref, or one that ends before that
       time, fails. The tests hold a settling record to its settled value.
     - Step bench's pedestal_mv on the extracted core: -6.09 mV (ss_hot) to 11.57 mV (ff_cold),
       2.79 mV at tt; drift_mv within 0.11 mV (design notes, Drawn core).
   * - 35
     - The threshold bench took the first ON event after its ramp's start, so an ON event while
       diff settled passed unseen and the sample was measured again after the bench's reset. A
       sample with no event printed no on_pct, and the ramp started 10 us after release, before
       diff had settled.
     - serious for the row's meaning
     - The ramp starts 20 us after release. An ON event before the ramp prints on_pct = 0 (the
       threshold is at or below 0%), and no ON event prints the ramp's last contrast, 41.6%, as a
       lower bound. ON events before the ramp and every OFF event are printed as stray_events.
     - threshold_sigma and threshold_sigma_ff_cold; new project row threshold_stray_events (0 in
       each of 30 samples at tt and ff_cold). At tt: on_pct 11.50% with a sigma of 1.05%, no
       stray event (design notes, Bench repairs); not yet run at ff_cold with this bench.
   * - 36
     - A five-transistor OTA cannot hold a line that 64 pixels hang on (about 9.6 uA, 1/(64 gm)),
       and a line driver compensated at its gate needs some 200 pF at the OTA's 4.5 uA. That
       gate slews at about 20 mV/us, so a gate that sleeps at vdd takes 17 to 30 us to reach its
       operating point and the channel's wake_settle row fails. In a first cut with the gate's
       capacitor returned to vdd, the gate started at vdd after power-up, the lines stayed down
       for 8 us after en, and a pixel at 1/4 of the replica fired ON in the wake interval of the
       function scenario at tt, ss_cold, ss_hot and ff_hot (local_range).
     - serious
     - A PMOS line driver on each line (regular pfet 160/0.5) whose gate the OTA drives. The OTA
       no longer sources line current, so it runs at one 0.5 uA unit with a 1:1 pair, and a
       4.6 pF MIM on each gate is the dominant pole. A transmission gate parts the OTA from the
       gate in sleep and a switch in the driver's source cuts the line, so the gate holds its
       voltage. The gate's capacitor returns to a preset diode at ten times the channel's current
       density, so an uncharged capacitor at power-up leaves the gate near its operating point.
       bias_gen's feed currents are gone.
     - column_level1_phase_margin and column_level2_phase_margin (71.0 deg or more, 64 pixels),
       level1_phase_margin and level2_phase_margin (65.6 deg or more), wake_settle (3.5 us at
       most, no event) and local_range (no failed window) at every corner; schematic level
       control with the extracted core, runs named in the design notes (Level lines for a
       column).
   * - 37
     - The reset pedestal spread far more on the drawn core than on the schematic: diff at the
       threshold ramp's start had a sigma of 9.7 mV at tt and 12.7 mV at ff_cold (30 samples),
       and one ff_cold sample put its ON threshold at 20.7%, above the 18.2% of log contrast that
       a +20% step gives. hold fell 0.12 ns before hold_fast, and at that edge hold, holdb and the
       starve node kicked diff by 35 mV and fg by 18 mV, so the charge that xreset_fg trapped
       followed skews between minimum inverters (hold logic 7.5 mV, fast chain 2.6 mV, switch and
       dummy 2.4 mV). The ON-threshold sigma was 1.05% at tt and 1.75% at ff_cold.
     - serious
     - xreset_fg opens first and alone on hold_fast. The differencer drives hold from the starved
       release node, 83 to 94 ns later, so xreset_diff, the dummy and both comparators move only
       after fg is cut off. Hold and fast-chain devices are 0.84/0.3 and 0.84/0.5 for matching,
       and the dummy is re-trimmed to 0.42/0.18 on the mean pedestal over 30 samples at tt.
       Shielding fg, diff and a2 waits for the tile, which is drawn; a cut with the shields, a
       local decoupling of vbp_diff and the dummy at 0.42/0.16 passed the threshold rows at tt
       and ff_cold, function at tt and the step rows at tt, ff_cold and ff_hot in runs made
       while building it, but slowed the column bench about fivefold and is not merged (pending
       as pixel_shields).
     - threshold_sigma at tt and the project row threshold_sigma_ff_cold (30 samples each, extracted
       core): 0.46% and 0.58% in the runs named in the design notes (Reset sequence), and in the
       sign-off run named in the README at the time. With mismatch in one group at a time, the
       release step now spreads by 0.98 mV from the switch and dummy and under 0.2 mV from the
       rest. With the comparators sized for offset they read 0.70% and 0.89% (clean-clone run at
       commit 9237b9c).

Review of the level-control change
----------------------------------

The line drivers, the smaller OTA, the gate preset and the replica's a1 wiring were reviewed
after they were built, by one reviewer who had no part in them and got the specification, the
plan and the change. It worked headroom, the OTA's output range, offset, wake, power-up, supply
steps, column transients and slew by hand from the netlists and the runs' logs; no circuit was
simulated. It found no blocker or serious fault: the driver keeps about 0.27 V at ss_cold with
40 uA, the gate needs 0.54 V at the low end against an OTA floor near 0.40 V, and the pair's
offset (about 6.4 mV sigma from the kit's coefficients, against 3.0 mV for the 20/4 pair) is the
same for every pixel of a column. The faults below are open.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 38
     - The plan's column paragraph says only the pixels hold the line at signal frequencies, so a
       change of the whole column gives no event and the column reports contrast against its own
       mean. The built loop holds vldc to the replica well above event frequencies (loop gain
       about 25 at 10 kHz): moving the stand-in from 1/2 to 2 times the replica moves the live
       pixel's a1 by 1.5 mV (column_loops, tt, 1 nA), where the plan's model gives 56 to 85 mV.
       A change that the column sees and the replica does not fires every pixel.
     - minor now, serious if the column's model follows the plan
     - The column reports contrast against the replica's light. The column's model and
       datasheet are to be built with the loop closed, not as a gain against the fraction f.
     - Open; the column in the model is not built yet (pending, column_model).
   * - 39
     - column_loops' stand-in drives the gates of 63 pixels from one follower (about 3 uS), so at
       300 kHz its pr follows about 20% of the line where 63 followers would follow about 2%,
       and the deck's comment names a2 wiring that it does not add. Estimated effect on the
       phase margin: a few degrees against 93 deg or more.
     - minor
     - A follower and sink 63 times as wide for the stand-in, and the a2 wiring, or a corrected
       comment.
     - Open (pending, review_stand_in).
   * - 40
     - The gate capacitor is one 48 x 48 um MIM, beyond the kit generator's 30 um limit, so the
       level control cannot be drawn as netlisted.
     - minor (the level control is schematic)
     - A 2 x 2 array of 24 x 24 um units, 4.61 pF in the same model.
     - Open (pending, review_gate_capacitor).
   * - 41
     - Risk, not shown: in sleep the OTA has no tail and its output floats, and the held gate
       leaks through the transmission gate. Bounded at 0.02 to 2 pA (0.004 to 0.4 mV/ms); a
       sleep of seconds could move the gate by hundreds of mV, and an OTA output at the low
       rail would pull the gate toward full driver turn-on.
     - to be checked
     - In sleep, tie the OTA output to vpreset through a small switch, so both devices of the
       transmission gate are off with about 0.1 V across them. Check with an operating point in
       sleep at ff_hot with mismatch seeds.
     - Open (pending, review_gate_leakage). The wake bench sleeps 400 us; after 20 ms at ff_hot the stretch wake row fails.

Review of the column plan
-------------------------

The column's part of the plan was reviewed before any of it was built (findings 16 to 20 and,
from the review of the drawn core, 24). Rows 42 to 46 give each finding's failing case, its fix
and the run that covers it now. The column bench and the logic bench are described in the design
notes (Column controller, Handshake and line interface, Column bench).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 42
     - The next row was granted on the edge that lowered cack. cack drives 64 gates and about
       1 pF and falls over several ns, while the next ack rises in a few, so ack·cack resets the
       waiting pixel, which withdraws its request unreported.
     - serious
     - ack and cack fall on one edge, the controller holds every ack low for the next clock and
       grants on the clock after, so an ack rises two clocks after cack fell. column_if's cack
       driver (8/0.15 and 4/0.15 output stage) brings cack below 0.4 V within 1.7 ns at
       ss_cold, and a waiting pixel resets only above 0.85 V.
     - logic_bench counts an ack that rises while cack is high, or within a clock of its fall, as
       a failure: 0 in 1731 events; a scratch copy that grants on the edge that lowers cack gave
       1063 failures. The handshake bench gives cack_fall_ns and cack_trip_v at every corner. The
       column bench's four-pixel window reports all four pixels with no lost request at every
       corner (column_function_typical and column_function_corners, met in the clean-clone run at commit
       64c9bfa).
   * - 43
     - crst followed en through a synchroniser, but the clock stops in sleep, so crst was never
       set and chan_core's hold lifted at en's edge; every pixel fired at wake.
     - serious
     - crst is set through the flop's asynchronous set by en low and released on the clock 200
       edges after the synchronised en rises. Each pixel also holds its refractory node low from
       a local inverter of en, and the bench stops the clock while en is low.
     - The logic bench's sleep case (40 sleeps, 28 in mid-handshake, crst high within 1 ns of en
       falling); the handshake bench (rst held high by en low and by crst at every corner); the
       column scenario's 60 us sleep with the clock stopped and its quiet window after the wake
       (column_function_typical and column_function_corners, met in the clean-clone run at commit
       64c9bfa).
   * - 44
     - A 10 MHz clock as an analog source gives about 220,000 time points a millisecond, and the
       column's six runs would add 50 to 180 CPU-minutes to CI.
     - serious
     - The clock runs inside Icarus and drives only the controller. Its edges force no analog
       time point; the controller's outputs reach the circuit through dac_bridge with 2 ns edges
       and 300 ns of d_cosim delay, so that no analog step is longer than the delay and the
       co-simulation never takes back a time point. The counts of a 50 us slice and the run
       times are in the design notes (Column bench).
     - The column bench's run time, recorded in the design notes and the README's CI time.
   * - 45
     - The power table left out the controller's clock: at about 46 fJ a flop a cycle, 128
       synchroniser flops on a free 10 MHz clock draw 33 uA, against 83 uA for 64 pixels.
     - serious
     - A wired-OR any_n line. Only any_n's and en's synchronisers, crst and a power-up flag (six
       flops and the two gate latches) are on the free clock; the crst count and the rest sit
       behind clock gates. Estimated 2.8 uA at 46 fJ a flop a cycle.
     - Open: the controller's idle and busy current from the flow's power report, with the flow
       rows (pending).
   * - 46
     - From power-up at 10 pA, with reset released 20 us after en, a pixel at 3 or 4 times the
       replica fires ON events in the wake interval and one at 1/3 or 1/4 fires OFF events: their
       photoreceptors and the replica's settle with different time constants.
     - serious for an imager
     - A power-up count, POWERUP_CYCLES, used for the first release after rst_n. Its default,
       50000 clocks (5 ms), covers five time constants of a pixel at 1/4 of 10 pA.
     - column_dark at tt and 10 pA (pixels at 1/4, 1, 1 and 4): with the 5 ms count, no event
       before the first step and no failed window; with the bench's 100 us count, row 63 fired
       ON and row 0 OFF from 163 us on (design notes, Column bench). A run at tt only, not a row.
   * - 47
     - Bias lines slept at the rails and came back after crst's release, so the column fired at
       wake.
     - serious
     - Lines held through sleep; pixels cut their own branches.
     - column_wake rows met at every corner (clean-clone run at fe19dd3).
   * - 48
     - en couples about 6.9 fF a tile onto vbp_pr, so each en edge kicks the line by about 0.3 V
       and pd by 0.13 to 0.22 V. A review deck drifted a2 by 20 to 24 mV after wake at 10 pA.
     - serious
     - Shield en from vbp_pr and vbp_cmp in the tile.
     - Open (pending). The column bench at 1 nA and 10 nA gave no event; no run at 10 pA.
   * - 49
     - Asleep each follower sink carries 153 to 168 nA, not 100 nA, because bias_gen's diode is
       not of the sink's geometry: 21 to 22 uA for the column against 13 uA.
     - minor
     - Draw bias_gen's follower diode as the sink (w=2 l=8).
     - Open (pending).
   * - 50
     - At wake the comparator's second stage dips for about 0.6 us; only hold masks it, so a
       channel woken with rst already low would pulse on and off.
     - minor
     - Hold rst high at least 1 us after en rises, as crst and the benches do.
     - Stated in the README's integration notes. Review deck only.
