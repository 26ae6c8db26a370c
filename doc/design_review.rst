Design review
=============

The plan was reviewed before any circuit was designed, against the specification and its rows.
Each finding below was worked as a concrete failing case; the plan was fixed and no limit was
eased. A second review of the plan added one more case (row 11). The status column gives the
state of the first cut, from the schematic sign-off run named in the README.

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
       loops were designed showed a line loss of about 0.2 dB for the pair. model_gain is open
       (the model is not built).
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
