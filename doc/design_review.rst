Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second review of the plan later added cases R1 to R3. A review of the plan for
the model, the decimator and the layout added DR11 to DR15, and a review of the landed transistor
modulator, rerun on a clean clone, added DR16 to DR20, and a review of the plan beyond the
specification (simulation cost, the second-integrator layout and a fourth-order mode) added DR21
to DR28. Each finding below gives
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
       both. The model takes g from its own forced-code run in each mode (own row
       ``model_resonator_osr32``). The planted fault summer_x2_weight (x2 weight 1 instead of
       2) moves the model's fitted weight and fails ``sndr_osr32``.
   * - DR5
     - Magnitudes hide a spread of signed offsets and negative slacks or margins.
     - serious
     - Offsets, slacks and margins are printed signed; error figures as magnitudes.
     - ``offset`` and ``ota_offset`` benches; tests of the signed margin.
   * - DR6
     - Nothing tied the decimator to pd.
     - serious
     - The decimator takes pd and waits 32 cycles after it.
     - Decimator bench (row ``cic_bench``): pd pulses of 1 to 200 cycles, osr32 changed while
       pd is high, first word against the full sinc3 window.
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
   * - DR11
     - Loop coefficients fitted from about 40 open-loop cycles with pseudo-random codes are
       fitted on clipped states, because x1 and x2 leave their swing within a few cycles.
     - serious
     - The forced-code run takes the codes of an ideal loop for the same stepped input, keeps
       only cycles with both states inside +-0.45 FS, and prints and bounds its rms residual.
     - Forced-code runs of the model, modulator and sine benches (tools/model_blocks.py), own
       rows ``model_fit_residual_osr128`` and ``model_fit_residual_osr32`` (0.5 mV) and
       ``model_fit_cycles``; tests/test_model_blocks.py fits clipped synthetic states, which
       must fail.
   * - DR12
     - Noise added after the a1 scaling with the input-referred variance gives a false fail,
       and $dist_normal with a sigma below 1 draws zero, a false pass of the stretch row.
     - serious
     - n1 is a1 times the input-referred noise, drawn as sigma * $dist_normal(seed, 0, 1000000)
       * 1e-6 or from an own Gaussian; a model test compares the added in-band noise with the
       noise bench's floor within 0.5 dB.
     - tests/test_model.py runs the model with and without n1 and holds the added in-band noise
       within 0.5 dB of sigma^2/OSR. The model bench repeats this at OSR 128 at every corner
       against the floor from .noise and kT/C (own row ``model_noise_added``).
   * - DR13
     - The quarter-scale DC gap sees almost only the ratio of input to DAC gain, so a model
       wrong in every parameter that sets the SNDR passes model_agreement.
     - serious
     - The sine bench replays its transistor run through the model's state equations and
       prints the rms error of x1 and x2 and the count of differing decisions, each with a row.
     - Replay in the sine bench (tools/sine.py) at every corner, own rows ``replay_x1_error``,
       ``replay_x2_error`` and ``replay_decisions``.
   * - DR14
     - A reference sinc3 of the codes from cycle 32 on counts earlier codes as zero, as a
       cleared decimator does, so an early first valid word still matches it.
     - serious
     - The reference takes the full window of 3R - 2 codes, a word whose window reaches before
       cycle 32 fails, the first strobe must come at the designed count, constant codes must give
       exactly +2^21, 0 or -2^21, and rst_n is also released with pd low and osr32 high.
     - Decimator bench (benches/cic_tb.sv, row ``cic_bench``) with every one of these checks;
       the planted fault cic_strobe_count (valid one strobe early) fails it.
   * - DR15
     - The model never drives up and dn high together, so a decimator that counts both as +1
       passes.
     - minor
     - The decimator bench forces up = dn = 1 on some cycles and checks that they count as 0.
     - Decimator bench, row ``cic_bench``; a copy of the RTL that reads both bits as +1 or -1
       failed it (not kept as a planted fault).
   * - DR16
     - The first OTA's noise was 192 to 206% of kT/C at OSR 128 against the budget's 120%,
       leaving 1.3 dB on the 86 dB row at ss_hot.
     - serious
     - Two more attempts (design notes, "First OTA noise"): degenerated sinks with a replica
       common-mode reference, a wider input pair at 400 uA, and gate pairs on the CMFB switches
       that the degeneration moved near 0.9 V. The estimate is 95 to 107% at OSR 128.
     - ``noise`` bench rows ``ota1_noise_osr128`` and ``ota1_noise_osr32`` at every corner.
   * - DR17
     - The DAC gain was 0.2% below the input gain at ff_cold, which alone made the fivefold rise
       of the sine tracking error over tt.
     - minor
     - Traced to the charge of the top-plate switches to the summing nodes, whose share into
       Ci1 follows the DAC code. It is a linear gain error of the three-level DAC and does not
       depend on the input (design notes, "DAC gain below the input gain"), so it stays and is
       bounded.
     - Own row ``integrator1_dac_ratio`` (0.996 to 1.004) in the ``sine`` bench at every
       corner.
   * - DR18
     - up and dn sat between logic levels in power-down, because the operating point left the
       comparators' SR latches between states.
     - minor
     - The comparator's reset buffer is a NAND with pwrup, so q is low in power-down, and the
       lower comparator's inputs and outputs are swapped so that its q is dn.
     - ``wake`` bench, own row ``pd_outputs_low`` at every corner; tests/test_wake_bench.py.
   * - DR19
     - ``make crossings`` called a script that did not exist, and the crossings were not rerun
       on the integrators and the whole modulator.
     - minor
     - tools/crossings.py runs the shortest bench of every block and the sine and wake benches
       at four crossings through ``signoff sim``; its figures are in the design notes.
     - ``make crossings``, outside CI; tests/test_crossings.py for its reading of the output.
   * - DR20
     - The summer's weights were single capacitors of other sizes than the unit, so the x1
       weight moved from 3.92 to 4.08 with the capacitor corner.
     - minor
     - Every weight is built from separate 50 fF units (15 a side), with every weight doubled
       so that the threshold is one unit.
     - Summer weight and threshold rows in the ``sine`` bench at every corner.
   * - DR21
     - The cancelled output of a 2-2 cascade spans +-19.01, but the plan gave it 5 signed bits,
       so 8 to 11% of the cycles at -6 dBFS would wrap.
     - serious
     - 6 signed integer bits and about 15 fraction bits for g, with the CIC registers sized
       from that word.
     - Fourth-order mode, not built yet. Its cancellation filter's self-checking bench with the
       +-19 extremes is planned with it.
   * - DR22
     - In the OSR 128 mode the running modulator showed a resonator gain of up to -1.4e-4,
       because Cg's free plate floated in phase 1 while osr32 was low and coupled x2 into the
       summing node through the open switch. A cascade that cancels with g = 0 would leak that
       error unshaped.
     - serious
     - The phase generator gives the resonator's vcm switches their own gate p2g, which follows
       p2d while osr32 is high and stays on while it is low, so the free plate sits on vcm in
       both phases. The project's row on the OSR 128 residual is tightened to +-5e-5.
     - ``modulator`` bench, own row ``resonator_osr128`` at every corner; ``model`` bench, own
       row ``model_resonator_osr128``; the ``phases`` bench flags p1g and p2g high together.
       The schematic runs at ss_hot confirm a small change (+1.8e-5 to -4.9e-6), but the
       residual on the extracted first integrator stays (-9.2e-5 at ss_cold) and has another
       cause, not found yet; the row stands on the pending list (design notes, "Resonator
       residual in the OSR 128 mode").
   * - DR23
     - The plan's options for 92 dB at OSR 128 give thermal floors of 93.0 to 93.3 dB, not the
       94 dB that the fourth-order mode needs.
     - serious
     - 92 dB stays a goal. It needs a floor of at least 94.5 dB at ss_hot, with power and
       settling shown on the schematic before the first integrator is redrawn.
     - Fourth-order mode, not built yet. The model's SNDR in that mode at every corner is
       planned with it.
   * - DR24
     - A drawn second integrator and a fourth-order mode would each add to every transistor run,
       which already took 411 CPU minutes in CI.
     - serious
     - A budget per run and for CI, met by fewer, wider fingers in the drawn cores, a 2 ns
       maximum step, a shorter power-down window in the wake bench and a shorter forced-code
       schedule (design notes, "Simulation cost").
     - CI prints its wall and summed CPU time; the modulator bench prints its transistor run's
       CPU time (``modulator_cpu_s``); ``make compare`` runs the long benches of an older
       commit beside the work tree.
   * - DR25
     - The fourth-order rows need the cancelled output and its sinc5, planned a step later than
       the cascade run.
     - minor
     - The cancellation filter's RTL comes with stage 2, and the cascade run's codes go through
       it in Icarus.
     - Fourth-order mode, not built yet.
   * - DR26
     - The stage-2 states reach 0.64 FS and 0.66 FS at -3 dBFS, not the 0.61 and 0.54 FS the
       plan gave.
     - minor
     - Figures corrected. Both stay inside the second OTA's swing of about 0.875 FS.
     - Fourth-order mode, not built yet. Stage 2's replay and swing limits are planned with it.
   * - DR27
     - The cascade's signal transfer is 2 z^-1 - z^-2, which a tracking reference must include.
     - minor
     - The input goes through the same transfer and sinc5 as the output.
     - Fourth-order mode, not built yet. The cascade's tracking row is planned with it.
   * - DR28
     - Once sdm_integ2 runs from its extraction, its file's other subcircuits, sdm_ota2 and
       sdm_cmfb2, are no longer defined for the benches that use them.
     - minor
     - benches/networks.spice includes cells/sdm_integ2.spice itself, and the model's network
       run takes both subcircuits from that file.
     - ``stability`` bench and the model's network run, with both integrators extracted.
