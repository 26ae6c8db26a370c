Temporal-contrast pixel channel: datasheet
==========================================

The channel is one pixel of an always-on, duty-cycled event imager in SKY130. It watches the
photocurrent of its photodiode and gives a full-swing pulse on ``on`` when the light has risen by
about 11% since the last reset, or on ``off`` when it has fallen by about 10%, from 10 pA to
10 nA of background. Reset is an input, driven after each event by whatever reads the events.
The channel sleeps with ``en`` low and wakes within a few microseconds. It is built
on 1.8 V devices with the kit's MIM capacitors and runs from 1.62 to 1.98 V over 0 to 70 C.

How it works
------------

A feedback log photoreceptor turns the photocurrent into a voltage ``pr`` of about 31 mV per
e-fold. Two preamplifiers (A1, A2) amplify it by about 1.6 each. Each is a weak-inversion PMOS
input over two stacked weak-inversion diode loads, so its gain does not follow its current. Their
sources sit on two lines (``vldc1``, ``vldc2``) that a replica of the same chain, lit by the
background, holds so that the replica's A1 and A2 outputs stay at their set points. A pixel at
the background therefore sits at the set points too, and a pixel at 1/4 to 4 times the background
stays inside the preamps' range. A capacitive differencer (C1/C2 = 14, amplifier referenced to
``vref``) amplifies the change of A2's output since the last reset by about 12.5, and two
comparators fire when ``diff`` passes ``von`` (ON) or ``voff`` (OFF). Light up makes ``diff`` fall.

Because the replica sees the background, a change of the whole scene moves the lines with it, and
no event comes out: the channel reports light that changes against the background, not the
background itself. The photoreceptors stay biased while the channel sleeps, so a wake does not
disturb them.

::

    pd ──► PHOTORECEPTOR ─pr─► A1 ─a1─► A2 ─a2─┤C1├─fg─► DIFFERENCER ─diff─┬─► COMPARATOR ON  ─► on
                                │         │            (amp to vref, C2,      └─► COMPARATOR OFF ─► off
                              vldc1     vldc2            reset switch)
                                ▲         ▲
    pd_rep ► PHOTORECEPTOR ─► A1 rep ─► A2 rep         LEVEL CONTROL: each replica output is held
                                └─OTA1    └─OTA2        at its set point by an OTA that drives the
                                  ─►DRV1    ─►DRV2      gate of a PMOS line driver on its line

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - pd, pd_rep
     - inout
     - pixel and replica photodiode cathodes; the replica's photodiode sees the background
   * - en
     - in
     - enable, active high; low cuts every bias current but the photoreceptors'
   * - rst
     - in
     - differencer reset, active high; the benches pulse it for 2 us, 1 us after each event
   * - on, off
     - out
     - events, active high, full swing; held low during reset and sleep
   * - ib_pr, ib_diff, ib_cmp
     - in
     - 100 nA each, drawn out of the pin
   * - ib_sf
     - in
     - 100 nA into the pin
   * - ib_a1, ib_a2
     - in
     - 300 nA into the pin; the pin's voltage is the set point of A1 (A2)
   * - ib_lc
     - in
     - 500 nA into the pin, for the two level OTAs
   * - vref, von, voff
     - in
     - differencer reference and comparator thresholds

The drawn core, chan_core, also brings ``pr``, ``a1``, ``a2`` and ``diff`` out as test pins.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply (V)
     - 1.62
     - 1.8
     - 1.98
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - Background photocurrent, replica (A)
     - 10 p
     -
     - 10 n
   * - Pixel over replica photocurrent
     - 1/4
     - 1
     - 4
   * - Photodiode capacitance (fF)
     -
     - 60
     -
   * - vref (V)
     -
     - 0.6
     -
   * - von, voff (V)
     -
     - 0.495, 0.705
     -
   * - Reset pulse (us), as tested
     -
     - 2
     -

The figures below hold with the bench's photodiode (60 fF, 0.5 pA of dark current at 70 C
halving every 7 C), bias currents from sources with a 100 MOhm shunt, reference voltages through
10 kOhm, en and rst through 1 kOhm with 5 ns edges and 10 fF on each output.

Electrical characteristics
--------------------------

.. include:: datasheet_table.rst

Unmet and open figures
----------------------

* The noise margin is below the project's own aim of five sigma between a 5% step and the
  threshold at the hot corners (see the table). The chain's volts per unit of contrast nearly
  double from the cold to the hot corners, so a fixed threshold leaves little room there. The
  estimate is from ``.noise`` on the blocks, because ngspice devices are silent in transient.
  The comparators sized for offset load ``diff`` less than the first ones, which widened the noise
  band on ``diff`` and took the worst margin from 2.53 to 2.24 sigma. It stands in the project's
  pending list.
* The pixel tile (chan_core with its handshake, 102.9 x 64.0 um) is about four times the
  1,600 um2 it was meant to fit. The blocks alone take about 2,420 um2 in the present drawing
  style (design notes, Pixel tile).
* Supply current is a specification row at tt only (bench references included). The table's
  figures at every corner come from separate runs of the same bench.
* The threshold against background and for a pixel off the background comes from the model only.
  The transistor threshold bench runs at 1 nA and tt.

Curves
------

.. figure:: datasheet_step.png

   Response of ``diff`` to a +20% step of the pixel's photocurrent at three backgrounds (tt,
   extracted core, the step bench in run E). The event comes once ``diff`` falls below ``von``.
   The bench pulses ``rst`` 1 us after each event, which returns ``diff`` to ``vref``. At 10 pA
   the photoreceptor is still settling then, so ``diff`` falls again but stays above ``von``.

.. figure:: datasheet_gain.png

   Gain from ``pr`` to ``diff`` against background at each corner, from the extracted core (gain
   bench) and from the model with its parameters from the same corner (model bench), both in
   run E.

.. figure:: threshold_sweep.png

   ON and OFF thresholds against background from the model at each corner. The table, also for
   pixels at 1/4 and 4 times the background, is in the threshold sweep (doc/threshold_sweep.rst).
   Below 10 pA at 70 C the dark current takes part of each step, and the thresholds rise.

.. figure:: datasheet_local_range.png

   A1 and A2 of a pixel away from the background, with the replica at 1 nA, at each corner
   (extracted core, operating points from the model bench in run E). The shaded band is the
   range of 1/4 to 4 times the background that the local_range row covers.

.. figure:: pixel_layout.png

   The pixel tile as drawn (Magic, the kit's device generators): chan_core with the handshake
   right of the comparators, the line channel below and the column's lines at both edges.

The model
---------

A Verilog-A model (model/channel_model.va, compiled by OpenVAF with ``make model``) covers the
photoreceptor, A1, A2, the level control, the differencer and both comparators, with ``rst`` as
an input. Each block is a smooth function reached through a first-order lag:

* photoreceptor: ``pr`` is a cubic in the log of photocurrent plus dark current, with a time
  constant that falls as a power of the current,
* preamp: the output is a cubic in the difference between its input and the line, whose level
  and slope move with the log of the background,
* level loop: the line moves until the replica stage's output sits at its level,
* differencer: ``diff = vref + offset + pedestal - gain (a2 - a2 at reset)`` once ``rst`` falls,
* comparator: a tanh of 1 mV width about its offset, held low during reset.

The model bench (benches/model.py) fits every parameter at each corner to runs of the extracted
core in the same sign-off run: operating points of the whole channel with the pixel from 1/10 to
10 times the replica at six backgrounds, the gain bench's own 2% step at 10 pA, 1 nA and 10 nA,
a step of the whole scene, and a run with ``a2`` forced for the differencer and both comparators.
It then runs the model through the gain bench's stimulus. The model does not cover the wake from
sleep, the power-up, leakage on the differencer's floating node, noise or mismatch.

Using the channel
-----------------

* Allow about five photoreceptor time constants of the darkest pixel (Cm n UT / iph with
  Cm = 72 fF, about 50 us at 0.25 nA) between power-up and the first reset release.
* The reset switch on ``fg`` opens alone, and the comparators and the dummy follow tens of ns
  later. The pedestal is trimmed by the dummy switch's length on the mean over mismatch samples
  of the extracted core. A change to the capacitor array, the hold wiring or ``a2``'s wiring
  moves it.
* The replica stays schematic in this release and carries the pixel's extracted photoreceptor
  and ``a1`` wiring. A replica drawn elsewhere should be drawn like the pixel's photoreceptor and
  A1.
* Each level line has a PMOS driver whose gate keeps its voltage through sleep, so one level
  control serves the channel or a column of 64 pixels; the column's level loops keep 93 deg of
  phase margin or more (column_loops, blocks with a stand-in for 63 pixels). The drivers' gate
  preset draws 1.5 uA through sleep.
* The bias lines of a column keep their voltage through sleep, and each differencer amplifier
  and comparator cuts its own branch, so the lines are ready when ``crst`` releases the column.
  The photoreceptors' followers stay biased, which the column's current asleep includes.
* Keep ``rst`` high for at least 1 us after ``en`` rises. At wake each comparator's gain stage
  dips for about 0.6 us, and only ``hold`` keeps it off the outputs (seen in a deck of the
  design review, not in a sign-off bench).
