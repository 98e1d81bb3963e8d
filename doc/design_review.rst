Design review
=============

The findings below come from the design review, held in rounds: of the plan before design work
(cases R1 to R3 added later), of the plan for the model, the decimator and the layout (DR11 to
DR15), of the landed transistor modulator rerun on a clean clone (DR16 to DR20), of the plan
beyond the specification, that is simulation cost, the second-integrator layout and a
fourth-order mode (DR21 to DR28), of the landed second-integrator layout and cost cuts with the
next two work items (DR29 to DR44), and of the landed design at the crossings of the ranges and
after power-up (DR45 to DR47). Each finding gives the failing case, its severity, the fix taken
in this design and the test or run that covers it here.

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
       cause, traced under DR30.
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
   * - DR29
     - A 288-cycle modulator run cannot reach 600 CPU s by extraction alone, because its cost
       follows the device count: 949.8 CPU s at ss_cold with every finger a device (878 MOS),
       752.3 s with parallel fingers merged (672 MOS) and 605.8 s on the schematics (670 MOS).
       sdm_phases held 356 of the 670.
     - serious
     - The project's own extraction of both drawn integrators with parallel fingers merged,
       named by the ``extracted`` key of each drawn cell. A phase generator of its own gates (164
       MOS) met every phase row at every corner and at the crossings, but moved two rows of the
       model and the sine replay past their limits at ff_cold and was taken back, so the kit-cell
       generator stays (design notes, "Generator of its own gates").
     - ``modulator_cpu_s`` of the ``modulator`` bench at every corner; the phase rows at every
       corner and ``make crossings`` on the ``phases`` bench; LVS of both drawn cores on the
       merged netlists.
   * - DR30
     - The OSR 128 residual is not only the drawn core's: the schematics fit -8.28e-5 at
       ss_cold in the running modulator, while the forced-code run of the same netlists fits
       -2.34e-5. With a DC input the running fit's regressors move together in the limit cycle,
       so a term that the fit lacks can land on g.
     - serious
     - The term was found with a per-cycle loop of its own (DR34): a share of the previous
       cycle's DAC level that Cs1 still holds when it samples u, 1.2e-4 at ss_cold. Both fits take
       it as a regressor of its own, and the running fit prints its standard error.
     - tests/test_residual_terms.py; own row ``resonator_osr128`` at every corner, which stays
       on the pending list: the running fit on a quarter-scale DC record follows code-pattern
       terms of the limit cycle and cannot pin g to +-5e-5, while the forced-code fits stay
       within 1e-5 (design notes, "Previous DAC level read as a resonator").
   * - DR31
     - Each settle run simulated 5.15 us at a 0.2 ns step for one 45 ns transfer, twelve runs
       in CI.
     - minor
     - The transfer starts at 3.55 us, the first edge at which the bias lines are within 0.1%
       and both common modes within 3 mV at ss_cold and ss_hot, and the run ends at 4.08 us.
     - Settle rows of all three configurations at every corner, old against new within 0.6% of
       their margins (design notes, "Transfer start of the settle benches").
   * - DR32
     - The halves of the matched pairs in the second OTA's schematic carried different junction
       areas, an asymmetry that the layout was thought not to have.
     - minor
     - Every device of the five matched pairs carries the junction totals of its drawn device,
       read from the extraction. The drawn rows end on the n side, so the layout itself gives
       the folding and sink nodes of that side more diffusion (55.1 against 36.25 um2 and 17.4
       against 10.15 um2), and the schematic now carries that too.
     - ``stability`` bench at every corner.
   * - DR33
     - A machine here may have 2 cores. The landed CI took 288.6 CPU minutes, about 145 minutes
       on 2 cores against CI's limit of 120.
     - serious
     - The cuts of DR29 and DR31; CI is budgeted in CPU minutes.
     - ``.ci/run`` prints its wall and summed CPU time; the budgets stand on the pending list
       until met.
   * - DR34
     - A fit on the real-number model's records cannot show the residual, because with a
       constant input the model's x1 step lies in the span of the fit's regressors.
     - serious
     - tools/residual_terms.py runs a per-cycle loop with g = 0 and one candidate term at a
       time, sized from the forced-code run, and fits it as the modulator bench does. Only the
       previous DAC level reproduces the ss_cold residual.
     - tests/test_residual_terms.py, with planted g of 0 and +-1e-4 recovered within 1e-5 with
       the term present.
   * - DR35
     - A plain tracking row on the cascade cannot see a dead stage 2 or an error of the wrong
       sign.
     - serious
     - Gain and offset fitted out, the residual bounded by the ideal cascade's, and a row that
       D's residual is at most a quarter of V1's; a forced-code run of stage 2 prints k a3.
     - Fourth-order mode, not built yet.
   * - DR36
     - Stage 2 needs about 25 internal nets of sdm_modulator, and sharing them as they are
       draws current with order4 low and loads the phase lines.
     - serious
     - sdm_cascade wires the leaves itself, with gated phase buffers and cells of its own for
       stage 2.
     - Fourth-order mode, not built yet. The phase generator's drivers are kept at their sizes
       for today's loads, and stage 2 gets buffers of its own.
   * - DR37
     - The phase bench printed timeout_ns, p2d_delay_min_ns, boost_periods and
       powerdown_state_ok without rows, so a leaner generator could cut the timeout below the
       slowest comparator decision and pass.
     - minor
     - Own rows on all four: the timeout at least the comparator_decision row's 3 ns, the DAC
       select at least 3 ns after p1 falls, exactly 8 boost periods, and the power-down state.
     - ``phases`` bench at every corner and at the crossings.
   * - DR38
     - Comparing x1 and x2 of two closed loops within 1 mV fails on a flipped decision.
     - serious
     - The comparison is made open loop, with one forced-code schedule into stage 1 with and
       without stage 2.
     - Fourth-order mode, not built yet.
   * - DR39
     - Four cascade runs with stage 2 from the extracted second integrator would bring CI to
       at least 238 CPU minutes.
     - serious
     - Stage 2 from light cells of its own, its fault aimed at a short forced-code run, and the
       three model-fitting benches folded into one at the review before the fourth-order mode.
     - Fourth-order mode, not built yet. CI's summed CPU time is printed.
   * - DR40
     - Stage 2's common mode read from the 288-cycle run at a 2 ns step misreads the wake.
     - minor
     - Read it from a 0.5 ns wake run with both releases.
     - Fourth-order mode, not built yet.
   * - DR41
     - Every figure within a tenth of its margin cannot hold for a changed circuit, and some
       figures move inside their own seed or fit spread.
     - minor
     - Old against new within a tenth of the margin or within the figure's stated spread; a
       changed circuit is judged by its rows at every corner and at the crossings.
     - ``make compare`` table in the design notes, with the spread stated where it applies.
   * - DR42
     - The run budget was set at ss_cold, but ff_cold cost 11 to 17% more.
     - minor
     - The 288-cycle budget is read at the costliest corner.
     - ``modulator_cpu_s`` at every corner of the CI run, on the pending list until met.
   * - DR43
     - The sinc5's length and the outputs that the cascade row uses were undefined, and the
       OSR 32 digital g sat 8% above ff_cold's fit.
     - minor
     - The length is stated and the filter's g is set from the corners' fits.
     - Fourth-order mode, not built yet.
   * - DR44
     - The reset window followed the simulator's time steps: on the schematics at tt the
       forced-code run held the loop in reset two cycles longer than with the extractions.
     - serious
     - The counter's latches were enabled by the toggle and its NOR copy, which overlap for one
       gate delay at each edge, so one edge could set two latches. The forced-code schedule now
       waits for the release that a short run of the phase generator alone reads at each corner,
       and stops when the run's own release differs. The race itself stays in the kit-cell
       counter: the generator of own gates that removed it was taken back (DR29).
     - ``modulator`` bench at tt with ``--schematic``; own row ``boost_periods`` at every corner.
   * - DR45
     - At ff, 1.62 V and 85 C the idle boost gates leaked 0.4 uA into pbias, and OTA1's common
       mode read 21.3 mV at 2 us.
     - serious
     - 1 um low-Vt PMOS and low-Vt NMOS in each gate.
     - Rows ``ota1_cm_wake_fast_hot``, ``ota2_cm_wake_fast_hot``.
   * - DR46
     - No wait after power-up was given. A release 0.4 us after a 100 ns ramp of the supply and
       ibias left OTA1's common mode 97 to 183 mV off.
     - serious
     - Hold pd high 1 us after power-up.
     - Rows ``ota1_cm_powerup``, ``ota2_cm_powerup``.
   * - DR47
     - The 1 us wait missed with 2 pF on ibias: OTA1 read 22.2 mV at ff, 1.98 V, 85 C.
     - serious
     - Hold pd high 1.5 us.
     - Power-up rows at 1.62 and 1.98 V.
