Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second review of the plan later added cases R1 to R3. Each finding below gives
the failing case, its severity, the fix taken in this design and the test or run that covers it
here.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The quarter-scale DC mean cannot see the quantizer, the summer or the second integrator.
       A 2-level quantizer, an open x2 branch or a stuck dn leave the mean within 0.012% FS
       while in-band noise rises by 6 dB or more.
     - serious
     - The sine bench runs the transistor modulator in the OSR 32 mode at -6 dBFS at every
       corner and prints the rms tracking error of the sinc3-filtered bitstream against the
       filtered input.
     - ``sine`` bench, rows ``sine_track`` and ``sine_track_tt``. The slip in
       tests/faults/summer_lower_threshold.patch (lower threshold of the wrong polarity) was
       run once through the sine bench at tt, outside CI: 0.113% FS against 0.025% without it,
       so it fails ``sine_track_tt`` (0.05%) and ``sine_track`` (0.1%); the fitted lower
       threshold reads +0.40 V and fails ``threshold_lower`` too.
   * - DR2
     - Stability judged in the transfer phase only misses the hold phase, where the feedback
       factor is near 1 and the load is light, so the crossover is about twice as high.
     - serious
     - Both OTAs are measured in frozen hold and transfer networks with the loads of that
       phase, differential and common-mode loops, and the lower margin is printed. A switched
       capacitor across each integrator output in phase 1 brings the hold margin of the first
       OTA from 56 to over 70 degrees.
     - ``stability`` bench (double injection at each cut); tests of the loop-gain measurement
       on a known two-pole loop simulated in ngspice, and of the worse margin in both orders.
   * - DR3
     - A band of 0.1% of the value reached passes an OTA that settles only to 0.25% of the step.
     - minor
     - The band is +-0.2 mV and the transfer starts from x1 = 0; the bench checks that the
       step is about 200 mV.
     - ``settle`` bench; tests on synthetic tails with 0.15% (fails 40 ns) and 0.05% (passes).
   * - DR4
     - A slip in the OSR 32 resonator (reversed Cg, Cg ten times too big, osr32 inverted)
       moves the OSR 32 SNDR by 3 to 19 dB but not the DC or sine rows.
     - serious
     - The resonator gain g is fitted from the states of the running transistor modulator,
       signed, in both modes (see R1), for the model to take.
     - ``sine`` and ``modulator`` benches print ``osr32_g`` and ``osr128_g``; own rows bound
       both.
   * - DR5
     - Magnitudes hide a spread of signed offsets and negative slacks or margins.
     - serious
     - Offsets, slacks and margins are printed signed; error figures as magnitudes.
     - ``offset`` and ``ota_offset`` benches; tests of the signed margin.
   * - DR6
     - Nothing tied the decimator to pd.
     - serious
     - The decimator takes pd and waits 32 cycles after it.
     - Not built yet; listed in signoff/pending.
   * - DR7
     - Flicker noise and the current sources' thermal noise were left out of the noise
       budget.
     - serious
     - Cs1 = 5 pF, Ci1 = 10 pF, current sources and sinks 4 um long. The OTA noise is
       estimated from .noise across the Cs1 top plates and compared with 4kT/(Cs1 OSR).
     - ``noise`` bench at every corner, ss_hot included; own rows at the budget's 120%.
   * - DR8
     - An unpreset switched-capacitor CMFB and a slow bias make the common mode late.
     - serious
     - The CMFB control caps are preset in power-down, the bias lines have a start-up boost,
       and the loop is held in reset through the boost so that it starts with the OTAs
       biased.
     - ``wake`` bench at every corner with two releases; ``bias`` bench.
   * - DR9
     - About 560 transistors make a 288-cycle run too long for CI.
     - minor
     - The phase lines are driven by single inverters instead of kit cells with 15 fingers,
       and the power-down flop was dropped. The count is 630 against the budget of 500, but the
       288-cycle run takes 616 s of CPU at ss_cold, within the 12 minutes; both are in the
       README.
     - ``modulator`` bench prints ``modulator_cpu_s``.
   * - DR10
     - A regular-Vt NMOS passing vcm at ss_cold and 1.62 V does not conduct.
     - minor
     - Every switch at vcm is a transmission gate of low-Vt devices, the summer's bottom-plate
       clears included, because a low-Vt NMOS alone pulls a plate down to vcm with only about
       1 uA per um at ss_cold.
     - ``settle``, ``sine`` and ``summer`` benches at ss_cold.
   * - R1
     - The resonator's sign is set by the top-level wiring, which a block run of the first
       integrator drives itself.
     - serious
     - g is fitted from x1, x2, the input and the codes of the whole transistor modulator, so
       the top-level wiring is inside the measurement.
     - ``osr32_g`` and ``osr128_g`` rows.
   * - R2
     - Ideal loop coefficients in the model let a wrong summer (1:2:1) pass every row.
     - serious
     - a1, a2, the summer weights and both thresholds are fitted from the transistor
       modulator at each corner.
     - Own rows on the fitted coefficients.
   * - R3
     - No run measures the first OTA's offset, which adds straight to the input.
     - serious
     - A fixed-seed mismatch run of the OTA's input offset, 30 samples.
     - ``ota_offset`` bench, own row ``ota1_offset`` at a sigma of 2 mV.
