Design notes
============

These notes keep each design failure met while building the first cut of the channel, with its
cause and the fix. Figures are from schematic simulations in ngspice through ``signoff sim``.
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
* The pedestal is now under 1 mV in the differencer's own bench and -0.9 to -2.8 mV in the
  channel (step bench). The differencer amplifier's random offset (sigma 2.6 mV, 30 samples at
  tt) adds to diff - vref, so a pedestal taken under mismatch will read higher.

Comparator
----------

* The first comparator sizing gave a random offset sigma of 7.3 mV. The pair is now two 5/5
  fingers a side (interdigitated) over a 1/12 mirror, for 2.4 mV.
* A 2/12 mirror recovered so slowly after an excursion that it kicked charge into diff during
  reset. The 1/12 mirror is the compromise between offset and recovery.
* A minimum-length PMOS in the output NOR leaked 29 nA at ff_hot, so its PMOS are 0.5 um long.
  The hold logic in chan_core was lengthened the same way.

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

The row stays open with its best figure. Two causes remain. The gain from pr to diff and the
photoreceptor slope both rise with temperature, so the chain's gain in volts per unit of
contrast nearly doubles from ff_cold to ss_hot, and a fixed threshold leaves little room at the
hot corners. At 1 nA about half of the noise power lies between the photoreceptor's bandwidth
(about 20 kHz) and the differencer's (about 1 MHz), so a pole before the comparators near
50 kHz would help. The replica's own noise can only be cut by a slower replica, which the
20 us wake does not allow with a continuous level loop.

Planted faults
--------------

Two of the plan's three faults are planted by patches in tests/faults/: C2 drawn as two units
(caught by the gain row) and the A1 level OTA with swapped inputs (caught by level_a1). The
third, an open C1 unit, needs the drawn core.
