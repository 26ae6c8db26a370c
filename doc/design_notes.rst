Design notes
============

These notes keep each design failure met while building the channel, with its cause and the fix. Figures are from schematic simulations in ngspice through ``signoff sim``.
Those in the level-loop, differencer and comparator notes come from block benches used while
those blocks were designed; the benches are not kept in the project, and the project's own rows
cover the same behaviour in the whole channel. The first two photoreceptor-level figures come
from an early bench with an ideal loop on vldc in place of the level control, also not kept.

Photoreceptor level
-------------------

* The first photoreceptor had a 0.42/8 loop amplifier (Mn). It held pd near 0.67 V, which put
  vldc1 at 1.40 V at ss_cold and 10 nA, only 20 mV inside the bound of vdd - 0.2 V. We widened
  Mn to 0.8/4, which lowered the chain by about 0.05 V and left roughly 0.08 V to the upper
  bound and 0.1 V above the lower one (A1 input Vsd of 0.15 V at ff_hot and 10 pA).
* Mn was later made 1.6/8 and Mfb 2/2, four times the area each, against flicker noise. This
  lowered pr by about 40 mV. The operating-point table (doc/operating_point.rst) is the record
  of the window after that change.

Preamplifier gain
-----------------

* The plan asked for vodc2 about 0.1 V below vodc1. We first gave A2 a wider load (0.84/6),
  which lowered vodc2 but also cut A2's gain to 1.5. The gain of a diode-loaded stage with a
  weak-inversion input follows the overdrive of its load, so a lower vodc2 always costs gain.
  A1 and A2 now use the same load, and vodc2 equals vodc1. A2's input keeps a Vsd of 0.25 V or
  more because its well sits on its source.
* With 0.42/8 loads the chain gain spanned 30.3 to 33.3 dB over the corners, and the gain row
  failed at ss_hot and 10 pA (33.29 dB). The loads are now 0.42/7, which centres the gain near
  30.5 dB at tt.

Level loops
-----------

* A dominant pole on the vldc line would need some 40 pF, because the line is held by the
  sources of two preamp inputs (about 70 kOhm). 10 pF there still gave 9 deg of phase margin.
  The compensation moved to the replica outputs (a1_rep, a2_rep, 3.2 pF each), which are the
  high-impedance nodes of the loops. The plan's "dominant pole on vldc" is superseded.
* A balanced five-transistor OTA reached G_ota/gm_n of about 11 within the current budget. The
  OTA pair and mirror are now ratioed 1:8, so that the output side carries 8/9 of the tail,
  which gives G_ota/gm_n of 15 to 16.
* The replica standing offset is -4.7 to +4.0 mV over corners, close to the 5 mV goal. The
  OTA's output conductance gives about 7 mV per volt of line voltage.
* Pixel against replica mismatch moves the pixel's a1 and a2 away from their set points by a
  sigma of 17 mV and 35 mV (30 samples, tt). The level rows are specified without mismatch, and
  the differencer's reset removes a DC offset of a2, but the spread takes headroom.

Loop-gain measurement
---------------------

* The first loop bench used Ti = -iy/ix for the current injection. With both currents taken as
  flowing from the injection node into each side, the right form is Ti = +iy/ix. The error did
  not show where the loop is broken at a gate, but gave a wrong phase margin at the
  low-impedance vldc line.

Differencer
-----------

* A plain five-transistor amplifier reached 44 dB of open-loop gain. The NMOS mirror is now a
  self-cascode (1/8 under 2/2), which gives 47 dB.
* A minimum n+ junction on the substrate leaks about 70 fA at ff and 70 C, more than the 50 fA
  that fg may leak. The first cut drifted 25.7 mV in 2 ms. The half of the reset switch on fg
  and its dummy now sit in a p-well tied to vref (deep n-well), so their junctions on fg see no
  reverse bias. The switch is split at reset_mid, which is clamped to vref while open, so that
  diff swinging below vref cannot forward-bias that p-well. The drawn core will need the deep
  n-well, and LVS must see the body on vref.
* With ngspice's default tolerances the pedestal came out wrong by about 2.6 mV. The
  configuration sets ``reltol=1e-4 chgtol=1e-18`` besides ``gmin=1e-15``.
* The pedestal is now under 1 mV in the differencer's own bench. The step bench gave -0.9 to
  -2.8 mV in the channel on the schematic, but it read diff 2 us after reset release, before
  diff had settled (see Bench repairs), so those figures leave out the settling. The
  extracted core's settled pedestal is given under Drawn core. The differencer amplifier's random
  offset (sigma 2.6 mV, 30 samples at tt) adds to diff - vref, so a pedestal taken under mismatch
  will read higher.

Comparator
----------

* The first comparator sizing gave a random offset sigma of 7.3 mV. The pair is now two 5/5
  fingers a side (interdigitated) over a 1/12 mirror, for 2.4 mV.
* A 2/12 mirror recovered so slowly after an excursion that it kicked charge into diff during
  reset. The 1/12 mirror is the compromise between offset and recovery.
* A minimum-length PMOS in the output NOR leaked 29 nA at ff_hot, so its PMOS are 0.5 um long.
  The hold logic in chan_core was lengthened the same way.
* For the pixel tile the comparator was sized again for the offset the threshold rows need.
  Most of the ON threshold's spread is the differencer amplifier's offset, which diff carries
  through reset, so the comparators had far more area than the 3% rows ask for. The pair is now
  two 2.5/2.5 fingers a side over a 0.5/6 mirror and gain device, with W/L kept, so Vsg moves by
  about 20 mV at tt and the bias currents are unchanged. The block went from 26.9 x 27.2 um to
  16.1 x 20.2 um. On a side-by-side schematic bench (30 samples) the offset sigma rose from
  2.3 to 5.3 mV at tt. With ``signoff sim signoff/channel.toml threshold --corner C --samples
  30`` on the extracted core, the on_pct sigma went from 0.45% to 0.70% at tt and from 0.57% to
  0.89% at ff_cold, the mean from 10.89% to 10.47% at tt, and no sample gave a stray event.
* The ON comparator's pair loses about 14 mV of Vsd at fs, 1.62 V and 70 C (55.6 mV left, from
  69.5 mV), where it already sat inside triode, and its offset there rises to 8.2 mV. No row
  sits at that point other than the crossed corners' step rows.
* A tail drawn as one w=2, l=4 device passed only 111 nA, because the kit's bin for w from 1 to
  3 um does not scale as two w=1 units do. The tail stays two units (m=2, drawn nf=2).

Noise on diff
-------------

ngspice devices are silent in transient, so the step and function benches cannot show false
events from noise. The noise bench estimates the rms noise on diff with ``.noise`` (80 Hz to
100 MHz, reset open, photocurrent shot noise from a weak-inversion transistor) and sets it
against the room between a 5% step and the threshold. The project's own row noise_margin asks
for five sigma. Attempts so far, at tt unless noted:

1. Miller capacitor from 8 fF to 50 fF. The photoreceptor time constant at 10 pA went from
   32 us to 170 us, and the estimate of photocurrent and Mfb shot noise alone from 2.1% to 1.0%
   of contrast. The noise bench then showed 15 to 18 mV rms on diff (1.4 to 1.6%) and a margin
   of 1.9 to 2.7 sigma. It also showed that the replica photoreceptor's noise reaches the pixel
   through the level loop with the same weight as the pixel's own, and that flicker noise of
   Mfb, Mn and the follower sink mattered below 1 kHz.
2. Mfb 2/2, Mn 1.6/8 and the follower sink 2/8 (four times the area each), the Miller capacitor
   at 100 fF, and the preamp loads at 0.42/7 (gain 30.5 dB). Margin 3.2 to 4.2 sigma.
3. A 450 fF Miller capacitor on the replica alone, to narrow the replica's noise band. The wake
   time went from 2.4 us to 82 us with three events, so this was dropped.
4. Miller capacitor at 200 fF on both photoreceptors. Margin 5.3 sigma at 10 pA, 3.9 at 1 nA and
   4.2 at 10 nA. The 20% latency at 10 pA grew to about 450 us.

5. The same run at every corner showed that the hot corners, not the noise, set the worst
   margin: at ss_hot and 10 nA diff moves 1.48 V per unit of ln(iph) against 0.76 V at ff_cold
   and 10 pA, so a 5% step there reaches 72 mV of the 90 mV threshold. The thresholds moved to
   vref -+105 mV, near the middle of the 5% and 20% steps over that spread. The margin is now
   5 sigma or more at tt, ss_cold and ff_cold, and 2.9 sigma at worst (ss_hot, 1 nA). The 20%
   latency at ff_cold and 10 pA grew from 504 us to 643 us.

The row stayed open with its best figure. Two causes remained. The gain from pr to diff and the
photoreceptor slope both rise with temperature, so the chain's gain in volts per unit of
contrast nearly doubles from ff_cold to ss_hot, and a fixed threshold leaves little room at the
hot corners. At 1 nA about half of the noise power lies between the photoreceptor's bandwidth
(about 20 kHz) and the differencer's (about 1 MHz), so a pole before the comparators near
50 kHz would help. The replica's own noise can only be cut by a slower replica, which the
20 us wake does not allow with a continuous level loop.

With the line drivers, whose OTAs run at 0.5 uA and cross over at 0.29 to 0.38 MHz, and the new
reset sequence, the row reads 2.53 at ff_hot and 4.37 at tt, 1 nA (``bash .ci/run`` on a clean
clone at commit e431bfa), against 2.61 and 4.32 before. It stays open.

6. After the change for pixels away from the background (below) the noise bench gives the
   replica's photocurrent its shot noise as well, through a second weak-inversion device on pd_rep.
   On the first cut this alone took the margin at tt and 1 nA from 5.30 to 4.98 sigma and at
   ss_hot and 1 nA from 2.89 to 2.75. With the new preamps, C1/C2 = 14 and the 72 fF Miller
   capacitor the margin is 4.20 sigma at tt and 1 nA, 5.8 to 9.0 sigma at the cold corners, and
   2.32 sigma at worst (ff_hot, 1 nA, where diff moves about 1.3 V per unit of ln(iph) against
   0.76 V at ff_cold). The smaller Miller capacitor widens the photoreceptor's noise band, and the
   stacked loads' slope still rises with temperature, so the hot corners keep the least room.
7. With the core drawn, the noise bench's blocks carry the extracted core's node capacitances
   (benches/blocks.inc) and the replica the pixel's photoreceptor wiring. The margin is 4.32
   sigma at tt and 1 nA and 2.61 at worst (ff_hot, 1 nA), in the sign-off run named in the README.
   This is not a new attempt at the row; the row stays open.
8. The comparators sized for offset (Comparator, above) cost margin. Their smaller input pairs
   load diff less, so the differencer's noise band widens: ``signoff sim signoff/channel.toml
   noise --corner ff_hot --at iph=1e-9 --schematic`` gives 18.1 mV rms on diff against 16.1 mV
   with the first comparators, with the same gain, and a margin of 2.24 against 2.53 sigma. In
   the sign-off run the row reads 3.93 sigma at tt and 1 nA. A deliberate pole on diff, which
   the causes above already point to, would recover this and more, at the cost of a capacitor
   of some tenths of a picofarad in the tile.
9. A MIM from diff to vss in the empty right end of the tile's lowest row, drawn and passed
   through DRC and LVS, not kept. On the noise bench (ff_hot, 1 nA, ``--schematic``) an extra
   150, 300, 500 and 800 fF on diff gave margins of 2.70, 3.07, 3.50 and 4.04 sigma, and a drawn
   24 x 15 um MIM (about 0.75 pF) gave 3.77 at ff_hot, 4.46 at ss_hot and 6.67 at tt. It broke the
   reset: the amplifier, in unity feedback through the reset switch, slews diff back at about
   0.2 V/us and settles with about 0.4 us into the larger load, so the bench's 2 us reset pulse
   released fg before diff had settled, and C1/C2 multiplied the error. At tt and 1 nA the
   -20% step then gave its OFF event and an ON event 32 us later (``signoff sim
   signoff/channel.toml step --corner tt``). A 15 x 10 um MIM (about 0.3 pF) gave 3.00 sigma at
   ff_hot and 3.56 at ss_hot, and passed the step rows at tt and 1 nA, but diff still ended 14 mV
   below vref after the OFF event's reset where the core without it ends 29 mV above (the rest of
   the step arriving after the reset), so every bench's post-event state would move. The pole
   needs a reset that lasts several of the amplifier's time constants into the load, which the
   column's handshake gives (T_refr about 5 us) and the channel's 2 us pulse does not.

Planted faults
--------------

Two of the plan's three faults are planted by patches in tests/faults/: C2 drawn as two units
(caught by the gain row) and the A1 level OTA with swapped inputs (caught by level_a1). The
third, an open C1 unit, needs the drawn core.

Pixels away from the background
-------------------------------

The first cut met every row for a pixel that sees the replica's light. With the pixel at k times
the replica's photocurrent in the function scenario (project row local_range, 1 nA, k = 1/4 and 4)
it failed at most corners: at k = 1/4 one to three OFF events in the wake interval at every
corner and no event for a 20% step at ff_cold and ff_hot, at k = 4 an ON event in the wake interval
at ss_hot and no event for the -20% step at ff_hot. The attempts, each run through
``signoff sim signoff/channel.toml local_range`` on a copy of the project, in order:

1. pd clamped to vref while asleep (pixel only). In sleep Mn then pulls the amplifier output to
   vss, and after wake pd, 20 to 40 mV above its operating level, can only fall through the
   photocurrent, so the amplifier stays low for hundreds of microseconds. tt: 3 failed windows
   (was 1). Dropped.
2. The photoreceptors (pixel and replica) stay biased through sleep, so pd and the amplifier keep
   their operating point. A wake from sleep then leaves the photoreceptor alone, but the function
   scenario starts from power-up: the amplifier output overshoots its final level by about 75 mV
   as the supply comes up and the last part settles with tau = Cm n UT / iph, 27 us at 0.25 nA with
   the 200 fF Miller capacitor. 6 mV of it was left at reset release (60 us), enough for one OFF
   event at tt, ff_hot and ss_cold at k = 1/4.
3. As 2, with the Miller capacitor at 100 fF (tau 14 us at 0.25 nA). Every window passed except
   both 20% windows at ff_hot and k = 4: a2 sat 180 mV above its set point, A2's input kept 73 mV
   of Vsd and the chain's gain collapsed. A2's stage ran at several times its set current there,
   and its strong-inversion load gave it a gain that grows as the square root of that current.
4. As 3, with preamps whose gain does not follow their current: an lvt PMOS input 40/1 over two
   stacked diode-connected lvt NMOS 40/0.5, both in weak inversion, at 0.15 uA a stage, with the
   input wells of A1 and A2 on vdd, and C1/C2 = 12. The stage gain is the ratio of the stack's
   slope to the input's and stays within 0.1 dB from 10 pA to 10 nA. The chain then gave
   27.4 dB (ff_cold) to 30.4 dB (ss_hot), and ss_cold at k = 1/4 gave no event for either 20% step.
5. As 4 with C1/C2 = 14. Every row met at the five corners, local_range included, but diff
   drifted up to 100 mV toward OFF in the wake interval at ss_hot and k = 1/4 (the photoreceptor's
   power-up tail), 5 mV short of an event.
6. As 5 with the Miller capacitor at 72 fF (tau 10 us at 0.25 nA). The drift at ss_hot and
   k = 1/4 fell to 42 mV (46 mV after the follower was widened for the crossed corners, below).
   The reviewer of the change then showed, and a run confirmed, that the
   level loops lose phase margin as the pixel moves off the background (44.2 deg at ff_hot and
   k = 1/4 with 3.2 pF on each replica output). The compensation is now 4.6 pF, for 49 deg or more
   from k = 1/4 to 10 at every corner; the project rows local_level1_phase_margin and
   local_level2_phase_margin hold it at 1/4 and 4.

Single-device figures behind the stacked load, at 0.15 uA and 0 C to 70 C: the two stacked 40/0.5
devices take 70 to 87 mV per e-fold of current and sit at 0.52 V (ff_hot) to 0.80 V (ss_cold); the
40/1 input with its well on vdd takes 44 to 47 mV per e-fold. The input's slope hardly follows
temperature while the stack's follows UT, so the stage gain still rises from about 1.6 (cold) to
1.85 (hot). The set-point stacks in bias_gen are the same devices at twice the width at the
bench's 300 nA, and each vldc line is fed 0.3 uA by a stacked copy of them.

The pixel's chain gain with k (a copy of the gain bench with the pixel at k times the replica, 1 nA):

.. list-table::
   :header-rows: 1

   * - Corner
     - k = 1/4
     - k = 1
     - k = 4
     - k = 10
   * - tt
     - 30.8 dB
     - 30.2 dB
     - 29.7 dB
     - 29.4 dB
   * - ss_cold
     - 29.7 dB
     - 29.1 dB
     - 28.7 dB
     - 28.7 dB
   * - ss_hot
     - 32.1 dB
     - 31.7 dB
     - 30.8 dB
     - 30.0 dB
   * - ff_cold
     - 29.5 dB
     - 28.8 dB
     - 28.6 dB
     - 28.7 dB
   * - ff_hot
     - 32.2 dB
     - 31.6 dB
     - 30.7 dB
     - 29.0 dB

The 40/1 input is in moderate inversion at 0.15 uA, so the gain still falls a little as the
pixel's stages carry more current.

The goal of 1/10 to 10 was run once at the five corners. In the function scenario k = 10 passes
everywhere, and k = 1/10 fails at every corner: one OFF event in the wake interval at four of them,
and at ff_cold no event for the +20% step after diff had drifted toward OFF. That is the power-up
case of attempt 2 at 0.1 nA (tau 25 us at 27 C): the pixel's amplifier has not settled at reset
release, 50 us after the supply came up. In the wake bench (400 us of sleep, then en) with the
pixel at k times the replica, a1 and a2 settle within 30 mV in 4.3 to 9.0 us at k = 1/4 and 2.4 to
3.1 us at k = 4 and 10, with no event; at k = 1/10 they take 7 to 12 us and stay quiet except at
ss_hot, where a2, which falls in sleep and is recharged only by its own stage current into C1,
takes 38 us and two events follow reset release. An integrator must
allow about five photoreceptor time constants of the darkest pixel (Cm n UT / iph) between
power-up and the first reset release.

Mismatch on the function
------------------------

The project row function_mismatch runs the function scenario at 1 nA and tt for 10 fixed-seed
mismatch samples; every sample passed. From the op bench with 30 samples at tt and 1 nA, the
pixel's a1 sits 2.1 mV (mean) from vodc1 with a sigma of 8.4 mV, and a2 -2.5 mV from vodc2 with
a sigma of 14.8 mV (the first cut had 17 and 35 mV). The same 30 samples at the window's corners,
at the gates of the operating-point table (doc/operating_point.rst), with the lowest sample:

* A1 input Vsd, ff_hot, 10 pA, k = 1/4: 0.209 V mean, 0.199 V lowest (0.15 V gate at nominal).
* A2 input Vsd, ff_hot, 10 nA, k = 4: 0.203 V mean, 0.165 V lowest.
* vdd - vldc2, ss_cold: 0.312 V lowest; vdd - vldc1, ss_cold, 10 nA: 0.345 V lowest (0.2 V gate).

The offsets off the background follow the chain's DC gain: at k = 1/4 and 4 the pixel's a2 sits
about -110 and +100 mV from vodc2 at tt, which the differencer's reset removes.

Level lines for a column
------------------------

With 64 pixels on a vldc line the line carries about 9.6 uA at the background and its impedance
falls to about 1/(64 gm) of a preamp input, so a five-transistor OTA on the line has almost no
gain into it. Each line now has a PMOS driver (ip/line_driver.spice) whose gate the OTA drives,
and bias_gen's fixed feed currents are gone. The same level control serves the channel (pixel and
replica, 0.3 uA a line) and a column (64 pixels and the replica, up to about 20 uA a line).

* An lvt driver of 80/0.5 conducts 0.15 uA at a Vsg of zero at ff_hot (single-device sweep), so
  it could not hold the channel's 0.3 uA line. The driver is a regular pfet_01v8 of 160/0.5
  (twenty fingers): 0.61 V of Vsg at 0.3 uA (ff_hot) to 1.06 V at 40 uA (ss_cold), which keeps
  the gate inside the OTA's output range, and saturated with 0.2 V across it at 40 uA (its current
  moves 4% between 0.2 and 0.4 V of Vsd).
* The driver's gate is the high-impedance node of the loop. With the OTA at its old 4.5 uA (about
  100 uS) a dominant pole there would need some 270 pF for a 100 kHz crossover, and a pole on the
  replica outputs cannot dominate a gate of several megohms. The OTA no longer sources the line
  current, so nothing asks for a large tail: it runs at one 0.5 uA unit with a 1:1 pair (about
  7 uS), and the two 4.6 pF MIM capacitors moved from a1_rep and a2_rep to the driver gates (first
  returned to vdd, now to vpreset as below). The crossover is then set by the OTA's
  transconductance against 4.6 pF. The loop's gain from gate to replica output is about the same
  at one pixel and at 64, because the driver's gm and the line's conductance both follow the line
  current.
* In sleep a transmission gate parts the OTA's output from the gate, which holds its voltage on
  the 4.6 pF, and a switch in the driver's source (10/0.15) cuts the line. At wake the line comes
  back at its own current, with no slewing of the gate.
* With the capacitor returned to vdd, an uncharged capacitor at power-up left the gate at vdd.
  The OTA then slewed it down for about 8 us after en while the preamps pulled the lines down,
  and in the function scenario a pixel at 1/4 of the replica fired ON 19 us after reset release
  (local_range at tt, ss_cold, ss_hot and ff_hot; full ``signoff run`` on the working tree). The
  capacitor now returns to vpreset, a PMOS diode of the driver's type at 1 uA and ten times the
  channel's current density, fed from a copy of ib_pr so that it stays on through sleep. At
  power-up the gate comes up with vpreset, within about 0.1 V of its operating point, and the
  same four runs gave no failed window. The diode's 1/gm (about 40 kOhm) puts a zero in the
  gate's impedance near 1 MHz, above the crossover, which added 10 to 15 deg of phase margin; the smaller OTA input below added about 20 deg more.
  With an ideal preset in the same deck at tt, diff still settled 70 mV below vref over the first
  80 us after release at k = 1/4, as on the landed design (the pixel's photoreceptor settles on
  its own time constant after power-up), so that case keeps about 35 mV to the ON threshold.
* With both changes and the new reset sequence together, function_typical failed its wake
  interval at tt and 10 pA (full ``signoff run`` at commit 0b21729): the pixel's ON event came
  322 us after reset release, just before the first step. At enable the driver, whose gate is
  already near its operating point, charges the unloaded line to about 1.65 V before the
  photoreceptors' followers are biased, and a1 follows it up. The pixel's a1 (about 40 fF of
  extracted wiring) and the replica's (5 fF, but the OTA's 20/4 input) rose at different rates,
  so their kicks into pd and pr differed, and the pixel's pr sat 3.2 mV below the replica's at
  reset release, converging over about 300 us at 10 pA. The replica's a1 now carries the pixel's
  extracted a1 wiring (to vss, vdd, a2, vldc1 and vldc2), and the OTA's input pair shrank to
  2/1 so that its gate adds little. In a run of the same deck at tt, diff then stayed 5.7 mV
  above von until the first step, and ``signoff sim signoff/channel.toml function --corner tt``
  met function_typical at all three backgrounds. The 10 pA case keeps only a few millivolts,
  as the reset-sequence notes also find for its later windows.
* ngspice does not carry an instance's ``m`` into the kit's device subcircuits: a preamp
  instance with m = 16 drew one preamp's current. The column's stand-in
  (benches/stand_in.inc) therefore repeats the preamp's fingers with the count on each device.

The column_loops bench puts the live pixel at the far end of straps of 68 Ohm and 0.5 pF (metal3,
3 um wide, 64 tiles of 67.5 um, in four segments) with a stand-in for the other 63 pixels: one
photoreceptor and preamp groups of 63 pixels in all, lit at kcol times the replica. Figures from
``signoff sim signoff/channel.toml loops`` and ``column_loops`` at the five corners, on the
blocks' schematics with the drawn core's node capacitances (rows level1/level2_phase_margin and
column_level1/column_level2_phase_margin, all backgrounds), at commit e431bfa:

.. list-table::
   :header-rows: 1

   * - Figure
     - One pixel (loops)
     - 64 pixels (column_loops, kcol = 1)
   * - Crossover, A1 loop
     - 286 to 368 kHz
     - 229 to 323 kHz
   * - Crossover, A2 loop
     - 293 to 377 kHz
     - 209 to 291 kHz
   * - Phase margin, A1 loop
     - 89.7 deg (ff_hot) to 94.2 deg
     - 94.8 deg (ff_hot) to 99.5 deg
   * - Phase margin, A2 loop
     - 93.5 deg (ff_hot) to 97.4 deg
     - 93.2 deg (ff_hot) to 97.7 deg
   * - Compensation
     - 4.6 pF from each driver gate to vpreset
     - the same
   * - Slew of the gate
     - 0.5 uA into 4.6 pF and the driver's gate, about 0.1 V/us
     - the same
   * - Driver Vsg
     - 0.61 (ff_hot) to 0.80 V (ss_cold), from the single-device sweep at 0.3 uA
     - 0.79 (ff_hot) to 0.97 V (ss_cold), printed by column_loops

With the stand-in at 1/2 and 2 times the replica (column_loops at 1 nA, ``--at kcol=0.5,2``, five
corners, commit e431bfa), the stand-in's current on each strap and the live pixel's level error (k = 1, far end):

.. list-table::
   :header-rows: 1

   * - kcol
     - vldc1 strap
     - vldc2 strap
     - a1 from vodc1
     - a2 from vodc2
     - replica error
   * - 1/2
     - 11.7 to 14.0 uA
     - 3.8 to 4.3 uA
     - -5.1 to -7.2 mV
     - -0.8 to -3.9 mV
     - -2.6 to -6.1 mV
   * - 2
     - 5.1 to 5.4 uA
     - 15.1 to 20.3 uA
     - -3.4 to -5.8 mV
     - -5.2 to -7.0 mV
     - -2.9 to -6.4 mV

The strap's drop to the far pixel is 0.59 mV at most. A dark column loads vldc1 and a bright one
vldc2, because a pixel's a1 moves against its light and sets A2's input.

With the line drivers, the gate preset and the smaller OTA input, the clean-clone ``bash .ci/run``
at commit e431bfa gives a wake of 2.31 (ff_cold) to 3.13 us (ss_hot) with no event, against
4.31 us before, and a supply current of 5.92 uA at tt against 12.7 uA, most of the difference
being the two OTAs' tails (4.5 uA each before) less the preset's 1.5 uA. The level rows read
2.97 mV at most and the gain row 29.76 to 31.89 dB in the same run.

Whole-scene changes
-------------------

The global bench (``make global``) steps pixel and replica together by +20% and back, 2 ms each,
at 10 pA and 1 nA. At all five corners no event came in either window, and diff moved at most
2.20 mV from vref (``make datasheet-runs`` at commit e431bfa with the line drivers and the new
reset sequence, extracted core; 2.7 mV before both). The level loops cross unity gain at 0.29 to
0.38 MHz (loops bench, k = 1), so they take up a change of the whole scene within microseconds,
and the channel reports only light that changes against the replica's.

Bench repairs
-------------

* The threshold bench's ramp was 1% every 5 us, which the chain lags by about 10 us. It is now 1%
  every 25 us. At tt it read 11.60% with the 100 fF Miller capacitor (ramps of 5 and 10 ms gave
  11.39% and 11.27%, about 11.2% for a very slow ramp); on the first cut the old ramp read 13.02%.
* The gain bench waited 1 ms at 10 pA, after which pr had reached only 69% of its step at ss_hot
  with the 200 fF Miller capacitor. It now waits 2 ms (scaled as 1/iph) and prints
  pr_settled_pct, 99.1 at ss_hot and 10 pA with the 100 fF capacitor and 99.8 with the final
  72 fF capacitor.
* The step bench read the reset pedestal 2 us after release, but diff settles with about 2.4 us
  of time constant against the comparators' 0.4 pF, and in one sample of the review it rose
  15 mV between 10.5 and 19.9 us after release. The bench now reads the pedestal 20 us after the
  first release, in the 2 ms before the step, and score.py fails a record that lacks rst, diff
  or vref or ends before that time. drift_mv started at 12 us and so took in the settling
  (1.88 mV at tt). It now starts at the pedestal's time and reads -0.10 to +0.11 mV over the
  corners. The settled pedestals are in the table under Drawn core.
* The threshold bench started its ramp 10 us after release and took the first ON event after the
  ramp's start. An ON event while diff settled went unseen, and the bench's reset after it gave
  the sample a second start. A sample without an ON event printed no on_pct. The ramp now starts
  20 us after release. A sample whose first ON event comes before the ramp prints an on_pct of 0,
  because its threshold is at or below 0% of contrast. One with no ON event prints the ramp's
  last contrast (41.6%), a lower bound of its threshold. Either case pulls the spread up, and one
  with no event fails the 3% sigma row alone. The bench also prints stray_events, the ON events
  before the ramp plus every OFF event, which the project row threshold_stray_events holds at 0 in
  each of 30 samples at tt and ff_cold. ``signoff sim signoff/channel.toml threshold --corner tt
  --samples 30`` at commit a81b8ad gave on_pct 11.50% with a sigma of 1.05% (9.21% to 14.71%),
  diff_start_mv 603.1 mV with a sigma of 9.8 mV (diff itself, 3.1 mV above vref on average), every
  ON event on the ramp and no stray event.
* The bench targets of the Makefile ran signoff without drawing the core or compiling the model,
  so on a fresh clone every bench run failed for want of build/layout/chan_core.mag. The drawn
  core (build/layout/chan_core.mag, from layout/*.tcl) and the model
  (build/model/channel_model.osdi, from model/*.va) are now file targets, and every target that
  simulates depends on both. They are rebuilt only when missing or older than their sources, so
  ``make layout`` no longer redraws a core that is up to date.

Crossed corners
---------------

Each block's shortest bench was run once, outside the locked configuration, at crossings the
specification's ranges allow: ss at 1.98 V and ff at 1.62 V (0 C and 70 C), sf and fs at both
temperatures, and passives against transistors (ss, 70 C with low R and C; ff, 70 C with high R
and C). The scratch configuration includes signoff/channel.toml and adds these corners; it is not
kept in the project.

The first run, on the design before the photoreceptor's follower was widened, failed at fs and
1.62 V at 10 pA: A1's input kept 45 mV of Vsd at 70 C, the gain row read 24.4 dB (70 C) and
25.9 dB (0 C), and a 20% step gave no event. The set point follows the NMOS corner (two stacked
diodes, so twice the threshold shift) while the input's Vsg follows the PMOS corner, and only fs
adds the two. The follower (XMsf) went from 4/1 to 32/1, which raises pr by about 70 mV. After it:

* gain at 10 pA and 1 nA over the eleven crossings and the five corners: 27.5 dB (fs, 1.62 V,
  0 C, 10 pA) to 32.0 dB (ss, 1.98 V, 70 C);
* 20% and 5% steps at 10 pA at both fs, 1.62 V crossings: events in 256 to 491 us, no wrong or
  small-step event; these are kept as rows in signoff/crossed.toml, which CI runs;
* at every crossing, 1 nA: loops 57.8 deg or more (level loops) and 68.8 deg or more
  (photoreceptor), level errors 4.4 mV at most, wake 3.4 us at most with no event, 20% steps
  fire in 4.2 to 7.3 us and 5% steps give none;
* local_range at fs_hot, fs_cold_lv, ff_hot_lv and sf_hot (k = 1/4 and 4): no failed window.

What stays thin at the crossings, with no row missed: A1's input Vsd at fs, 1.62 V, 70 C and 10 pA
is 0.094 V (0.050 V at k = 1/4), A2's input Vsd at the same corner, 10 nA and k = 4 is 0.095 V,
and the ON comparator's input pair sits 25 mV inside triode at fs, 70 C while diff rests at vref.

Drawn core
----------

chan_core is drawn by ``layout/chan_core.tcl`` (``make layout``) from the kit's device generators.
Each block has its own file, and a block's devices sit in rows with metal2 tracks in the channels
between them, gate tracks below source and drain tracks, so that no two stubs of different nets
meet. Blocks hand metal3 access points to the top level, which carries them into three channels
and joins them with metal3 risers at columns given by hand. Every device has its kit guard ring
as its body tie. The matching that the design asks for:

* C1 (14 units) and C2 (1 unit) are one 3 x 5 array with C2 in the middle and every top plate on
  fg, one metal4 strap a column. The C1 bottom plates are one metal3 sheet with a hole round C2,
  whose plate leaves through a via2 onto a metal2 track under the array.
* Each comparator's input pair is four fingers in one well on tail, in the order inp, inn, inn,
  inp. The differencer's pair sits side by side with the same generator parameters.
* xreset_fg and xdummy sit in a p-well tied to vref inside a deep n-well, whose n-well ring is on
  vdd and merged with the neighbouring wells (nwell.7 wants any other n-well 4.5 um away).
* fg is one metal2 track of about 11.6 um from xinn's gate to the switch and the dummy, with a
  4.3 um metal3 drop from the top-plate bar outside the array. Its largest wiring capacitance is
  25.4 fF to a2 (it adds to C1), then 2.5 fF to diff, 2.4 fF each to vdd and vss and 1.9 fF to
  vref. No logic net couples to it by more than 0.07 fF (hold_fast); reset_mid, which dips at
  the release, by 0.2 fF.

The first core was 90.6 x 67.5 um (6,121 um2), about four times the 1,600 um2 aim. The two
comparators took 1,460 um2 of it (their 5/5 input fingers and the three 1/12 nfets), the
differencer 775 um2, and the channels between the blocks most of the rest. With the comparators
sized again (Comparator, above) the core is 90.6 x 60.5 um, and the pixel tile around it is
described under Pixel tile.

Failures met while drawing, with cause and fix:

* DRC m3.4 and met3.4 on every riser: a 0.3 um metal3 riser does not enclose a 0.28 um via2 by
  0.065 um. Risers and access points are 0.4 um wide.
* DRC licon.2 where two devices of different heights abut: their guard rings' contacts on the
  shared side land 0.17 um apart at different heights. Such devices stand 0.5 um apart, or the
  right-hand one has no contacts on that side (``glc 0``).
* DRC m3.6: a 0.55 um access stub was under the metal3 minimum area. Access stubs are 0.7 um long
  at least.
* DRC capm.11 and capm.2b_a: the a2 riser ran 1 um from the differencer's MIM array, and unrelated
  metal3 must keep 1.34 um from a MIM. The differencer moved 1 um right. Inside the differencer
  the same rule set the array's pitch (6.2 um columns, rows 4.04 and 4.74 um apart).
* DRC met3.2 between two access stubs facing each other across the middle channel, which the
  drawing script's own check missed because it left out the via landings. The check now includes
  them, and the channel keeps a spare track between the nets reached from below and those from
  above.
* LVS, first_inp in a comparator split in two: a riser had vias only at its ends and passed a
  track of its own net in between. Risers now take every track they join.
* LVS on the whole flow: the schematics' wire estimates (ideal capacitors) are not allowed there.
  They left photoreceptor, preamp, differencer, comparator and chan_core, which the extracted
  netlist now loads. The replica in level_ctrl, which stays schematic, carries estimates for its
  own nodes, and the loop and noise benches' block netlist (benches/blocks.inc) carries the
  extracted core's node capacitances.
* LVS on xdummy: the generator centres the gate on the 5 nm grid and cannot draw l = 0.185 um.

After extraction, with every row re-run on the extracted netlist:

* At tt and 1 nA the extracted pixel's A1 sat 26 mV higher and its A2 16 mV lower than the
  schematic pixel's, which the replica matches. The preamps and the
  follower were drawn with fingers (4, 5 and 5.33 um wide) while the schematic had one device of
  40 or 32 um, which the kit's models put in another size bin. The schematic now has one device a
  finger, as drawn, so the replica and the pixel use the same bins and mismatch draws; the level
  error went back to 1.4 mV at tt.
* diff rose 80 mV after each reset release at tt (52 mV plus 52 mV of slow settling at ff, 70 C),
  and at ff, 70 C and 10 pA the channel fired about 120 OFF events after an ON step. The middle
  channel had diff's track between hold's and sleep's, with 6.9 and 7.5 fF to them. diff now
  runs between vdd and vss, which left about 30 mV at tt once diff had settled (18 mV read 2 us
  after release and 12 mV more of settling after that).
* That remainder failed the 20% ON step at ff, 0 C (1 nA and 10 pA gave no event). The reset's
  charge balance was trimmed on the schematic, where a2 carried 3 fF; drawn, C1's bottom plate
  gives a2 76 fF, so a2 no longer follows fg when the switch opens and the balance moves. Taking
  out the parasitics of single nets showed that the hold and inverter-chain loads also move it. We
  re-trimmed xdummy's length on the extracted core, which moves diff by about -0.9 mV for each
  10 nm: 0.19 um gave 30 mV at tt, 0.45 um gave 7 mV, and 0.5 um (kept) gives the pedestals in
  the table below. On the schematic, which lacks a2's plate parasitic, the same dummy gives
  -32.0 mV at tt and 1 nA once diff has settled (-26.9 mV read 2 us after release), so the
  schematic is no longer the reference for this figure.

The table gives the pedestal after trimming, from ``signoff sim signoff/channel.toml step
--corner C`` at each corner on the extracted core at commit d4fb430, whose reset circuit and
layout are those landed at 18b90f4. The step bench reads it 20 us after the first reset
release, once diff has settled, and it is the same within 0.01 mV at 10 pA, 1 nA and 10 nA. The
last column is diff in the same runs 2 us after release, where the bench used to read it. A
change to the reset circuit, the hold routing or a2's wiring moves these figures, and the runs
must then be repeated.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pedestal
     - diff - vref 2 us after release
   * - tt
     - 2.79 mV
     - 0.91 mV
   * - ss_cold
     - -2.52 mV
     - -3.07 mV
   * - ss_hot
     - -6.09 mV
     - -5.74 mV
   * - ff_cold
     - 11.57 mV
     - 8.18 mV
   * - ff_hot
     - 4.90 mV
     - 2.39 mV

The schematic figure is from the same bench with ``--schematic --at iph=1e-9`` at tt. That trim
balanced the first reset sequence; the sequence and the dummy (now 0.42/0.18) have changed since
(Reset sequence, below).

signoff/chan_core.toml holds one row on chan_core alone, as its kind asks: a wake bench whose
only devices are the extracted core's. chan_core takes its bias as voltages, which come from the
bias generator and the level loops, so benches/core_wake.py first takes an operating point of
the whole channel (schematic bias generator and level control around the extracted core) awake
and asleep at the same corner, then drives each bias pin through 10 kOhm between those two
voltages at each en edge. The bias lines therefore step at once, where in the channel they
recover with the bias generator and the level loops; the row measures the core's own wake (1.6
to 3.2 us in runs at tt, ss_hot and ff_cold made while writing it), and the channel's wake_settle
row the whole channel's. signoff/pixel.toml replaced that configuration when the tile was drawn,
and the bench now holds the tile alone, with column_if giving vrefr and crst releasing the reset
(Pixel tile).

The C2-of-two-units fault was a schematic patch. Once the benches simulate the extracted core it
moved no figure, so the patch now wires one C1 unit of the drawn array to diff in both the layout
script and the schematic; the gain row read 24.4 dB at tt and 1 nA with it.

Replica and pixel must settle alike after power-up, or at 10 pA the pixel's A2 creeps against
the replica's for hundreds of microseconds and the channel fires an ON event in the quiet window
after the first reset. With the replica's wiring estimates left at a few fF, function_typical
failed one window at tt and 10 pA (pr 4.4 mV below the replica's at the reset release). The
extracted pd and pr couple to a1 (1.3 and 3.1 fF) and to vdd, and a1 swings 0.4 V at enable; the
replica now carries the same couplings, rounded, which left 1.1 mV at the release and no failed
window. The threshold spread over 30 samples was 1.05% on the first extracted core against 0.51%
on the schematic before the layout. The cause was the reset sequence, and the spread is now
0.46% (Reset sequence, below).

Reset sequence
--------------

Every figure here is from the extracted core. The threshold figures are from ``signoff sim
signoff/channel.toml threshold --corner C --samples 30`` (C = tt and ff_cold). The pedestal
figures are from a pedestal bench that the project does not keep, run through ``signoff sim`` on
the same fixture: 1 nA throughout, reset released at 10 us, and diff - vref read 30 us after the
release, once settled (the differencer's time constant is about 2.4 us). That bench also gives
the release step, diff after the release minus diff just before it, which leaves out the
differencer amplifier's offset. The group runs below use the same deck directly in ngspice, on
the extracted netlist, with every other device's mismatch switched off through the models' mult
parameter.

On the first drawn core, the pedestal spread much more than on the schematic. With 30 samples at
tt, diff_start_mv had a sigma of 9.7 mV (mean 603.1 mV) and on_pct had a sigma of 1.05% (mean
11.50%). At ff_cold they were 12.7 mV (mean 611.8 mV) and 1.75% (mean 15.39%), and one sample
fired at 20.7%, above the 18.2% of log contrast that a +20% step gives.

xreset_fg opened on hold_fast, three inverters after holdb. hold came from a single inverter on
holdb in the hold block, and in a run at tt without mismatch it crossed half supply 0.12 ns
before hold_fast. At that edge, hold's, holdb's and the starve node's kicks pulled diff
down by 35 mV, fg by 18 mV, a2 by 14 mV, vref by 18 mV and vbp_diff by 17 mV. How much of that
the switch trapped depended on picosecond skews between minimum inverters. With mismatch in one
group of devices at a time (30 samples at tt), the release step spread by 7.5 mV from the hold
logic, 2.6 mV from the fast chain, 2.4 mV from the switch and dummy, and 0.4 mV from the release
logic, clamp and xreset_diff.

We changed the sequence so that xreset_fg opens first and alone, and everything else moves only
after fg is cut off:

* hold_fast still falls first, three inverters after holdb. In runs without mismatch at the five
  corners it falls 2.3 to 4.6 ns after rst crosses half supply, with a 90-10% edge of 110 to
  210 ps.
* The differencer now drives hold itself. release rises on the starved pull-up from hold_fast
  alone, and an inverter on release gives hold, which falls 83 to 94 ns after rst. xreset_diff,
  the clamp, the dummy and both comparators move then, so their kicks land on fg as a fixed
  charge, not as a share set by a skew. Reset assertion is still immediate: at tt, hold_fast and
  hold rise 1.9 and 3.2 ns after rst. In sleep, release's pull-down holds hold high with no bias.
* The hold block keeps only sleep and holdb, with 0.84/0.3 nfets. The fast chain and the release
  devices are 0.84/0.3 and 0.84/0.5, for matching. Run again one group at a time (30 samples at
  tt), the release step now spreads by 0.98 mV from the switch and dummy, 0.15 mV from the release
  logic, clamp and xreset_diff, 0.03 mV from the fast chain and nothing from the hold logic.

The old balance counted on the hold kick that the switch used to trap. On a hand-edited copy of
the first core's netlist with the new sequence and the dummy still 0.42/0.5, the pedestal read
-31 mV at tt. The dummy's length now sets the balance on its own, and each 10 nm moves the release
step by about -0.9 mV. Over the 30 tt samples on the drawn core, the mean release step was
+1.47, +0.57, -0.31 and -1.19 mV at 0.15, 0.16, 0.17 and 0.18 um. The mean pedestal (diff - vref)
was +2.60, +1.70, +0.82 and -0.06 mV; it also carries the samples' amplifier offsets, which
average +1.13 mV. We kept 0.18 um, where the mean pedestal over the samples is nearest zero.
Without mismatch, the pedestal is then -1.32 mV at tt, -0.86 at ss_cold, -0.75 at ss_hot, -1.47
at ff_cold and -1.34 mV at ff_hot, against +2.79, -2.52, -6.10, +11.58 and +4.89 mV for the first
core on the same bench.

With 30 samples, after the change (first core in brackets):

* tt: on_pct sigma 0.46% (1.05%), mean 11.11% (11.50%). diff_start_mv sigma 3.96 mV (9.72), mean
  599.9 mV (603.1). Release step sigma 1.03 mV (8.29), mean -1.19 mV (+2.78).
* ff_cold: on_pct sigma 0.58% (1.75%), mean 13.69% (15.39%), highest 15.01% (20.73%).
  diff_start_mv sigma 3.96 mV (12.75), mean 599.8 mV (611.8). Release step sigma 1.20 mV
  (11.39), mean -1.27 mV (+11.47).
* Every sample fired on the ramp. On the pedestal bench, no sample at either corner fired in the
  32 us after the release (on and off stayed below 0.3 mV).

Most of what is left of diff_start's spread is the differencer amplifier's offset, which diff
carries through reset. Its sigma is 4.0 mV over these 30 samples, against 2.9 mV on the first
core. That difference comes from the draw: the new netlist orders its instances differently, so
the same seeds give the devices other numbers. With mismatch in the amplifier alone, the new
netlist gives 4.01, 2.93 and 2.27 mV over seeds 1-30, 31-60 and 61-90, and 3.16 mV over all 90.
The same threshold run with ``--schematic`` gives an on_pct sigma of 0.38% (mean 10.87%) and a
diff_start_mv sigma of 2.77 mV, so the extracted core's 0.46% is now close to the schematic's.

At 10 pA the function scenario sits on a knife edge. A 20% step moves diff by 1.7 (ff_cold) to
2.0 (tt) thresholds, and the photoreceptor is slow enough that almost all of the change after an
event arrives once the reset has ended. The remainder after one event is therefore close to what
the next step of the other sign must overcome, and the outcome turns on the pedestal and a few
millivolts. At tt with the dummy at 0.17 um, function_typical failed the last (-5%) window at 10 pA
(``signoff sim signoff/channel.toml function --corner tt``). Two ON events in the +20% window let
the -20% step fire its OFF event early, and the rest of that step left diff at +105.0 mV when the
window ended. At 0.18 um the same window ends at +101.8 mV, 3.2 mV short of voff. The first core
passed on the other branch, with one ON event that left diff at -102.0 mV, 3.0 mV short of von.
At ff_cold and 10 pA, which is not a row (function_typical is at tt only), the new core gives no
OFF event in the -20% window: diff rose from -78.5 mV to +100.6 mV, 4.4 mV short. The first core
passed there because its +11.6 mV pedestal counted twice in its favour, once in the later ON
event and once in the reset level, and it left diff at -53.2 mV before the step. Neither core has
a robust margin in this scenario at 10 pA.

Model
-----

The Verilog-A model (model/channel_model.va) and its bench (benches/model.py) are described in
the datasheet. Each figure below is from the model bench in the clean-clone sign-off run at
commit 970fcac unless another run is named, and comes from the extracted core.

* The model's chain gain sits 0.13 to 0.17 dB below the transistors' at every corner. The
  preamps' slopes come from operating points with the pixel from 1/10 to 10 times the replica,
  fitted by one cubic a stage, while the gain bench steps the pixel by 2%. The first fit of
  the photoreceptor's and the differencer's time constants read them on the simulator's own
  samples, which straddle the 100 ns edge of the forced a2 step: in runs at tt made while writing
  the bench, tau_diff came out 1.72 us, and 1.96 us after the comparator ramps were shortened,
  with the circuit unchanged. The fits now run on a uniform grid, with the stimulus as the source
  drove it, and give 1.96 us at tt with either deck.
* With a2 forced by a source, the differencer settled 8.5 mV above its reset level at tt in a run
  made while writing the bench, against 2.7 mV in the channel's own gain runs. In place, part of the release kick lands on a2 through
  C1 and A2 pulls it back. The model takes its pedestal in place (row 33 of the design review).
* When the ON comparator fires, diff steps down by about 7 mV (its input pair's gate charge). The
  OFF comparator's offset read at its own trip, after the ON comparator had fired, came out
  -4.9 mV at tt in a run made while writing the bench; the comparator offsets are now read 2 us before each trip, which gives +1.7 to +2.2 mV
  for both at every corner. The 2 us include about 1 mV of the 0.5 mV/us ramp.
* A step of the whole scene barely moves the pixel's A1. For a 20% step it moved 0.06 mV at 1 nA
  and tt (a run made while writing the bench) and 0.26 to 0.51 mV at 100 nA over the corners
  (the model bench's own step), against about 9 and 11 mV at tt that A1's gain would give. The line follows the replica
  at once because pixel and replica inputs share it as a common source, and the level loop only
  trims the current split. A first-order lag of the line behind the replica's pr fits the 100 nA
  step with 20 to 40 ns over the corners. A2's line cannot be fitted the same way, because a1_rep
  hardly moves, and the model gives it A1's time constant.
* The model's thresholds rise at 1 pA at the hot corners (ON 13.7% at ss_hot against 9.5% at
  10 pA in the threshold sweep), because the 0.5 pA of dark current at 70 C takes part of each
  step. At ff_cold ON and OFF differ most (15.3% and 10.8% at 1 nA), from the largest pedestal,
  11.5 mV, which starts diff closer to voff. That was the first reset sequence; the pedestal is now
  within 1.5 mV of vref at every corner (Reset sequence).
* The supply bench's first version named a measure and a node alike (bench_ua), and ngspice read
  the measure's scalar where the second measure asked for the node, giving a sleep share of 0.
  The node is now bench_ref.

Column controller
-----------------

The controller (rtl/column_ctrl.sv) serves the column's 64 rows one handshake at a time. It is
built from a two-flop synchroniser (rtl/sync2.sv), a round-robin arbiter (rtl/rr_arbiter.sv) and
a latch-based clock gate (rtl/clock_gate.sv), which the flow maps onto sky130_fd_sc_hd__dlclkp.
The RTL takes rst_n as released synchronously by its source.

The sequencer has five states:

.. list-table::
   :header-rows: 1

   * - State
     - Outputs
     - Leaves when
   * - IDLE
     - every ack low, cack low
     - the arbiter has a synchronised request: ack[y] rises and the pointer moves to y + 1
   * - GRANT
     - ack[y]
     - con_n or coff_n reads low (to REPORT), or req_n[y] reads high first (to IDLE, no event)
   * - REPORT
     - ack[y], ev_valid, ev_addr = y, ev_pol
     - ev_ready is high at a clock edge: ev_valid falls and cack rises
   * - CLEAR
     - ack[y], cack
     - req_n[y], con_n and coff_n all read high: ack[y] and cack fall together
   * - GAP
     - every ack low, cack low
     - always, after one clock

ev_pol is taken on the clock where the first column line reads low, and both lines low give one
ON event. A pixel whose two lines fall further apart than a clock is reported with the first one.

Synchronisers and clocks
~~~~~~~~~~~~~~~~~~~~~~~~

* req_n, con_n and coff_n pass two flops each on the gated clock. any_n and en pass two flops
  each on the free clock. Nothing reads a first stage.
* en also clears its own synchroniser directly. A clock that stops right after en falls
  would otherwise leave en_sync high, and the next wake would start with a stale count.
* The gated domain (row and column synchronisers, arbiter, sequencer) is held in reset while
  en_sync is low. en falling therefore returns it to idle at once, with every ack, cack and
  ev_valid low, whether the clock still runs or not. It leaves reset two clocks after en rises.
* Its clock runs while en_sync is high and any_n reads low, the sequencer is away from IDLE, or
  a synchronised request is still seen. The last term lets the row synchronisers drain after a
  request goes away, so a stale request does not greet the next wake of the clock.
* The free clock reaches six flops (any_n's and en's synchronisers, crst and the power-up flag)
  and the two gate latches. The 16-bit crst count sits behind its own gate, enabled while crst
  is high, so it costs nothing once the column runs.
* From an idle column, a request reaches ack on the fifth clock edge: two for any_n, one for the
  gate to open and two for the row synchroniser. The timing budget allows four clocks. While the
  gated clock already runs, it takes three.

For the flow, en reaches the asynchronous set of crst and the clear of its own synchroniser. The
release of either is safe at any phase: crst's D stays 1 until en_sync has risen, and the
synchroniser's second flop absorbs the first one's recovery. Both paths can be false paths.

crst and its counts
~~~~~~~~~~~~~~~~~~~

crst is set through the flop's asynchronous set by en low or rst_n low, because the clock may be
stopped in sleep (finding 17). It is released on the clock edge WAKE_CYCLES (200, 20 us) edges
after en_sync rises. The first release after rst_n uses POWERUP_CYCLES in place of WAKE_CYCLES,
and the flag that selects it is set only when a count completes, so a sleep that interrupts the
power-up count starts that count again.

POWERUP_CYCLES is a parameter because the settling it covers depends on the darkest background
the column must serve (finding 24). The default, 50000 clocks (5 ms), covers five time constants
of a pixel at 1/4 of a 10 pA background. The column bench overrides it with 1000 for its scenario
and keeps the default for its dark start.

Order of cack and ack
~~~~~~~~~~~~~~~~~~~~~

cack falls slowly on its long line, and a pixel whose ack rose during that fall would see
ack·cack, reset and withdraw unreported (finding 16). ack[y] and cack therefore fall on the same
edge, GAP holds every ack low for the next clock, and IDLE grants on the clock after that, so
the next ack rises two clock periods after cack fell. The logic bench counts as a failure any ack
that rises while cack is high or less than one clock after cack fell. Its pixel model lets cack
fall over 30 ns, so a grant on the edge that lowers cack also loses events there. Such a
variant, tried on a scratch copy, gave 1063 failures, and 52 of the 64 simultaneous events were
reported.

Logic bench and reset test
~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/logic.py compiles benches/logic/column_ctrl_tb.sv, the pixel model
benches/logic/pixel_column.sv and the RTL in Icarus, and runs it with N = 64, WAKE_CYCLES = 200
and POWERUP_CYCLES = 1000 on a 10 MHz clock. Each case has its own fixed seed. The pixel model
requests with 5 to 30 ns of delay and pulls its column line 15 to 60 ns after its ack. After
ack·cack it releases req_n 10 to 40 ns later and its column line 5 to 40 ns after that, and then
stays refractory for 2 to 5 us. The bench counts as
failures lost, invented, duplicated and misaddressed events, a wrong polarity, ev_addr or ev_pol
moving while ev_valid waits, ev_valid falling unaccepted, more than one ack high, the order rule
above, a row that waits 64 events while requesting, crst not high 1 ns after en fell, crst
released outside 0 to 4 clocks past its count, and any edge of the gated clocks over 5000 idle
clocks. Events still pending when crst rises were dropped by the pixels' reset and are not
counted as lost.

The figures below are from ``signoff sim signoff/channel.toml logic`` at commit 1bdf8d9 (about
5 s of CPU time).

.. list-table::
   :header-rows: 1

   * - Case
     - Events checked
     - Notes
   * - power-up
     - 0
     - crst released 1001 clocks after en, count 1000; pixels refused while crst was high
   * - random events on 64 rows
     - 482
     - 500 arms, 0.1 to 4 us apart
   * - simultaneous requests
     - 64
     - every row at once, ev_ready random
   * - load
     - 456
     - every free row re-armed each 0.5 us for 400 us, ev_ready random; longest wait 63 events
   * - vanished requests
     - 183
     - 104 requests withdrawn before their column line fell
   * - both polarities
     - 282
     - half of the arms with both lines
   * - ev_ready back-pressure
     - 118
     - ev_ready low for 5 to 40 us, high for 0.2 to 3 us
   * - en falling mid-handshake
     - 51
     - 40 sleeps, 28 begun mid-handshake, half with the clock stopped; 128 events dropped by
       crst; crst released 201 clocks after each wake
   * - after sleep
     - 95
     -
   * - idle
     - 0
     - no gated clock edge over 5000 clocks

The run printed failures = 0 and events = 1731. ``signoff sim signoff/channel.toml
logic_reset`` at the same commit printed unknowns = 0. That test starts the RTL from an unknown
state with idle inputs, at each level of en and ev_ready, and counts x and z output bits before
the first clock edge in reset, five clocks into reset and five clocks after the release. Its
``--netlist`` option adds the flow's gate-level netlist with the kit's functional cell models
once the flow writes one. On a netlist from a plain Yosys synthesis made only to try that
option, it also counted 0.

The planted fault tests/faults/rr_pointer_stuck.patch stops the round-robin pointer, so the
lowest requesting row always wins. Applied by hand, and in signoff's faults check at commit
33c241a, it gave failures = 115: 60 starved rows under load and 55 in the back-pressure case,
with a longest wait of 453 events.

Co-simulation wrapper
~~~~~~~~~~~~~~~~~~~~~

benches/column_cosim.sv wraps column_ctrl (N = 64) for ngspice's d_cosim with one input and one
output vector. The live pixels are rows 0, 21, 42 and 63, and every other req_n is held high.

.. list-table::
   :header-rows: 1

   * - Port
     - Bits
   * - in[7:0]
     - req_n of rows 63, 42, 21 and 0 (bits 7 to 4), any_n, coff_n, con_n, en (bit 0)
   * - out[6:0]
     - ev_valid, crst, cack (bits 6 to 4), ack of rows 63, 42, 21 and 0 (bits 3 to 0)

The wrapper runs its own 10 MHz clock in whole periods while en is high and stops it on its low
phase in sleep. rst_n is low for the first 1 us. A receiver raises ev_ready two clocks after
ev_valid and lowers it after the handshake, and it writes each accepted event to events.txt in
the run's folder as ``time_s addr pol`` (pol 1 for ON), flushed at once. ``make cosim`` builds
build/logic/column_cosim.vvp with POWERUP_CYCLES = 1000 and build/logic/column_cosim_dark.vvp
with the default. In a d_cosim deck the vector bits are listed from the most significant.

A smoke deck run by hand (not kept) loaded column_cosim.vvp through ivlng with adc_bridge
thresholds of 0.9 V and 2 ns edges on the bridges. en rose at 5 us, crst fell at 105.16 us,
and a request on row 42 at 110 us gave ack 0.45 us later, ev_valid 0.23 us after con_n fell, one
line ``1.115534e-04 42 1`` in events.txt, and ack and cack falling together 0.28 us after the
last line rose. With a 1 us step the 120 us run took 248 time points, so the clock inside
Icarus forces no analog time points. Only the bridges' own edges do.

Handshake and line interface
----------------------------

Each pixel gets a handshake cell (ip/handshake.spice, 17 transistors) beside chan_core, and
ip/pixel.spice puts the two together. Every row has a row_if (10 transistors) and the column one
column_if (25 transistors). All three are hand-written transistor cells.

The handshake works as follows:

* on and off pull req_n[y] low through two minimum NMOS devices. The row's pull-up and its sense
  sit in row_if, which also pulls the column's wired-OR any_n low while its row requests.
* With ack[y] high, an ack-gated series pair pulls con_n (with on) or coff_n (with off) low. The
  ack device sits on the line, so a pixel that fires without its ack adds only a junction there.
* The refractory node refr is pulled low by the ack·cack series pair, by crst, and by a device on
  a local inverter of en while the column sleeps. A starved PMOS (one unit of the vrefr mirror)
  recharges it. rst is the inverse of refr, so rst is high while refr is low.
* While rst is high, chan_core's hold takes on and off low, which releases req_n, con_n and
  coff_n. Once the controller lowers ack and cack, refr ramps up and rst falls after T_refr.

The sleep clamp uses a local inverter of en rather than a second enable line along the column. In
sleep, a PMOS in series with the recharge device opens, so the clamp holds refr low without
carrying the recharge current.

column_if makes the two biases from diode-connected PMOS devices fed by sink currents (ib_hs and
ib_refr, 100 nA each in the bench). Every pull-up is a unit of the vbp_pu mirror, and every
recharge device is a unit of the vrefr mirror, so the pull-up strength and T_refr follow currents.
The senses are two inverters, so con_sense, coff_sense, any_sense and req_sense stay active low,
like the controller's inputs. The cack and crst drivers are two-stage buffers.

The sizes that matter:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Recharge (handshake) and vrefr diode (column_if)
     - 0.42/4, and 32 of them in the diode
     - about 3 nA a pixel from 100 nA, which puts T_refr at 4.5 to 6.1 us
   * - rst inverter (handshake)
     - PMOS 0.42/2, NMOS 0.42/8
     - limits the current while refr ramps through the threshold, and still raises rst in 15 ns
       at ss_cold
   * - Keeper (handshake)
     - PMOS 0.42/1, gate on rst
     - snaps refr to vdd once rst starts to fall, so rst falls cleanly. The ack·cack pair
       overcomes it only once cack is above 0.85 V
   * - Column pull-downs (handshake)
     - 0.84/0.15 pairs
     - 1 pF of line against 8 uA in 12 ns at ss_cold
   * - Pull-ups (row_if, column_if)
     - 0.42/0.5 units of vbp_pu, 20 on req_n, 80 on each column line
     - 2 uA for 0.2 pF of row and 8 uA for 1 pF of column, so the lines rise in about 100 ns
   * - cack and crst output stages (column_if)
     - NMOS 4/0.15, PMOS 8/0.5
     - cack below 0.4 V in under 2 ns with 1 pF and 63 pixels' gates

The first rst inverter had a 0.84/0.15 PMOS and a 0.42/4 NMOS. refr ramps at only a few tenths
of a volt a microsecond, and at ff_hot that inverter drew up to 5.5 uA while refr passed its
threshold, about 6.8 pC an event (the handshake bench at ff_hot on that first cell, before it
was committed). The long 0.42/2 and
0.42/8 pair now keeps the peak to 0.64 uA and the charge to 0.9 pC at ff_hot. The current stops
once the keeper has snapped refr to vdd. In idle and in sleep the cell draws only leakage (11 pA
and 3 pA at most).

A short PMOS that is off while idle leaks about 25 nA/um at ff_hot. The cack and crst drivers
first had 8/0.15 output PMOS devices, which leaked 0.2 uA each, and a row's 2/0.15 ack driver
leaked 55 nA, 3.5 uA for 64 rows (operating point of the two interface cells at ff_hot, a run the
project does not keep). Those PMOS devices are now 0.5 um long. column_if and one row_if then draw
14 to 26 nA beyond their 200 nA of reference current, idle or asleep, the idle pixels' leakage on
the lines included.

The bench's controller is three PWL sources at fixed times. ack rises 8 to 9 us after the event
and cack 500 ns after ack, and both fall together 500 ns later. benches/handshake.py checks this
order on the waves (ack after req_sense falls, cack after the polarity's sense falls, every sense
high when ack and cack fall) and counts any break as a sequence error. The run also sleeps with
crst low, so that the pixel's own clamp alone holds rst, and then wakes with crst high for 20 us.

The cack level that would reset a waiting pixel comes from benches/handshake_trip.sp, which ramps
cack slowly with ack high. A DC sweep first gave 0.43 V at ff_cold, because the keeper makes refr
bistable and the solver took the reset state as soon as the ack·cack pair could outrun the
recharge current. The ramp gives 0.85 V at ff_hot and 0.96 V at ss_cold, so the 0.4 V at which
cack_fall is read leaves more than 0.4 V of margin.

Figures from ``signoff sim signoff/channel.toml handshake --corner C`` and ``handshake_trip`` at
commit c850093, one live pixel (extracted chan_core, schematic handshake, row_if and column_if)
at 10 nA with a 30% step up and back down. The 63 other pixels and rows are their junctions and
gates on the lines, with 1 pF of wire a column line and 0.2 pF a row line. Where the ON and OFF
events differ, the ON figure comes first.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - req_fall_ns
     - 20
     - 4.0
     - 6.4 / 6.6
     - 6.4 / 6.5
     - 2.1
     - 1.6 / 2.0
   * - con_fall_ns, coff_fall_ns
     - 50
     - 8.1
     - 12.2
     - 12.3
     - 5.6
     - 6.1
   * - rst_delay_ns
     - 50
     - 9.2
     - 15.0
     - 15.2
     - 6.1
     - 6.5
   * - release_ns
     - 200
     - 116
     - 120
     - 116 / 117
     - 118
     - 116
   * - cack_fall_ns (to 0.4 V)
     - 20
     - 1.3
     - 1.7
     - 1.7
     - 1.0
     - 1.1
   * - cack_trip_v
     - above 0.4
     - 0.90
     - 0.96
     - 0.92
     - 0.88
     - 0.85
   * - t_refr_us
     - 2 to 10
     - 5.08
     - 4.47
     - 4.77
     - 5.55
     - 5.99
   * - t_refr_crst_us
     - 2 to 10
     - 5.17
     - 4.55
     - 4.86
     - 5.59
     - 6.07
   * - diff_settle_us (1 mV)
     - below T_refr
     - 1.2 / 1.8
     - 1.2 / 1.8
     - 2.0 / 2.3
     - 1.0 / 1.5
     - 1.4 / 1.8
   * - pedestal_mv (20 us after release)
     -
     - -1.2
     - -0.9
     - -0.9 / -1.0
     - -1.4
     - -1.5 / -1.4
   * - rst_min_sleep_v, rst_min_crst_v
     - vdd
     - 1.80
     - 1.62
     - 1.62
     - 1.98
     - 1.98
   * - i_hs_idle_na, i_hs_sleep_na
     - leakage
     - 0.002, 0.001
     - 0.001, 0.001
     - 0.003, 0.001
     - 0.007, 0.001
     - 0.011, 0.003
   * - i_hs_ramp_peak_ua
     -
     - 0.21
     - 0.03
     - 0.09
     - 0.48
     - 0.64
   * - q_hs_ramp_pc (an event)
     -
     - 0.25
     - 0.07
     - 0.12
     - 0.58
     - 0.90
   * - i_if_idle_na (200 nA of references included)
     - leakage
     - 219
     - 214
     - 217
     - 222
     - 226

Every run printed sequence_errors = 0 and events = 2. i_if_sleep_na equals i_if_idle_na to
within 0.01 nA. The pedestal after the crst release reads -0.9 to -1.4 mV except at ff_cold,
where it reads -4.2 mV (20 us after a release 25 us after wake).

Pixel tile
----------

The pixel (chan_core and its handshake) is the tile of the column. ``make layout`` runs
layout/pixel.tcl, which draws chan_core as before (layout/chan_core.tcl), places it as a subcell
of the tile, adds the handshake and the lines of the column, and abuts four tiles into
pixel_slice. chan_core keeps a cell of its own, so the channel's benches extract it alone, the
tile's wake row extracts the tile and the column bench the slice. signoff/pixel.toml judges the
tile and the slice (DRC in both decks, LVS, extraction, the wake row on the tile alone and the
open C1 unit fault), and replaces the configuration that judged chan_core alone.

* The handshake (layout/handshake.tcl, 15.2 x 13.3 um, a helper's cut) sits in the lowest row
  right of the comparators. Its three device rows are the column pull-downs and request, the
  refractory node's pull-downs and the en inverter, and the pfets (recharge, cut, keeper, rst
  pull-up). on, off, en, rst, vdd and vss leave its top edge into the middle channel, and its
  row and column lines its bottom edge into the line channel.
* The line channel runs under the core's vss track with req_n, ack, cack, crst, vrefr, con_n
  and coff_n. req_n and ack cross the whole tile on metal2, as the row lines of a later array
  would, and are pinned at its left edge. The five column lines climb to metal3 lines at the
  right edge of the tile.
* en and the six bias lines (vbp_pr, vbn_sf, vbp_diff, vbp_cmp, vref, von, voff) run the length of
  the column on metal3 left of the core's pins, each joined to its track in the core's channels.
* vdd, vss and the two level straps are metal4 lines over the core. vss drops onto the core's
  vss riser at its left edge. vdd and the straps run above A1 and A2 and drop onto the access
  points of A1's well and of each preamp's source, so they cross the comparators and the middle
  channel but no MIM. The straps are 3 um wide, so 64 tiles make about 64 Ohm, as the column
  benches assume.
* Every vertical line spans the tile exactly, and every horizontal track keeps at least 0.2 um
  inside its top and bottom edges, so tiles abut top to bottom. The slice passed DRC as drawn,
  with no rule met at the abutments.

What each bench simulates follows from the cells. The channel's benches hold chan_core and drive
its rst from the bench fixture, so they extract the core cell alone: its own wiring is in them,
but not the handshake beside it, the metal4 lines over it or the line channel below it. The
tile's wake row (core_wake in signoff/pixel.toml, with crst releasing the reset as the controller
does) extracts the whole tile, and the column bench the slice, where the tiles' couplings to each
other and to the switching column lines are. The handshake bench builds its pixel from the
extracted core and the handshake's schematic, because it probes the handshake's devices by name
and the extracted tile numbers them. Running the channel's
rows on the tile would need a channel whose reset comes through the handshake, which the
specification's channel does not have.

The tile is 102.9 x 64.0 um (6,590 um2 by the script's bounding box, pixel.area_um2 6,615),
which is 4.1 times the 1,600 um2 aim, and a column of 64 would stand 4.1 mm tall. The first tile,
with the first comparators, was 102.9 x 71.0 um (7,338 um2). The blocks alone take about
2,420 um2 (photoreceptor 255, the preamps 455, the differencer 778, the comparators 650, the hold
logic 82 and the handshake 202). The rest is the middle channel (21 tracks across the core), the
top and line channels, the strips of lines at both edges and the empty right half of the lowest
row, which the upper row's 90 um sets. Three attempts at the area, with their figures:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Tile
     - Area
     - Simulated
   * - first tile, first comparators
     - 102.9 x 71.0 um
     - 7,310 um2
     - DRC, LVS and the tile's wake row; a column run at tt was stopped unfinished
   * - comparators sized for offset, same floorplan (kept)
     - 102.9 x 64.0 um
     - 6,590 um2
     - every row (the sign-off run)
   * - three rows (hold logic, comparators and handshake; photoreceptor and differencer; A1
       and A2), small comparators
     - 73.5 x 80.6 um
     - 5,923 um2
     - drawn only, DRC and LVS not run

The third floorplan was kept on a branch of its own, not merged: it saves 10% of the area, makes
the column 25% taller, and moves every wire around fg, diff and a2, so the pedestal would have to
be trimmed again. The drawing style itself sets the limit. Every device carries its own guard
ring, the blocks talk through channels of metal2 tracks at 0.5 um pitch, and only the
differencer puts its MIM array over devices. A tile near 1,600 um2 needs blocks drawn with one
ring each and shared diffusion, the photoreceptor's Miller capacitor and C1 over the preamps and
comparators, wiring over the devices instead of channels between them, and sizes of the
differencer amplifier and the preamps chosen with the area in view. That is a redesign of the
layout, not a floorplan.

Failures met while drawing, with cause and fix:

* LVS of the handshake: its schematic still held an ideal wire estimate (Cw_refr), which LVS
  refuses. It left the schematic, as the other drawn blocks' estimates did, and so did the
  pixel's estimates for on, off and rst.
* Magic DRC "Can't overlap those layers" in the smaller comparator: with the NOR pfets 0.5 um
  from nor_nb, the pfets' n-well reached past their bounding box. They stand 0.8 um apart.

Shields, decoupling and trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shields, the decoupling and the new trim below were built and checked on a branch of their
own (shields, a helper's cut) and are not in the design: on the shielded slice the column bench
ran about five times slower (below). In that cut, diff crosses to the reset switches on one
metal2 track under a metal3 vdd sheet, with a metal2 vdd track between it and the logic gate
tracks below. hold_fast and release jump over the sheet on metal4, hold stays on metal4 above a
vdd strip that covers diff's drop to xreset_diff, and a further metal4 vdd strip keeps those
bridges away from the MIM array's plate taps. xstarve moved from under C1 to the left end of the
P row. The couplings, from ``signoff extract signoff/channel.toml chan_core`` before and after
(fF):

.. list-table::
   :header-rows: 1

   * - Pair
     - Before
     - After
   * - a2 to starve
     - 0.281
     - 0.004
   * - diff to hold
     - 0.527
     - 0.282
   * - diff to hold_fast
     - 0.152
     - 0.016
   * - diff to release
     - 0.151
     - 0.029
   * - diff to starve
     - 0.039
     - 0.006
   * - diff to fast2
     - 0.042
     - 0.009
   * - diff to sleep
     - 0.208
     - 0.203
   * - diff to holdb
     - 0.113
     - 0.113
   * - fg to hold_fast
     - 0.069
     - 0.069
   * - fg to release
     - 0.063
     - 0.064

Every other pair of fg, diff or a2 with hold, holdb, hold_fast, release, starve, sleep, fast1
or fast2 is 0.016 fF or less. fg's two remainders sit inside xreset_fg and xdummy, whose gate
contacts lie beside their own fg contacts; in the dummy that charge is the point. Most of diff's
remainder to hold, sleep and holdb is in chan_core's middle channel, where the comparators' diff
risers cross those tracks (about 0.056 fF a crossing), and the rest is xreset_diff's and xsleep's
own fringe and the hold access beside each comparator's input. No order of the channel's tracks
removes the crossings, because diff is reached from both rows; a metal1 dip of diff under a vdd
patch at each crossing would. In the tile, the handshake's en and rst reach it across the same
channel, which the core's own extraction does not see.

A 2.3/5.95 LVT pfet from vbp_diff to vdd (about 100 fF at tt, in the slot that xstarve left)
decouples the bias locally: the kick on vbp_diff at the reset release went from 16.9 to 8.0 mV
down and from 7.3 to 4.0 mV up at tt and 1 nA, and an ideal 10 pF in its place moves the pedestal
by only 0.007 mV more. a2 and diff gained some coupling to vbp_diff (3.22 and 2.34 fF, from 2.59
and 1.86).

xdummy was trimmed again on the shielded core, on the mean diff_start over 30 samples of
``signoff sim signoff/channel.toml threshold --samples 30``:

.. list-table::
   :header-rows: 1

   * - Core, dummy, corner
     - diff_start mean
     - diff_start sigma
     - on_pct mean
     - on_pct sigma
   * - unshielded, 0.18 um, tt
     - 598.23 mV
     - 2.89 mV
     - 10.47%
     - 0.703%
   * - shielded, 0.17 um, tt
     - 599.43 mV
     - 2.81 mV
     - 10.59%
     - 0.654%
   * - shielded, 0.16 um (kept), tt
     - 600.31 mV
     - 2.80 mV
     - 10.68%
     - 0.654%
   * - shielded, 0.16 um, ff_cold
     - 601.16 mV
     - 2.90 mV
     - 13.19%
     - 0.837%

No sample gave a stray event, and the highest ON threshold at ff_cold was 14.88%. With 0.16 um
the step bench's pedestal reads 0.10 mV at tt, 0.99 mV at ff_cold and 1.07 mV at ff_hot, the
function bench at tt gives no failed window at 10 pA, 1 nA or 10 nA nor over 10 mismatch samples
at 1 nA, and every 20% step at tt, ff_cold and ff_hot fires with no event of the other polarity
(runs made while trimming).

Failures met: LVS split hold, hold_fast and release in two where their metal4 bridges had via3
drawn as 0.2 um squares; Magic's via3 includes its enclosure and must be drawn 0.32 um. A first
decoupling device's n-well reached 0.265 um below its box into the mirror row's p-well, which
cut the well under its tap ring (nwell.1 and diff/tap.10); it moved up 0.2 um and narrowed to
2.3 um.

The clean-clone ``bash .ci/run`` on the merge of that branch was stopped after 31 minutes: the
column's six runs, after about 20 minutes each, had logged their last events at 205 to 236 us of
their 1,020 us (one run had logged none), where the unshielded slice finishes a whole run in 8 to
12 minutes. A 260 us cut of the tt, 1 nA run took
86 s on the unshielded slice and over 5 minutes on the shielded one, with or without the four
decoupling devices (the unshielded slice with them added took 108 s), so the shields' parasitics
are the cause, not the added device. The two slices differ by 12 elements, and the largest change
of a node's capacitance is the starve node's, from 3.7 to 1.4 fF, but the shielded slice with
the unshielded slice's capacitors on the starve nodes had not finished the same cut after 7.8
CPU-minutes. We did not find which node slows the solver, and kept the unshielded tile; the shields wait for that (pending as
pixel_shields). The design keeps the dummy at 0.18 um, trimmed on the first core;
with the smaller comparators the unshielded core's mean diff_start over 30 samples at tt is
598.2 mV, a pedestal of about -1.8 mV.

Column bench
------------

benches/column.sp runs the column from power-up with four live pixels, rows 60 to 63 at the far
end of the level straps, at 1/4, 1, 1 and 4 times the replica's light. They are the extracted
slice of four abutted tiles (Pixel tile), so their couplings to each other and to the column
lines are in the run, and each has its own row_if. benches/column_bench.inc adds column_if, the
level control and the bias generator, and stands the other 60 pixels in as groups of their
blocks with every device count multiplied (benches/stand_in.inc, written by tools/stand_in.py
from ip/): 60 photoreceptors in parallel, lit at the background, drive A1 and A2 groups of 20
pixels at three strap nodes, and 60 differencer amplifiers, held in reset at vref, feed 60 pairs
of comparators. The bias lines ib_pr, ib_sf, ib_diff and ib_cmp carry 60 tiles of the extracted
tile's wiring as extracted before the sleep cuts were drawn (22, 41 and 40 fF a tile on ib_sf,
ib_diff and ib_cmp), their couplings to each other and to en as capacitors between the lines. The straps are 64 Ohm and 0.5 pF over the column
in three segments of 21 rows, the slice hanging at the last node. Each column line carries 1 pF besides the slice's own wire, and
each row line 0.2 pF. Until the tile was drawn the live pixels were rows 0, 21, 42 and 63, each
an extracted chan_core with the schematic handshake.

The controller's RTL runs in Icarus through d_cosim. benches/column_cosim.sv wraps it with the
four live rows at their addresses and every other req_n high, a 10 MHz clock that stops while en
is low, a reset for the first microsecond, and a receiver that raises ev_ready two clocks after
ev_valid and writes each accepted event to events.txt. adc_bridges at half the supply carry
req_sense, any_sense, con_sense, coff_sense and en to it, and dac_bridges with 2 ns edges drive
the inputs of the row and column drivers, so every line is driven by transistors.

.. list-table::
   :header-rows: 1

   * - Time
     - Scenario
   * - 0 to 10 us
     - supply ramps with en low and the clock stopped
   * - 20 us
     - en rises, crst holds for the bench's power-up count of 1000 clocks
   * - 200 us
     - rows 60, 61, 62 and 63 in turn, each alone: light x1.2, x0.8, x1.05, x0.95, 30 us a window
   * - 680 us
     - rows 61 and 62 together, x1.2 and x0.8
   * - 710 us
     - all four rows x1.2
   * - 740 us
     - row 61's light rises threefold in 30 us (window of 100 us)
   * - 840 us
     - en low for 60 us, clock stopped
   * - 900 us
     - wake, crst released 200 clocks later, 130 us with no step
   * - 1030 us
     - row 62 x0.8, end at 1060 us

benches/column_score.py opens a window at each edge of en and where each light change starts. A
window in which a pixel's light changed by 10% or more needs an event of that row with the
matching polarity and none of the other; an event from any other row fails it, and a window
with no such change needs no event. errors counts failed windows. The script also prints
lost_requests (falls of a row's req_n with no event of that row), the longest time a row's ack
is high (handshake_max_us), the longest wait from req_n falling to ack falling
(request_wait_max_us) and the shortest time between two events of one row. For the last wake it
prints wake_settle_us, the time from en rising until a1 and a2 of the four live pixels stay
within 30 mV of their levels 100 us after crst's release, and wake_events, the events in those
100 us. The deck prints the bench's supply current awake (160 to 195 us) and asleep (870 to
899 us) and its time points.

Co-simulation
~~~~~~~~~~~~~

* The first d_cosim deck, a toy with a clock inside Icarus, printed "Error: time reversal ... in
  Icarus Shim VPI", and signoff voids a run on any ngspice error. d_cosim runs Icarus up to each
  accepted time point. When the controller's output falls inside a step longer than the model's
  delay, d_cosim cuts the step back to that output, and ngspice's retry can land before it.
  The decks now keep every analog step shorter than the delay (0.29 us against 300 ns in the
  column bench, 0.95 us against 1 us in the dark start). No run has printed the error since.
* adc_bridge gives an unknown output between in_low and in_high, which turned the RTL's
  counters to x in a toy run. Both thresholds now sit at half the supply.
* In a d_cosim port list the first node is the vector's most significant bit.
* Each handshake waits for two of the controller's delayed outputs (ack, then cack), so the
  bench's handshake figures include about twice the delay: handshake_max_us read 1.40 us with
  200 ns of delay and 1.60 us with 300 ns at tt and 10 nA. Extrapolated to no delay, the
  column's own cycle would be about 1.0 us; no run was made without the delay. ack and cack are delayed alike, so their order is kept.

Time points and run time
~~~~~~~~~~~~~~~~~~~~~~~~

A 300 us slice at tt and 10 nA (power-up, wake and two events) was counted first. The
clock inside Icarus forces no analog time point. In quiet stretches the count follows the
maximum step (5.3 points a microsecond at 0.19 us, 265 in a 50 us slice). Each event with its
handshake took about 3,700 points with the channel's tolerances (reltol 1e-4, chgtol 1e-18), and
the slice took 464 s, 42 ms a point. With reltol 1e-3 and chgtol 1e-15 it took 3,044 points and
151 s, and with KLU as well 3,027 points and 95 s, about 520 points an event. Events and
handshake times agreed within 2%. Gear integration took more points (3,107 against 2,129 at a
0.49 us step). The column decks therefore set ``reltol=1e-3 chgtol=1e-15 klu`` for themselves.
KLU gave the single channel's step bench nothing (83 s against 84 s), and the other benches keep
the configuration's options. The column decks later dropped KLU again, because with the
followers biased through sleep it made the solution jitter and the runs four times longer (Bias
lines at wake).

The column's six runs (tt at 1 nA and 10 nA, the other corners at 10 nA) each took 13,900 to
14,400 time points and 8.9 to 12.2 minutes (ss_cold the longest) in the clean-clone CI run at
commit 64c9bfa, 57.6 minutes in all, on a machine running eight simulations at once. The
ss_cold run is over the plan's 10 minutes for one run. Its figures:

.. list-table::
   :header-rows: 1

   * - Corner, background
     - errors
     - events
     - lost requests
     - handshake_max_us
     - request_wait_max_us
     - event_spacing_min_us
     - supply awake, asleep (uA)
   * - tt, 1 nA
     - 0
     - 18
     - 0
     - 1.60
     - 4.07
     - 12.6
     - 25.9, 4.14
   * - tt, 10 nA
     - 0
     - 18
     - 0
     - 1.60
     - 7.45
     - 12.4
     - 26.0, 4.25
   * - ss_cold, 10 nA
     - 0
     - 18
     - 0
     - 1.60
     - 5.49
     - 12.6
     - 24.8, 4.14
   * - ss_hot, 10 nA
     - 0
     - 18
     - 0
     - 1.60
     - 5.59
     - 11.8
     - 26.3, 4.19
   * - ff_cold, 10 nA
     - 0
     - 17
     - 0
     - 1.60
     - 7.35
     - 13.6
     - 26.1, 4.32
   * - ff_hot, 10 nA
     - 0
     - 18
     - 0
     - 1.60
     - 7.55
     - 13.4
     - 26.3, 4.41

At ff_cold the threefold rise gave two events, elsewhere three. The longest wait is a row served
fourth in the window where all four pixels fire.

With the live pixels as the extracted slice (rows 60 to 63) and the smaller comparators, in the
clean-clone run at commit 9237b9c, every run again gave errors 0 and no lost request, with 17
events (18 at ss_hot, where the threefold rise fired three times and elsewhere twice),
handshake_max_us 1.60, request_wait_max_us 4.20 to 7.48 (ff_hot), event_spacing_min_us 13.2 to
16.2, and 14,100 to 14,800 time points in 8.4 to 12.0 minutes a run (55.9 minutes in all, ff_hot
the longest). The supply figures moved by under 0.1 uA, except awake at ff_hot, which read 27.4
against 26.3 uA. The slice's own coupling between neighbours and to the column lines did not
change the count of time points. In those runs the stand-in held one photoreceptor and 60
pixels' preamps but not their followers, differencers and comparators, so the supply figures
were the bench's, not a column's (Bias lines at wake gives the figures with the full stand-in).

CI time
~~~~~~~

Adding the column's runs took the clean-clone ``bash .ci/run`` from 32.6 minutes to 46.7 minutes
(2,799 s wall, 308 CPU-minutes, at commit 5e5ba94). Two bench changes brought it back:

* The step bench's quiet stretch before the step was 2 ms at 0.2 us steps, 27,800 time points a
  run at 10 pA. It is now 0.3 ms at 1 us steps, 4,300 to 7,900 points. The channel starts from
  its operating point with en high, so only diff settles before the step, and the 2 ms window
  after the step is unchanged. At tt the figures moved by at most 0.2 us of latency and 0.01 mV
  of pedestal (213.15, 5.844 and 3.143 us at 0.2 us steps against 213.34, 5.845 and 3.142 us).
  drift_mv now covers 282 us (0.0007 to 0.0013 mV at tt).
* The function scenario (function, local_range and function_mismatch) runs at 1 us steps instead
  of 0.5 us. Its rows were met at tt on every background and sample in a run made while changing
  it.

In the clean-clone run at commit 64c9bfa, ``bash .ci/run`` took 33.6 minutes (2,016 s wall, 216
CPU-minutes), still over the 30-minute aim. The channel's rows took 24.9 minutes and its planted
faults 7.1 minutes. The runs added up to these minutes, eight at a time: column 57.6, threshold
39.0 (60 runs), step 38.9 (60 runs), function 19.7 (17 runs), local_range 11.4, gain 7.5, and
under 4 for each of the rest. The faults' long pole is the model bench, which c2_two_units_model
reruns at every corner, about seven minutes a corner.

With the pixel tile drawn and the column bench on the extracted slice, the clean-clone
``bash .ci/run`` at commit 9237b9c took 29.6 minutes (1,777 s wall, 178 CPU-minutes): the
channel's rows 22.3 minutes, its faults 5.4 minutes, and signoff/crossed.toml and
signoff/pixel.toml about a minute each. The clean-clone run at commit 904643e, with the same
circuits and benches, took 40.5 minutes (2,432 s wall, 244 CPU-minutes): the channel's rows 31.3
minutes, its faults 6.6 minutes, and each of the column's runs 10.7 to 12.4 minutes. The CPU time
of the same work rose by a third between the two runs, so the machine's own pace sets whether CI
stays under 30 minutes.

With the column's bias lines held through sleep, the stand-in's 60 pixels of bias devices and the
column decks on the default solver, the clean-clone run at commit fe19dd3 took 30.0 minutes
(1,798 s wall, 182 CPU-minutes): the channel's rows 21.5 minutes, its faults 6.2 minutes, and
each of the column's runs 10.9 to 11.9 minutes (69 minutes in all). The clean-clone run at commit
efb7e65, which changes only documents and comments since fe19dd3, took 33.7 minutes (2,023 s wall, 230
CPU-minutes): by run folder the column 91.5 minutes (14.7 to 16.0 a run), threshold 33.1, step
26.8 and function 16.4.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

* A threefold step at 1 nA and 10 nA fired once. The photoreceptor settles within the latency,
  so the reset takes in the whole change and nothing is left to report. The bench now raises the
  light threefold in 30 us, faster than the refractory time lets the pixel report: 3 events
  12.4 us apart at tt and 10 nA.
* The first dark start stepped the pixel at 4 times the replica by x0.8 and then x1.2 and missed
  the second window's ON event. At 10 pA its OFF event came 63 us after the step, when the
  photoreceptor had made only about half of the change, so the reset stored a level about 12%
  above the final one. The x1.2 step then moved diff by only about 6% from it. That is the
  pixel's proper behaviour. The dark start now steps x1.2 and then x0.8, as the function
  scenario does.

Power-up at 10 pA
~~~~~~~~~~~~~~~~~

benches/column_dark.sp starts the column at tt and 10 pA with the pixels at 1/4, 1, 1 and 4
times the replica and the controller's own power-up count of 5 ms, then steps rows 0 and 63 by
x1.2 and x0.8, 2 ms a window (``make column-dark``). In its run with the deck as committed at
ada2783, no event came before the first step, both windows were met (four events), and it took
418 s for 12,975 time points. A scratch copy of the deck with the bench's 100 us count gave 16 events in the wake interval (6 ON
from row 63 from 163 us on, 10 OFF from row 0), and row 0 then missed both windows while it
was still settling: 3 failed windows, one lost request, 1,080 s. This is finding 24's failing
case, and the power-up count closes it. It is a run at one corner, not a row.
With the followers biased through sleep and the default solver (commit fe19dd3), the same run
again gave no event before the first step and both windows met (four events, no lost request),
in 440 s for 13,065 time points.

Bias lines at wake
~~~~~~~~~~~~~~~~~~

A column fired at every wake. In sleep bias_gen pulled ib_sf to vss and ib_diff and ib_cmp to
vdd, and at wake each 100 nA reference alone had to bring back a line that carries 64 pixels'
gates and the line's wiring, several pF. Until the lines returned, the followers were starved and
the differencers and comparators had no bias, and crst released the column 20 us after en while
they were still on their way. Every pixel of a column sees the same, so a wake can give a burst
from the whole column. The channel's wake bench and the tile's wake row have one pixel on the
lines, and the column bench's stand-in put only photoreceptor, A1 and A2 on the level straps, so
none of them showed it.

The column bench now stands the other 60 pixels in with their followers, differencer amplifiers
and comparators (Column bench above), and four rows in signoff/channel.toml hold its last wake to
the wake rows' limits: column_wake_settle and column_wake_quiet at 10 nA at every corner, and
their _typical twins at 1 nA at tt, on the runs that the column rows already make. The first run
on the landed design, at tt and 1 nA with 400 us of sleep before the wake (commit 130ed70), gave
wake_settle_us 53.5 and wake_events 4: rows 60 to 63 fired ON 27.2 to 32.6 us after crst's
release, and that window counted as one error.

The lines now keep their voltage through sleep, and each pixel cuts its own branches instead:

* bias_gen has no sleep switches on ib_sf, ib_diff and ib_cmp. Their references flow through the
  diodes in sleep, as they flowed through the switches before.
* The photoreceptor's follower stays biased through sleep, as the architecture's power table
  counts it (0.2 uA a pixel asleep), so pr keeps its level as well as pd.
* Each comparator's mirror, sink and gain device stand on a foot switch (gate en).
* The differencer amplifier's tail is cut by xcut (gate sleep) between xtail and the pair. A foot
  switch does not do there, because the sleep clamp ties diff to vref and would draw the tail
  current through xinn into vref, 200 nA a pixel. We saw this on reading the schematic, after the
  first foot had been drawn, and replaced it before any run.

Every cut sits on the branch side of its bias device, not between the device and its rail. The
bias device then only loses its Vds in sleep, and its gate charge barely moves at wake. On a
scratch deck of 128 comparators on one 100 nA diode at tt, a switch between vdd and the bias
devices kicked vbp_cmp by 182 mV at wake and left 32 mV after 20 us. A switch between xtail
and the pair, which leaves xtail as the foot does, kicked it by 17 mV with en's coupling to the
line (-37 mV without) and left 0.7 mV (2.0 mV) after 20 us.

The first cut also opened the follower's sink in sleep (XMcut, gate en, between pr and XMsk's
drain) and did not stand. In the clean-clone run at commit 673a2c5, function_typical failed at
10 pA and local_range at k = 1/4 at every corner, with ON events in the power-up window (40 to
400 us) and, at ss_cold, a missed OFF event. Both scenarios start from a supply ramp with en low,
and the cut let pr float until en. With the follower biased through sleep, local_range at
k = 1/4 and 1 nA gave no failed window at any of the five corners, and function at 10 pA none at
tt, ten mismatch samples included (signoff sim at commit fe19dd3). The sink cut also made the
sleep hard for ngspice at 10 nA: at ss_hot 24 time points a microsecond against 3.5 awake, and the
column's run at ff_cold did not finish within 75 minutes.

With the follower biased, the column bench then ran past 75 minutes at ss_hot and ff_cold. The
cause was the KLU solver, which the column decks had set for speed (Time points and run time).
In a 100 us slice of the column from power-up at ss_hot and 10 nA, the steady stretch after en
took about 230 points every 10 us against the 34 that the 0.29 us step gives, each point took
about 26 Newton iterations, and a quarter of the points were rejected. The solution jittered from point to
point by 40 to 55 uV (standard deviation) on a2, fg and diff of one live pixel and by 10 mV on
the floating node between its OFF comparator's two NOR pull-ups. Which pixel jittered, and whether a deck ran slow
at all, turned on femtofarads of wiring: the same deck with the sink cut put back into this
layout's netlist was as slow over its first 40 us. Looser LTE control (trtol 20), a higher iteration limit (itl4 30),
Gear integration, tighter tolerances and 1 GOhm on the NOR nodes did not help, and abstol 1e-11
cut the points by a third. The default sparse solver took 711 points and 40 s for the slice against 2,561 points
and 376 s with KLU, with the voltages of the chain, the lines and the loops at 40 and 99 us
within 0.1 mV of each other. The column decks now use the default solver.

Results, column bench (extracted slice, schematic level control, bias generator and line
interface, controller's RTL), signoff sim at commit fe19dd3, six runs at once, 695 to 735 s and
14,131 to 14,935 time points each. The clean-clone ``bash .ci/run`` at that commit printed the
same figures:

* errors 0, no lost request and no event in the 100 us after crst's release at tt (1 nA and
  10 nA), ss_cold, ss_hot, ff_cold and ff_hot
* wake_settle_us 9.30 (ss_cold), 10.22 (ff_cold), 10.25 (ss_hot), 10.44 (tt, 10 nA), 11.68 (ff_hot)
  and 12.10 us (tt, 1 nA), with crst released 20.45 us after en
* supply 79.2 to 83.1 uA awake and 21.0 to 22.1 uA asleep, bench references and line interface
  included. Asleep is 10.5 uA more than with the sink cut (10.5 to 11.5 uA), the 65 followers'
  sinks. Each carries 153 to 168 nA in a review deck, not 100 nA, because bias_gen's diode (w=1
  l=4) is not of the sink's geometry (w=2 l=8). The architecture's power table gives 13 uA for 64
  pixels asleep (pending as column_sleep_current).

The channel's wake (wake bench, 400 us asleep) is 1.39 to 2.43 us (ss_hot) against 2.08 to 2.88 us
in the landed design, with no event, and its supply awake 5.80 to 6.04 uA and asleep 3.71 to 3.87 uA with the
bench references, 2.14 to 2.26 uA without (signoff sim at commit fe19dd3).

The column's wake_settle (9.3 to 12.1 us) stays well above the channel's (1.4 to 2.4 us). We
expect it comes from the level loops with 64 pixels on their lines, not from the bias lines. In an
earlier short run the slowest output was a2 of the pixel at 1/4 of the replica. We did not look
further into it.

Wake after a long sleep
~~~~~~~~~~~~~~~~~~~~~~~

The results table gave the stretch wake row (5 us) as met with no sleep length, but the wake bench
sleeps 400 us. In sleep the level loops' OTAs have no tail and the held driver gates leak through
their transmission gates (design review row 41). A scratch copy of the wake bench with 20 ms of
sleep in place of 400 us, at ff_hot and 1 nA (signoff sim at commit ba5f891, schematic bias
generator and level control, extracted core), gave wake_settle_us 7.34 and no event: the 20 us
wake row holds, the stretch row fails. The README's table and design review row 41 now say so,
and the fix stays pending as review_gate_leakage. The scratch deck is not kept in the project.
