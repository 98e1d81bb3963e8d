Design notes
============

Each entry is a design failure met while building the blocks, with its cause and the fix. Figures
are from schematic simulations unless an entry says otherwise.

First OTA and integrator
------------------------

PMOS source unit in triode
   The first bias unit, pfet_01v8_lvt W=5 L=4 at 10 uA, needs about 0.45 V across it, and a
   folded cascode that keeps 0.35 V for it at 1.62 V left it in triode with a fifth of its
   output resistance. The PMOS unit is now W=20 L=4 (saturation near 0.25 V) and the NMOS unit
   W=10 L=4 (0.17 V), which costs gate area on the bias lines.

Folding node collapse while slewing
   With 220 uA in the tail and 160 uA in each PMOS source, a large step drew the whole tail from
   one folding node, which fell to 0.2 V and took 26 ns to recover. Each source now carries
   330 uA against a 300 uA tail, so the folding node never empties.

Settling too slow at ss_hot
   The first sizes settled in 50 ns at ss_hot. Wider vcm transmission gates alone gave little
   (48.5 ns with 400 um switches), so the OTA was the limit. A 300 uA tail and 180 uA cascode
   branches bring the settle bench to 36 ns at ss_hot on the schematic.

Transfers during the reset window
   With the phases running during the reset window, each transfer from Cs1 pushed charge into
   the clamped summing nodes, and at ss_cold the clamps left x1 at 0.1 V when the window ended,
   so the settle bench saw a 300 mV step. The phases are now frozen in phase 1 until reset
   falls, as in power-down.

Switch resistance at ss_cold
   With the phases frozen, the settle bench gave 39.3 ns at ss_cold, because the vcm switches in
   series with Cs1 are slow at 1.62 V. Code 0 now shorts the two bottom plates (one switch in
   series instead of two, with small gates to vcm for the common mode) and the top-plate
   switches are 80/160 um. The figure is 32 ns at ss_cold and 36.4 ns at ss_hot, which leaves
   little room for the extracted layout. The p2b line carries 1.2 pF of gates as a result, and
   its driver was resized from the gate areas.

Hold-phase margin
   In phase 1 the feedback factor is near 1 and the load light, and the first OTA had 56 degrees
   there. A 0.5 pF capacitor switched across the outputs in phase 1 only (0.1 pF for the second
   OTA) gives 68 degrees or more at every corner without loading the transfer phase.

Common mode dragged down at release
   The OTA tails mirror nbias, which stays up in power-down, so they draw current at once while
   the 50 pF PMOS line is still settling. The folding and summing nodes were pulled towards
   ground and the output common mode fell by 0.7 V. The integrators are now held in reset
   (outputs and summing nodes clamped to vcm, CMFB preset) until the bias boost ends, eight
   clock periods after release.

Slow common-mode refresh
   After the reset window the first OTA's common mode jumped by about 40 mV and was still 20.8 mV
   off at the wake bench's 2 us instant at ss_hot, because the refresh capacitors were a fifth of
   the control capacitors. They are now 200 fF against 500 fF, and the error is 9.3 mV. The
   second OTA kept a steady 14 mV offset from switch charge on its 100 fF and 25 fF capacitors;
   they are now 200 and 66 fF, with stronger output clamps.

Weak output clamps
   Transmission gates of 4 and 8 um could not hold the outputs at vcm against the OTA's current
   imbalance during reset, so the CMFB capacitors were preset 80 mV off. The output clamps are
   now 20 and 40 um.

Wide single devices do not scale like units
   A single wide finger carries up to 5% more or less than the same width of unit devices
   (narrow-width effect in the kit's models). Every mirror device is now drawn with fingers of
   the unit width.

Noise estimate at the wrong node
   Taken at the summing node, the OTA noise integrated to 10 GHz came out at 300% of kT/C,
   70% of it above 100 MHz. That noise does not reach the charge on Cs1, because the top-plate
   switch and Cs1 filter it. The noise bench now takes the noise across the Cs1 top plates. The
   estimate is 192% to 206% of kT/C over the corners at OSR 128, against the budget's 120%; the
   NMOS sinks (thermal and flicker), the input pair and the NMOS cascodes dominate. With kT/C
   the thermal floor is 89.4 dB below a -6 dBFS tone at ss_hot, which leaves about 1.4 dB over
   the 86 dB row once quantization noise is added. This was the first attempt at the noise.

First OTA noise, second attempt: degenerated sinks
   The noise breakdown at tt (schematic, ``signoff sim signoff/sdm.toml noise --corner tt``)
   gave the NMOS sinks 89% of kT/C (thermal 55%, flicker 34%), the input pair 64%, the PMOS
   sources 21% and the cascodes 22%. Each sink now has a poly resistor of 1 kohm in its source,
   and the common-mode feedback takes its reference from a replica of a degenerated sink unit
   (cmref) instead of nbias, because the feedback sets the output common mode to vcm plus the
   difference of cmc and its reference. The noise bench now counts the OTA's own resistors,
   which it had left out. The estimate fell to 138% at tt, but the settle bench gave 66 to 69 ns
   at ss_hot, with a tail of 0.3 mV that decayed over about 100 ns. Bypassing the degeneration
   nodes with ideal 50 pF capacitors and forcing ncas and pcas with ideal sources changed
   nothing, and a smaller drop (0.09 V) brought the settling back to 35 to 38 ns, so the tail
   was at first taken for a lack of sink headroom.

First OTA noise, third attempt: wider input pair and more current
   The input pair was widened to 640/0.5 um (near weak inversion, gm 4.8 mS at tt), the NMOS
   cascodes shrunk to the bias unit's length (less gate capacitance on the sink nodes), the
   tail raised to 400 uA with 44 source and 24 sink units, and the degeneration set to 86 mV
   (four 1.43 kohm units a side). The noise estimate is 95% to 107% of kT/C at OSR 128 over the
   four corners and the settling 13 to 26 ns (schematic runs below). The power rises by about
   0.4 mW.

   On the way, one version settled in 39.5 ns at ss_cold. A run that saved every node showed the
   slow part on the refresh capacitors of the common-mode feedback: with degenerated sinks, cmc
   and cmref sit at 0.85 to 0.96 V, and the minimum low-Vt NMOS switches that joined the refresh
   capacitors to them barely conducted at ss_cold, so the common mode settled with a time
   constant of about 30 ns and pulled the differential output with it. These switches and the
   preset switch are now transmission gates, and the same version settles in 26 ns at ss_cold
   and 25.6 ns at ss_hot. The slow tail of the second attempt had the same cause.

   ===========  ==========  ==========  ==========  =========  ==========
   Corner       noise 128   noise 32    settle      OTA1 PM    wake CM1 
   ===========  ==========  ==========  ==========  =========  ==========
   tt           101.1 %     96.4 %      16.8 ns     71.7 deg   1.0 mV
   ss_cold      94.6 %      90.1 %      26.2 ns     66.6 deg   5.1 mV
   ss_hot       102.4 %     97.7 %      25.6 ns     70.8 deg   8.7 mV
   ff_cold      106.8 %     101.7 %     13.4 ns     65.5 deg   6.5 mV
   ===========  ==========  ==========  ==========  =========  ==========

   The figures are from schematic runs of the noise, settle, stability and wake benches
   (``signoff sim signoff/sdm.toml BENCH --corner C``) on the commit that made this change,
   before the layout. The noise is an estimate from .noise and kT/C. With kT/C, the thermal
   floor at ss_hot is 91.1 dB below a -6 dBFS tone at OSR 128 and 85.1 dB at OSR 32.

DAC gain below the input gain
   At ff_cold the modulator's fitted DAC gain was 0.2% below its input gain (0.49765 against
   0.49864), which alone raised the sine tracking error from 0.014% to 0.059%. A forced-code run
   of the first integrator (a copy of the settle deck with held codes and a stepped input, run
   once at ff_cold on the previous OTA and not kept in the project) gave 0.49858 and 0.49775.
   With ideal references the gap grew (0.49715), with an ideal input source it shrank a little
   (a1 0.49838), with transmission gates on both DAC paths it stayed, and with the top-plate
   vcm switches made ideal it stayed. With the top-plate switches to the summing nodes made
   ideal, the two gains were equal (0.49856 and 0.49866). The cause is the charge that these
   large switches release when they open at the end of phase 2. Part of it goes to the summing
   node, and the share depends on the impedance behind Cs1, which is a PMOS to vrefp on one side
   and an NMOS to vrefn on the other for codes +1 and -1 and a short for code 0. The error
   therefore follows the code and acts as a DAC gain error, and it does not depend on the
   input, because the bottom plates sit at the DAC levels when the switches open. A
   three-level DAC stays linear under a gain error, so only the converter's gain moves (about
   0.04% FS at quarter scale, inside the DC-mean row). Half-size dummy switches on the summing
   nodes removed only a third of it (0.99896) and added capacitance to the summing node, so they
   were not kept. The ratio is held by the project row integrator1_dac_ratio (0.996 to 1.004),
   fitted in the sine bench at every corner.

Resonator residual in the OSR 128 mode
   The running modulator fitted a resonator gain of -7.0e-5 at ss_cold and -1.4e-4 at ss_hot in
   the OSR 128 mode, where no Cg is meant to act, and the project's row on it is now +-5e-5.
   The plan traced it to Cg's free plate, which floated in phase 1 while osr32 was low. The phase
   generator now gives the resonator's vcm switches their own gate p2g (p2d while osr32 is high,
   on while it is low), in the schematic and in the drawn core. That is not the cause of the
   figure on the drawn core. Runs of the modulator bench (`signoff sim`, quarter-scale DC):

   - schematic blocks at ss_hot with a 0.5 ns step: +1.8e-5 before the change (7819d40) and
     -4.9e-6 after it (0a9a66f), both inside the bound;
   - extracted first integrator at ss_cold: -7.0e-5 on 7819d40, -7.8e-5 on 48f9365 (the change,
     the second integrator drawn, the old fingers and settings), -9.2e-5 on f38eb89; at ss_hot
     -1.4e-4 on 7819d40 (its CI run) and -1.2e-4 on f38eb89;
   - four runs at ss_hot on f38eb89's extraction with Gear integration at 2 ns (which itself
     inflated the figure to -5.3e-4 with both integrators extracted): -6.7e-4 with the first
     integrator's coupling capacitances between x2 and its own signal nets removed, -6.7e-4 with
     the second integrator from its schematic, and -1.1e-5 with the first integrator from its
     schematic. The first integrator drawn with the old fingers (48f9365's extraction) gave
     -2.4e-4 in the same Gear run.

   So the residual is not the coupling of x2 into the first integrator's nets. The forced-code
   run of the same netlists fits -2.8e-5 at ss_cold and -2.0e-5 at ss_hot, inside the bound, so
   what the running modulator's fit takes for a resonator is a term that appears only in closed
   loop, correlated with x2.

Previous DAC level read as a resonator
   With a DC input the running fit regresses the x1 step on the code, x2, x1 and a constant,
   which move together in the loop's limit cycle. tools/residual_terms.py runs a per-cycle loop
   of its own with g = 0 and no noise, adds one candidate term at a time, sized by adding that
   term's column to the forced-code fit of a modulator bench run, and fits the loop as the
   modulator bench did. On the ss_cold run of 59bbefa with both integrators extracted (`signoff
   sim signoff/sdm.toml modulator --corner ss_cold`, running fit -9.20e-5):

   ========================== =========== ============ ==================================
   Candidate term             Size        Loop g       Transistor g with the term's column
   ========================== =========== ============ ==================================
   previous DAC level         6.21e-5     -1.24e-4     +1.07e-5
   previous x1 step           -1.19e-4    -2.00e-4     +1.07e-5
   code times x1              6.1e-6      0            -1.36e-4
   code magnitude times x1    1.45e-4     +1.2e-5      -9.5e-5
   x1 squared                 4.3e-5      0            -1.17e-4
   x1 cubed                   3.1e-3      0            -9.1e-5
   code magnitude             6.4e-6      0            -1.36e-4
   ========================== =========== ============ ==================================

   Only the previous DAC level (or the previous step, which is the same term in closed loop,
   because the step is about -a1 times the DAC level) reproduces the residual. It is a share of
   the previous cycle's DAC level that Cs1 still holds when it samples u. A scratch deck of one
   side of Cs1's sampling network (its input, top-plate, DAC and summing switches as drawn in
   the schematic, ideal phases, 100 and 50 ohm sources, not kept in the project) left 1.6e-4 of
   the previous DAC level on Cs1 at ss_cold, 3.5e-5 at ss_hot and none at tt and ff_cold: the
   re-tracking through the input and vcm switches has a time constant of about 5 ns at ss_cold,
   where the lvt switches at vcm have the least overdrive. The x1 step then carries
   a1 times that share of the previous DAC level, 6.2e-5 in the fit.

   The term is linear and leaves the zeros of the noise transfer at DC. With e = 6.2e-5 of the
   previous DAC level in the x1 step (in full-scale units) the loop gives
   NTF = (1 - z^-1)^2 / (1 - 2 e (2 z^-2 - z^-3)), so a cascade that cancels with
   (1 - z^-1)^2 leaks a second-order-shaped error of 2 e, about 1.2e-4 of stage 1's shaped
   noise. The model leaves it out. Both fits, the running one in tools/sdm_measure.py and the
   forced-code one in tools/model_blocks.py, now take the previous DAC level as a regressor of
   its own and print it as dac_memory. tests/test_residual_terms.py holds the loop with 6e-5 of
   the term and a planted g of 0 and +-1e-4, which the fit recovers within 1e-5, while the
   plain fit reads the term as a resonator.

   With that regressor the running fit reads +1.07e-5 +- 1.4e-5 at ss_cold and -5.2e-5 +- 3.8e-5
   at ss_hot (standard errors from the fit's residual, 13.5 and 31.4 uV rms), where it read
   -9.20e-5 and -1.153e-4 before. The forced-code fits read -5.2e-6 and -9e-7. At ss_hot the
   residual of the running fit is twice that at ss_cold, and other code-dependent terms (the
   code magnitude, code times x1) each lower it by a fifth while moving g by up to 1e-4. At
   ff_cold (same commit and run) there is no memory (the forced-code fit sizes it at 7e-7), the
   forced-code fit reads g = -8.2e-6 with a residual of 13 uV, and the running fit reads
   -1.57e-4 +- 1.0e-4 with a residual of 116 uV rms. That residual repeats with the limit cycle
   (up to +80 uV on the cycles that step x1 down from +200 mV) and none of the candidates above
   explains it. So a 256-cycle DC record cannot pin g to +-5e-5 at ss_hot and ff_cold, and the
   modulator bench prints the running fit's standard error beside it (osr128_g_error).

   The merged extraction alone, on the same phase generator at ff_cold, moved the running figure
   from -1.27e-4 to -1.54e-4 on netlists with the same devices, junctions and capacitors. With
   the phase generator of own gates at ss_cold (`make compare`, 8f9d958) the loop settles into
   a period-8 limit cycle with -1 codes, the plain fit reads -4.27e-4 and the fit with the
   previous DAC level -1.65e-4 +- 1.8e-5 (residual 9.4 uV rms). Adding the code of two cycles
   back moves it to -5.4e-5 and adding three cycles back to -1.7e-4, while the forced-code run of
   the same netlists fits -8.5e-6. Within one period the states take about eight distinct
   values, so the fit's g follows whichever code-pattern term it lacks, and its standard error,
   which assumes independent residuals, understates that.

   Three attempts are recorded on the row: the free plate of Cg held at vcm (above), the search
   in the extracted core with parts swapped for schematics and coupling removed (above), and the
   previous DAC level as a regressor (this entry). The row stood on the pending list until the
   CI run of a clean clone of 859ada3, where the running fit read 1.28e-5, 1.50e-5, -3.41e-5 and
   7.6e-7 at tt, ss_cold, ss_hot and ff_cold (standard errors 6.1e-5, 1.4e-5, 1.3e-5 and
   1.6e-4), so it left the list. The figure stays one draw of the loop's trajectory.

First-integrator layout
-----------------------

The core is drawn by layout/sdm_integ1.py, which writes build/gds/sdm_integ1.gds (`make layout`).
Figures in this section are from Magic's extraction of that GDS (`signoff extract` or the pex
check) unless an entry says otherwise. The settling row on the extracted core, from
`signoff sim signoff/integ1.toml settle` at each corner on commit 746a51b, is met with margin:

======== ================= ===============
Corner   Extracted (ns)    Schematic (ns)
======== ================= ===============
tt       16.77             16.23
ss_cold  27.57
ss_hot   26.86             25.21
ff_cold  12.55
======== ================= ===============

The schematic column is the same bench with ``--schematic``; it was run at tt and ss_hot only.

Full met4 sheets over the MIM units
   With met4 over the whole top plate of every unit, the extraction of the capacitor array alone
   added 437 fF across Ci1 and 216 fF across Cs1 on each side (4.3%), because Magic counts met4
   over capm as met4-to-met3 overlap. Met4 rows at a 4 um pitch still added 2.4% through their
   fringe. Each unit's top plate is now contacted by two met4 spines along its sides only, and
   the extra capacitance is 56 fF and 26 fF (0.5%).

Met3 bus beside a MIM plate
   A met3 bus 1.0 um from the plates of a test pair of units was flagged by Magic (capm.11, 1.34
   um from capm to other met3) although it was the plates' own net, while the kit's KLayout deck
   passed it. Every met3 wire that is not a plate, the vss ring and the buses included, keeps
   1.3 um from the plates.

Well taps on one side of wide PMOS rows
   The first switch rows had 20 um PMOS fingers with an n-well tap below them only, and Magic
   found p-diffusion up to 21 um from a tap (LU.3, 76 markers). Every n-well now has a tap strip
   on both sides of its rows.

Stripes extended into gate bars
   Source and drain stripes are carried past short islands so that every track of a row can
   reach them. In PMOS rows with their gate bars above the diffusion, the stripes of the 2 um
   islands ran into the bars of their own fingers, and LVS found x2p, x2n, x1p, vcm, p1b and p2b
   shorted. Short islands in those rows are now aligned to the bar side.

Trunk outside its bus
   The topn trunk above the array landed beside the end of its bus, which had been trimmed to
   the channel lines, so LVS found topp and topn each split in two. The buses are now extended
   to every trunk that lands on them.

Input-pair dummies kept as devices
   The first dummy fingers shared the common source diffusion and had their gates on vss, so
   LVS kept them as an extra nfet_01v8_lvt on common. Signoff drops only dummies whose drain,
   gate and source are one net. Each dummy is now a one-finger island 0.3 um from the pair, with
   every terminal on vss.

Block centred off the grid
   The switch block above the array was centred on half a unit plate (12.6025 um), which put
   its shapes on a 2.5 nm grid (x.1b in the KLayout deck). The centre is snapped to 5 nm.

Gate tracks short of the row
   The sink row's cmc and cmref gate tracks ended at their trunks, so the two islands beyond
   them had floating gates (LVS). Gate tracks now span their whole row.

Reference line across the capacitor band
   The cmref trunk that the OTA carries up from the CMFB rows was first placed at a fixed offset
   beyond those rows. Once the CMFB gained its PMOS gate pairs, it landed on the holdn trunk,
   and when moved it ran down over a control capacitor's top-plate tab, so LVS found cmref
   shorted to holdn and then to x1p. The trunk is now placed clear of the other trunks and
   starts above the capacitor band.

Every finger a device
   Magic lists every finger of a drawn transistor as its own device, so the first drawn core
   extracted as 526 devices and 671 capacitors against 75 in the schematic, and the modulator's
   288-cycle run took twice its schematic time. The OTA rows now use half as many fingers of
   twice the width (the tail 20 fingers, the sources 22 a side, the cascodes and sinks 12 a
   side), still interleaved A B B A where a pair must match, and the reset and top-plate
   switches have one finger where they had two and the summing switches four where they had
   eight, each twice as wide. The
   taller diffusion put parts of the switch rows beyond the latch-up distance of the tap rows, so
   those rows carry a tap column at each end and in every gap. The core now extracts as 318
   devices and 611 capacitors and measures 244 by 551 um. The settling row on the extracted
   core (`signoff run signoff/integ1.toml` on the work tree before the commit that brought the
   change) reads 16.52, 27.58, 26.74 and 12.00 ns at tt, ss_cold, ss_hot and ff_cold, against
   16.77, 27.57, 26.86 and 12.55 ns before.

Resistor implants
   The degeneration resistors at a 2.41 um pitch left 0.6 um between their rpm markers (rpm.2,
   0.84 um), and the substrate tap under them came 0.375 um from their psdm (psdm.1, 0.38 um).
   One rpm and psdm box now covers the whole resistor row, and the tap sits 0.1 um lower.

Second-integrator layout
------------------------

The core is drawn by layout/sdm_integ2.py with the helpers of layout/devices.py, which writes
build/gds/sdm_integ2.gds (`make layout`), and signed off alone by `signoff run
signoff/integ2.toml`: DRC in the kit's KLayout deck and Magic's rules, LVS against
cells/sdm_integ2.spice, and the project's settling and overshoot rows on the extracted core. Cs2
and Ci2 are one common-centroid array of eight 0.25 pF units (A C D B over B D C A) inside a
ring of dummy units; the input pair is drawn A B B A between dummy fingers in its own guard ring;
the sinks, the cascodes and the sources are interleaved rows. The core is 133 by 274 um.
Figures in this section are from Magic's extraction of that GDS unless an entry says otherwise.

Output wiring over its estimate
   The schematic carried 60 fF a side on x2 as a wiring estimate. The drawn core extracts 110
   and 115 fF on x2p and x2n (31 and 33 fF to vss, 19 fF between the two, 9 fF each to vdd and
   vcm) and 48 fF on each summing node. With the second OTA at 50 uA the extracted transfer
   settled in 42.3 ns at ss_cold and 42.4 ns at ss_hot against the row's 40 ns (`signoff run
   signoff/integ2.toml`); the schematic without the estimate gave 36.1 and 34.9 ns (`signoff
   sim signoff/integ2.toml settle --schematic`). Moving the x2p and x2n buses apart above the
   array took only 3 fF off their coupling, which sits mostly in the OTA and CMFB rows, so the
   buses stay as drawn. The estimate is gone from the schematic, and the OTA runs at 70 uA: seven
   tail units, eight source units and four sink units, which keeps the 5 uA of excess at the
   common-mode preset that the 50 uA design had. A first step to 60 uA (six, seven and four
   units) settled in 38.6 ns at ss_cold and 37.9 ns at ss_hot, too close to the row; at 70 uA
   the ss_cold run gives 36.1 ns. The OTA draws 40 uA more from the supply, 72 uW at 1.8 V. In
   CI on 07a0d8e the extracted transfer settled in 21.79, 36.13, 34.83 and 17.49 ns at tt,
   ss_cold, ss_hot and ff_cold with no overshoot, and the modulator drew 2.107 mW at tt.

Junction perimeters without the gate edge
   The second OTA's schematic gave its pairs perimeters without the gate edge (input pair pd
   31.16 and 0.58 um, sinks 11.16 and 1.16 um), while the kit's model cards leave BSIM4 in its
   default perimeter mode, which takes pd and ps with the gate edge and subtracts it. A perimeter
   below the device's width, as on most of those halves, leaves no sidewall. Each device of the
   matched pairs now carries its total from Magic's extraction of the drawn core.
   The halves still differ because the drawn rows end on foldn and sinkn, whose nets keep more
   diffusion than their partners (55.1 against 36.3 um2 on the folding nodes, 17.4 against 10.2
   um2 on the sinks).

Merged extraction
-----------------

Magic lists every finger of a drawn transistor as its own device, and a transient's cost follows
the device count. `make layout` therefore extracts each drawn block once more after drawing it:
layout/extract.tcl runs Magic on build/gds/CELL.gds (capacitance only, every capacitor kept) and
writes the netlist twice, with every finger a device and with `ext2spice merge conservative`,
which merges parallel fingers of equal width into one device with m. tools/merge_netlist.py then
writes build/extracted/merged/CELL.spice with the schematic's port order, and the `extracted`
key of each drawn cell in signoff/sdm.toml, signoff/integ1.toml and signoff/integ2.toml makes
signoff simulate that netlist. It matches the schematic in the lvs check and holds all of Magic's
capacitance. Its nets carry the schematic's names, flattened as signoff names them (net tail of
instance xota becomes xota_tail).

========== ======================= =======================
Block      Every finger a device   Fingers merged
========== ======================= =======================
sdm_integ1 317 (249 MOS), 610 C    144 (76 MOS), 610 C
sdm_integ2 116 (87 MOS), 339 C     83 (54 MOS), 339 C
========== ======================= =======================

The counts are devices (MOS, MIM capacitors and resistors) and wiring capacitors. Magic also
writes some wiring capacitors with a value of 0 (66 in sdm_integ1, 28 in sdm_integ2), which are
left out, as signoff's own extraction leaves them out.

You can compare the junctions of the merged netlist with signoff's extraction (`signoff extract
signoff/integ1.toml sdm_integ1` writes build/extracted/sdm_integ1.spice) net by net with
`python3 tools/junction_sums.py build/extracted/merged/sdm_integ1.spice
build/extracted/sdm_integ1.spice`. It pairs the nets of the two netlists by their devices and
prints the summed drain and source area and perimeter (times m) of every net. Both blocks agree
on every net: the largest difference is 2e-12 um2 in sdm_integ1 (xota_foldn) and 1e-9 um2 in
sdm_integ2 (vss).

The settle benches of signoff/integ1.toml and signoff/integ2.toml were run at ss_cold and
ff_cold on the merged netlists and, in a copy of commit 59bbefa, on signoff's extraction (both
with the second OTA's schematic of this commit, which the first integrator's bench includes as
its load). CPU seconds are user and system time of the whole `signoff sim` call, on a machine
that other runs shared.

=========== ========= ===================== ===================== ====================
Bench       Corner    settle_ns             settle_overshoot_pct  CPU s
                      fingers / merged      fingers / merged      fingers / merged
=========== ========= ===================== ===================== ====================
integ1      ss_cold   27.592 / 27.586       0 / 0                 318.7 / 215.6
integ1      ff_cold   12.014 / 12.006       0.014 / 0.015         381.9 / 228.8
integ2      ss_cold   36.129 / 36.128       0 / 0                 254.1 / 228.0
integ2      ff_cold   17.488 / 17.497       0 / 0                 202.9 / 209.5
=========== ========= ===================== ===================== ====================

The first integrator's bench runs 32 to 40% faster. The second integrator's merge removes only
33 of the bench's devices, and its CPU time moved by -10 and +3%, which is within the spread
of a loaded machine.

The modulator bench at ff_cold (`signoff sim signoff/sdm.toml modulator --corner ff_cold`), run
the same way on both sides, gave:

====================== ================ ================
Figure                 Fingers          Merged
====================== ================ ================
modulator_cpu_s        923.5            615.6
modulator_bench_cpu_s  1119.0           775.7
dc_error_pct           0.0061           0.0061
model_gap_pct          0.0182           0.0242
power_mw               2.2948           2.2946
osr128_g               -1.2717e-4       -1.5419e-4
osr128_leak1           4.4536e-4        4.494e-4
osr128_leak2           1.3292e-3        1.3269e-3
osr128_a1_dac          0.4987           0.49869
osr128_a2              0.99693          0.99693
====================== ================ ================

The fingers column equals CI on 07a0d8e where both print a figure. The two netlists carry the
same junctions and capacitors, and no finger has a perimeter below its width, yet the closed-loop
resonator fit moved by 2.7e-5, half the bound of resonator_osr128. The block runs' fit of the
same figure moved by 1e-6 (-8.4e-6 against -9.4e-6). This suggests that the running modulator's
fit of g is sensitive to the simulator's step sequence, which bears on the open question of its
cause ("Resonator residual in the OSR 128 mode").

Every wiring capacitor is kept. Dropping those under 0.1 fF in sdm_integ1 (185 of 610, 0.115%
of its 5.931 pF) was tried on the first integrator's settle bench at ss_cold: 212.1 CPU s
against 212.5 s and 27.565 against 27.586 ns, so no threshold is used.

Merged fingers kept the first finger's junctions
   Magic's merge writes the ad, as, pd and ps of the first finger of each group with M, so a
   row whose end fingers own a whole diffusion, or whose shared diffusion is split between two
   devices, changed its nets' junctions. In sdm_integ1 vss gained 104 um2 (313.2 against 208.8
   um2, from dummy fingers), topp and topn 17.4 um2 each (87.0 against 69.6), while xota_common
   and xota_tail lost 11.6 um2. tools/merge_netlist.py now gives each merged device the mean
   junction of the fingers that it stands for, read from the netlist with every finger a
   device, and refuses to write a netlist in which any net's sums change.

Inner nets with Magic's names
   The first merged netlists named only the ports, and the inner nets kept Magic's names
   (a_17781_58358#). The modulator bench's block runs take Cs1 from the MIM units between topp
   and botp, so the run at ff_cold stopped with "no sampling capacitor between topp and botp".
   tools/merge_netlist.py now pairs the extracted nets with the flattened schematic by their
   devices, sizes aside, and names every net that the structure tells apart. Both blocks come
   out with no net left unnamed, and every net with a junction has the name that signoff's
   extraction gives it.

Bias generator
--------------

Boost transfer switch too small
   The boost diodes reach the 50 pF pbias line through a transfer switch, which was a minimum
   NMOS and so limited the line's whole charging current. pbias was still 64% off at 0.8 us. The
   switch is now a transmission gate with a 40 um PMOS.

Boost gate line pulled nbias down
   The 32 boost sinks have 11 pF of gates on their own line, which was joined to nbias at
   release and halved it. The line is now joined to nbias during power-down as well, so it is
   charged before release.

Bias start-up slower than its budget
   The wake budget asks for every line within 1% 0.5 us after release. With the 50 pF pbias line
   and 32 boost units, the bias bench reaches 1% at 1.18 us at ss_hot, and a cascode line is
   still 22 mV off when the integrators leave reset at 0.75 us. The wake rows are met (9.5 mV
   and 11.7 mV against 20 mV), and conversions count from cycle 32, but the bias is the slowest
   part of the wake-up and the first place to look for a faster one.

Boost transfer gates that leaked at fast and hot
   At ff, 1.62 V and 85 C with low passives, the first OTA's common mode read 21.3 mV at the
   wake bench's 2 us instant, against 20 mV. Once boost ends, the idle boost diodes float up
   towards vdd over some microseconds, and the 0.35 um low-Vt PMOS of each transfer gate, gate at
   vdd, then passed 0.42 uA into pbias and 0.25 uA into pcas (operating point of the bias bench
   at that corner, 1.6% of the source current). Both lines crept for about 2 us after the reset
   window ended, and the first OTA's cmc had to follow them. The sink gates on cmc (about 11 pF,
   from their area) hang on 1 pF of control capacitors, so each millivolt that cmc moves after
   the preset moves the output common mode by several until the refresh capacitors catch up,
   at 29% a cycle. Each transfer gate now has a 1 um low-Vt PMOS (6 nA off at that corner) and a
   low-Vt NMOS, which keeps the gate as strong at ss_cold, where pbias sits near 0.76 V and the
   PMOS barely conducts. The bias bench at that corner now settles within 1% after 1.00 us
   instead of 1.57 us, and the wake rows read 6.8 and 7.8 mV (``signoff sim signoff/sdm.toml
   wake``, design of this entry).

   Four other changes were tried on hand-edited copies of the wake deck that ran the first
   release only, with both integrators extracted, and were not kept. The first OTA's common mode
   2 us after release at tt, ss_cold, ss_hot and ff at 1.62 V and 85 C:

   ===================================================  =========================================
   Change                                               Common mode (mV)
   ===================================================  =========================================
   none                                                 +1.2, -4.7, -10.4, -21.3
   regular-Vt PMOS in both transfer gates               -5.9, -8.3, -17.1, -15.2
   the same with a 12-period reset and boost window     -2.3, -7.1, -11.7, +0.6
   MOS capacitor on nbias, 1200 um2, switched by sleep  +8.4, +9.9, +12.3, +3.7
   the kept gates, with the pbias diode at 40 uA        +3.8, +0.3, -4.3, -5.5
   the kept gates                                       +2.0, -4.1, -10.3, -6.8
   ===================================================  =========================================

   The regular-Vt PMOS does not leak, but at ss it barely conducts, so the boost left pbias
   further off. The MOS capacitor took up the channel charge that the mirror devices release onto
   nbias as they leave triode at release (nbias jumps by 81 mV at ff and 85 C), but at ss_cold it
   left cmc 16 mV below cmref when the reset window ended, and the first OTA's common mode went
   up to 270 mV high in the next cycles. The longer window costs 40
   devices in the counter and leaves less time after it. The 40 uA pbias diode gains margin at
   ss_hot for 36 uW, which no row needs now.

Wait after power-up
   The wake bench releases pd from the operating point in power-down, so it never ramps the
   supply. With the supply, the references, the inputs and ibias ramped together over 100 ns and
   pd released 0.4 us after the ramp, the first OTA's common mode read 97 to 183 mV 2 us after the
   release at the four corners, because nbias and the gates on it are charged by the 10 uA of
   ibias alone. benches/powerup.sp holds pd high for a wait after that ramp. Copies of it with
   other release instants were run with ``signoff sim`` at each corner on the design of commit
   60dfee8, both integrators extracted. The worse of the two OTAs' common-mode errors (mV):

   ====  ======  =======  ======  =======  ===============
   Wait  tt      ss_cold  ss_hot  ff_cold  ff, 1.62 V, 85 C
   ====  ======  =======  ======  =======  ===============
   0.4   97.3    156.3    183.2   101.3
   0.5   59.2    68.6     84.2    46.2
   0.6   30.6    34.9     51.7    26.8
   0.7   20.0    19.5     30.4    18.9
   0.8   13.9    12.6     19.1    14.4     20.5
   0.9   10.2    12.1     13.5    11.5
   1.0   8.8     11.6     12.6    9.7      9.4
   1.5   7.7     10.3     10.3    6.1
   2.0   7.5     10.0     9.7     5.6
   3.0   8.1     9.9      9.6     5.5
   ====  ======  =======  ======  =======  ===============

   The documents then asked for 1 us. With that wait the four crossings of tools/crossings.py
   read 8.5 (ss_hot_rclow), 12.5 (ff_hot_rchigh), 5.4 (ss_cold_rclow) and 14.5 mV
   (ff_cold_rchigh). The same copies on the design before commit 60dfee8 read 18.4 and 12.5 mV at
   ss_hot and 10.0 and 12.2 mV at ff, 1.62 V and 85 C for waits of 0.8 and 1 us, so the new
   transfer gates did not shorten the wait, and at ff, 1.62 V and 85 C a 0.8 us wait no longer
   holds.

   That table was taken with a bare current source on ibias and, for the fast-hot point, at
   1.62 V only, and 1 us sat on its steep edge. The ibias pin is tied to nbias, so the pad and
   wiring of a bench source slow that line too: with 2 pF on the pin and a release 1 us after
   the ramp, nbias stood at 0.550 V at the release and 0.679 V 2 us later (ff, 1.98 V, 85 C, a
   copy of the bench that saves ibias). benches/powerup.sp now puts 2 pF on the pin, and
   its rows run at ff, 85 C, at 1.62 V and 1.98 V. Copies with other waits, run with
   ``signoff sim`` on the design of commit 3c420fe, both integrators extracted, read as the
   worse of the two OTAs (mV):

   ====  ======  =======  ======  =======  ===============  ===============
   Wait  tt      ss_cold  ss_hot  ff_cold  ff, 1.62 V, 85 C  ff, 1.98 V, 85 C
   ====  ======  =======  ======  =======  ===============  ===============
   1.0   12.4    12.5     17.7    13.3     17.7             22.2
   1.2   8.7     11.4     12.2    8.7      7.3              12.5
   1.5   7.6     10.4     10.4    5.7      5.9              5.8
   2.0   7.1     9.7      9.3     5.5      7.0              4.8
   ====  ======  =======  ======  =======  ===============  ===============

   The documents ask for 1.5 us with up to 2 pF on the pin: every point there is within 1.1 mV
   of its 2 us figure, so the wait sits on the flat part of the curve, where 1.2 us would leave
   ff, 1.98 V and 85 C on the edge. The crossings of tools/crossings.py were not rerun with the
   capacitor.

Kicks and steps found while the bias block was built
   Boost sinks on nbias kicked it when their drains moved, so they have their own gate line.
   Single wide boost fingers gave 4.6% more current than units and stepped the lines when boost
   ended, so every copy has unit fingers. Boost diodes tied straight to the lines kicked them
   when cut, so each copy is its own diode behind a switch. A regular-Vt switch could not pass
   0.8 V at ss_cold, so the boost gate switch is low-Vt. Feeding ncas from pbias made it late,
   so ncas has a light PMOS line of its own.

Phase generator
---------------

Kit cell drivers
   The switch lines need edges under 1 ns into 0.3 pF, which took a clkinv_4 and a clkinv_2 in
   parallel (15 devices) for each line. The 288-cycle modulator run spent most of its time there.
   Each line is now driven by one inverter of regular-Vt devices, and the block went from 580
   to 368 devices.

Kit flop lost its state in the modulator run at ff_cold
   Twice in one 288-cycle run at ff_cold, the power-down flop's output fell at a falling clock
   edge with pd low, which restarted the reset window and zeroed both integrators; the sine
   bench printed 0.37% FS. The same block alone held its state for 30 us with the same step
   settings, so the flip is taken for a step across the clock edge that the default tolerance
   accepts. A tighter reltol (1e-4) doubled the CPU time and the long benches then ran out of
   their 30 minutes in a whole sign-off run. The flop is gone instead: sleep follows pd, and the
   reset counter, which clocks at every edge, ends the reset window on a rising clock edge.

Gaps and time-out
   Delay cells alone gave a comparator time-out of 0.3 to 0.4 ns each, so the time-out is a
   chain of stacked gates that resets at once. Gaps of 0.8 ns at ff_cold needed a third delay
   cell in each feedback path, and feeding p1 back from p2db made the gap depend on the DAC
   code, so it is taken from the p2d line itself.

Reset window that followed the time step
   The forced-code run at tt on the schematics held the loop in reset two cycles longer than the
   extracted run, and a 2.2 us cut of the same deck released it on time. The counter was eight
   set-only latches enabled in turn by the divided clock and by its NOR copy, which overlap for
   one gate delay at every edge, so a latch that set on the new level could reach the next
   latch before that latch's enable fell. The old block alone, with the forced-code run's clock
   and pd at tt, gave 8 periods with the damped trapezoidal rule (xmu = 0.4) or Gear at 0.5, 2
   and 5 ns of maximum step, but 6 periods with the plain trapezoidal rule at 2 ns and 4 at 5 ns,
   where one edge set count1, count2 and count3 within 0.4 ns. The sweep reproduces the race but
   not the longer window of the forced-code run. In the generator of its own gates (below) the
   counter was a ripple divider whose window ends on a latch armed two periods before the edge
   that releases the loop, so no two paths race at that edge. The same 24-run sweep of that
   block (four integration settings, three steps, two stop times) released the loop at 1.7510
   to 1.7512 us in every run. That generator was taken back, so the kit-cell counter and its
   race stay in the block; the damped integration of the long runs gives it 8 periods, and the
   row phase_boost_periods holds it at exactly 8 at every corner. The forced-code schedule no
   longer assumes the window: tools/model_blocks.py first runs the phase generator alone with the forced-code run's
   clock and pd (benches/loop_release.sp), starts the four common-mode cycles at the release
   that it reads there, and stops with an error when the run's own first phase 2 comes after a
   different number of decisions. With the generator of its own gates, ``signoff sim
   signoff/sdm.toml modulator --schematic --corner tt`` ran to its figures: the release after 8 decisions, a transfer window of 47.19 ns,
   a fit residual of 0.028 mV, dc_mean 0.0182% FS, model_agreement 0.0061% FS,
   resonator_osr128 2.5e-6 and 2.096 mW, with 304 CPU s for the transistor run.

Release of the kit-cell counter in the schedule
   With the kit-cell generator back, the CI run of a clean clone of ecf9acc stopped every long
   bench at ss_hot: the generator alone released the loop after 4 decisions and the forced-code
   run after 6, so the check that the run's release equals the planned one failed. The schedule
   now waits for the later of the designed 8 decisions and the generator's own release, and the
   fit starts four cycles after the later of the planned and the measured release. It raises
   only when the loop is still held in reset as the forced codes begin. In the CI run of 45c28ba
   every long bench ran at every corner with it.

Charge sharing in the ripple counter
   The first ripple stage read its own slave node through the master's pass gate. Both nodes
   float while the master is open, so they shared their charge and sat at 1.4 V and 0.6 V at
   ff_cold. The window came out one period short, the held state check failed and the supply
   current rose from 98 to 137 uA. The master now reads a driven copy of the stage's output.

Generator of its own gates
   Every transistor run pays for the generator's devices, so the kit cells (320 of its 352 MOS)
   are gone. Each delay is one long-channel inverter, and the three that drive a line driver or a
   phase gate are followed by a sharpening inverter. The two gap delays are slow on their NMOS edge only, because at ss, 1.62 V and 0 C a long PMOS is 1.8
   times slower than at tt and a long NMOS 1.3 times (inverters of L = 4 um alone).
   The time-out is one long PMOS that raises the timeout node a few ns after p2 and drops it at
   once. Each complement line is driven from its own phase line, and the 18 line drivers keep
   their sizes. The block has 164 MOS devices, counted by tools/count_transistors.py:

   =============================================  ===========
   Group                                          MOS devices
   =============================================  ===========
   Line drivers and latch clock                   38
   Divider, ripple stages and reset latches       46
   Boost gate                                     4
   Phase gates, delays, time-out and resonator    48
   DAC decode                                     28
   Total                                          164
   =============================================  ===========

   The phases bench at the four corners on the schematic, against the generator of kit cells:

   ==============  =============  ==============  =============  =============  ===========
   Corner          Gaps (ns)      p2d delay (ns)  Time-out (ns)  p1d lag (ns)   Supply (uA)
   ==============  =============  ==============  =============  =============  ===========
   tt              1.68 to 1.77   4.85            6.05           1.29 to 1.44   87.5
   ss_cold         2.47 to 2.56   7.03            9.05           1.76 to 2.13   78.0
   ss_hot          2.42 to 2.50   6.94            8.98           1.85 to 2.04   78.6
   ff_cold         1.23 to 1.28   3.53            4.20           0.95 to 1.02   97.3
   tt, kit cells   1.74 to 1.88   5.14            6.28           1.34 to 1.44   87.8
   ss_cold, kit    2.07 to 2.18   6.19            8.28           1.53 to 1.57   79.1
   ss_hot, kit     2.08 to 2.22   6.20            8.04           1.52 to 1.66   82.8
   ff_cold, kit    1.23 to 1.33   3.61            4.37           0.93 to 0.97   97.9
   ==============  =============  ==============  =============  =============  ===========

   No phase overlapped, every release was a whole phase 1 and the reset and boost window was 8
   periods after both releases, with every line held in power-down, at each corner. ``python3
   tools/crossings.py --bench phases`` met every phase row at the four crossings: the gaps were
   2.47 to 2.56 ns at ss_cold_rclow, 2.42 to 2.50 ns at ss_hot_rclow, 1.74 to 1.86 ns at
   ff_hot_rchigh and 1.23 to 1.28 ns at ff_cold_rchigh, and p2d came 3.53 ns after p1 at the
   least. The long devices spread more than the kit's delay cells did, so p2d comes 0.8 ns later
   at ss_cold than before, and the transfer window is shorter by as much there.

   The generator was taken back after the CI run of a clean clone of d4e22e8. Every phase row
   was met there, and CI took 25.2 minutes and 154.1 CPU minutes, but two rows at ff_cold that
   the generator of kit cells meets were missed. The sine run's replay had one decision that
   the model takes otherwise (replay_decisions 1, and 4 in a rerun of the same bench), where the
   transistor comparators decided against 3 to 17 mV at the summer outputs 3 ns before the
   edge. The forced-code fit's residual rose to 0.062 mV (0.031 mV with the generator of kit
   cells on the same merged netlists) and its g at OSR 128 to -5.64e-5 against +-5e-5
   (model_resonator_osr128), which cost sndr_osr128 2.3 dB (86.88 dB). A probe run of the sine
   deck at ff_cold showed the lower summer output jumping by up to 33 mV within 0.5 ns of the
   fall of p1, while the latch clock was already high. The likely cause is the complement lines,
   which this generator drives from their own phase lines, so the PMOS halves of the
   transmission gates open a driver delay after the NMOS halves and inject a state-dependent
   charge just as the latch decides. With the generator of kit cells and everything else the
   same, the model and sine benches at ff_cold gave replay_decisions 0, g = -1.01e-5 and
   89.15 dB (`signoff sim`, a scratch worktree). The netlist of the generator of own gates is
   in commit bbcbbac and its successors on the history; it needs complement lines that switch
   with their phase lines, shown at ff_cold in the sine and model benches, before it returns.
   Those sine runs had two ngspice threads, which do not repeat a run (entry "Two ngspice
   threads, and runs that did not repeat"), so the replay counts of 1 and 4 are two draws and
   the 0 of the generator of kit cells a third; the forced-code residual and g, from
   single-thread runs, are the figures that tell the two generators apart.

Generator of own gates with its complement lines in step (an attempt, not kept)
   The generator of own gates came back in a scratch worktree of 46ba5fc with each complement
   line and the latch clock driven from a small inverter on its phase line's driver input, as
   the generator of kit cells does, instead of from the loaded phase line: four inverters more
   (p1b and lat, p1db, p2b, p2db), 172 MOS, 486 in the modulator. Lines in step shortened both
   gaps by about 0.25 ns and the p2d delay by 0.7 ns at ff_cold (0.974 ns and 2.823 ns against
   1 ns and 3 ns), so the two gap delays went from L = 4.8 and 5.6 um to 6.2 and 7.3 um and the
   p2 delay from 2 to 2.6 um. Every phase row was then met at the four corners and the four
   crossings (`signoff sim` of the phases bench, schematic): gaps 1.127 to 2.551 ns, p2d
   3.218 to 6.639 ns after p2, time-out 3.683 to 8.089 ns, boost window 8 periods. At ff_cold
   (`signoff sim` of the model, sine and modulator benches, three runs side by side) the
   modulator run took 456.7 CPU s against 638.7 s for the generator of kit cells, and
   resonator_osr128 read -9.7e-6, but the sine run's replay counted 41 decisions that the model
   takes otherwise, and the forced-code fit's residual rose to 0.085 and 0.124 mV (OSR 128 and
   32) against 0.031 and 0.012 mV. A probe of the same deck to 14 us showed how: the latch
   clock now rose to 1.66 V within 0.23 ns while p1 was still at 0.98 V, and the latch resolved
   inside a single time step of the simulator (from 0.04 to 0.27 ns after the clock edge),
   against +37 mV at its input and 358 mV at its preamplifier's output. Over the first 129
   decisions (cycles 9 on) the two comparators decided against more than 2 mV at their inputs
   14 times with the 2 ns maximum step and 4 times (20 to 39 mV) with a 0.5 ns step, while the
   generator of kit cells, in its sine deck cut the same way, made none at either step.
   So part of the fault is the 2 ns step, which does not resolve a latch fired by so sharp a
   clock, and part is the circuit: the latch now fires while p1 is still falling and the
   sampling switches are still opening. The attempt was not kept: it needs a latch clock that
   rises after p1 has fallen, with a defined edge, and a check that the decisions do not move
   with the maximum step, which this session did not reach.

Summer
------

Weights that moved with the capacitor corner
   Each weight was first one MIM capacitor of its own size: x1 a 9.85 um square, x2 a 6.92 um
   square and the threshold a 3.39 um square, beside the 4.85 um unit for u. The kit's model
   adds an edge bias to every side, and the bias and the capacitance per area change with the
   capacitor corner, so squares of different sizes change by different fractions. The fitted x1
   weight was 3.916 at ss_cold and 4.077 at ff_cold for a design of 4. Every weight is now a
   set of separate instances of the 50 fF unit (sky130_fd_pr__cap_mim_m3_1, 4.85 x 4.85 um),
   so each unit also takes its own mismatch draw. A half unit for the threshold would need a
   series pair, whose middle node carries a bottom-plate parasitic, so every weight was doubled
   instead. Each array side holds 15 units (750 fF):

   .. list-table::
      :header-rows: 1

      * - Weight
        - Value
        - Units
      * - u
        - 1
        - 2
      * - x1
        - 4
        - 8
      * - x2
        - 2
        - 4
      * - threshold
        - 1/2
        - 1

   The tracking gates are now as wide as their capacitance asks (n 0.5 um and p 1 um for each
   100 fF, minimum devices for the threshold), so every weight tracks with about one time
   constant, and the gate load on p1 and p1b stays as it was. The table gives the fitted
   coefficients before and after the change, from schematic runs of
   ``signoff sim signoff/sdm.toml sine --corner X``.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt before
        - tt after
        - ss_cold before
        - ss_cold after
        - ff_cold before
        - ff_cold after
      * - x1 weight, upper
        - 3.9991
        - 3.9981
        - 3.9161
        - 4.0013
        - 4.0773
        - 3.9980
      * - x1 weight, lower
        - 4.0004
        - 3.9991
        - 3.9171
        - 3.9983
        - 4.0762
        - 3.9998
      * - x2 weight, upper
        - 1.9977
        - 1.9984
        - 1.9672
        - 2.0003
        - 2.0208
        - 1.9979
      * - x2 weight, lower
        - 1.9993
        - 1.9992
        - 1.9694
        - 1.9984
        - 2.0205
        - 1.9990
      * - upper threshold (V)
        - 0.40083
        - 0.39980
        - 0.40693
        - 0.40017
        - 0.39450
        - 0.39980
      * - lower threshold (V)
        - -0.40104
        - -0.39990
        - -0.40711
        - -0.39979
        - -0.39437
        - -0.39998
      * - sine tracking error (% FS)
        - 0.01063
        - 0.01170
        - 0.04097
        - 0.02609
        - 0.05913
        - 0.05113

Bottom plates left off vcm at ss_cold
   The bottom plates were cleared by low-Vt NMOS devices alone. At ss_cold the gate of such a
   device is only 0.72 V above vcm, and it pulls a plate down to vcm with about 1 uA per um of
   width, so a plate above vcm slews through most of the clear. With the doubled array and a
   wider top-plate clear, the top plate reached vcm first and pushed the floating bottom plates
   further away. In a summer-only run at ss_cold with the stimulus of the summer bench, NMOS
   clears of 2 um per unit and a 4/8 um top-plate gate, the threshold unit was still 20 mV off vcm at the end of a 42 ns clear, and the next decision
   voltage moved by 16 mV with the previous state. The bottom plates now clear through
   transmission gates of the same sizes as their tracking gates. The summer bench
   (``signoff sim signoff/sdm.toml summer --corner X``, schematic) runs the summer alone on a
   46 ns track and a 42 ns clear with full-scale states, and prints the tracking error against
   a held track and the change of the decision voltage with the previous state. The table gives
   its figures for the summer before the change and after it.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Summer
        - tt
        - ss_cold
        - ss_hot
        - ff_cold
      * - track_error_uv
        - before
        - 2.4
        - 2.1
        - 2.2
        - 2.7
      * - track_error_uv
        - after
        - 1.3
        - 1.1
        - 1.1
        - 1.5
      * - memory_uv
        - before
        - 0
        - 233.3
        - 7.7
        - 0
      * - memory_uv
        - after
        - 0
        - 68.8
        - 8.6
        - 0

Comparator
----------

SR latch on the StrongARM nodes
   A NAND latch loads its two inputs differently in its two states, and with 1 mV inputs the
   comparator repeated its last decision. Equal-load inverters now sit between the StrongARM
   and a NOR latch.

Offset
   The first cut had a sigma of about 10 mV, because minimum cross-coupled devices mismatch by
   about 20 mV and the preamp gain was 7. A 60 kohm load and 2/0.3 cross-coupled pairs bring
   the sigma to 3.2 mV over 30 samples at tt.

Bench bias at the old unit
   The offset and decision benches made nbias with their own master diode at the first unit size
   (W=5), so the comparator was characterised with a 20 uA tail while the modulator's bias gave
   it 10 uA. The benches now use the W=10 unit and the tail is two units, 20 uA, in both.

Extra-high-resistance poly
   The preamp loads were first res_xhigh_po, which loses its temperature coefficient in
   ngspice. They are res_high_po now.

Outputs undefined in power-down
   In power-down the latch clock is low, so the StrongARM precharges and the NOR latch behind it
   only holds its state. The operating point left both latches between states, and up and dn
   took any level until the first decisions. The wake bench, run at tt on the earlier comparator,
   gave pd_output_max_v = 1.83 V. pwrup now also drives the reset buffer, which becomes a NAND
   of resetb and pwrup, so reset is high, q low and qb high whenever pwrup is low. The lower
   comparator takes its inputs swapped in the modulator, with q as dn and qb as qlow, so that one
   forced state gives code 0 on both outputs. The two devices sit on the reset buffer alone,
   which keeps the StrongARM nodes equally loaded, and the footer is in series only with the
   falling edge of reset, which comes in the precharge phase. Note that done reads high in
   power-down (reset and qb are both high). The phase generator holds p2d low there, so the
   flag has no effect, and it falls as soon as pwrup rises.

   The figures below are from the schematic, one ``signoff sim`` run of each bench at each
   corner, with the comparator as built and the 750 fF array of the rebuilt summer in the
   offset and decision benches.

   ========  ===============  ============  ============
   Corner    pd_output_max_v  cm1_error_mv  cm2_error_mv
   ========  ===============  ============  ============
   tt        3.3e-5 V         6.71          9.95
   ss_cold   1.2e-5 V         6.54          11.29
   ff_cold   1.6e-5 V         6.53          10.79
   ========  ===============  ============  ============

   ========  ==========================  ==========================  ============
   Corner    decision, rise / fall (ns)  done, rise / fall (ns)      pd_q_v (V)
   ========  ==========================  ==========================  ============
   tt        0.720 / 0.476               0.920 / 0.879               1.5e-9
   ss_cold   1.272 / 0.899               1.604 / 1.554               1.1e-9
   ss_hot    1.253 / 0.922               1.577 / 1.513               1.5e-8
   ff_cold   0.494 / 0.302               0.627 / 0.595               2.2e-9
   ========  ==========================  ==========================  ============

   With the 375 fF array, the earlier and the new comparator differ by at most 1.2 ps in the
   rising decision and 6 ps in the falling one over the four corners. pd_q_v is q in power-down
   after a high decision, and the earlier comparator left it at the supply (1.8 V at tt, 1.62 V
   at ss_cold). The offset sigma over 30 samples at tt is 2.943 mV, against 2.935 mV for the
   earlier comparator in the same bench, and the two differ in one sample by one 0.24 mV ramp
   step. The earlier 2.91 mV was taken with the 375 fF array.
   The offset and decision benches now stand in for the summer with 750 fF per side, and the
   decision bench steps by 1.05 mV, which puts 1.008 to 1.018 mV at the input.

Crossings of the ranges
-----------------------

``make crossings JOBS=8`` ran every block's shortest bench and the modulator's sine and wake
benches once at four crossings, on commit f7c2351, after the last circuit change (the first
integrator simulated from its extracted layout, every other block from its schematic). All 36
runs passed and every row that the benches print was met. The worst figure of each row:

==========================  ===================  ==================  =============
Row                         Worst figure         Crossing            Limit
==========================  ===================  ==================  =============
ota1_settle                 22.6 ns              ss_cold_rclow       40 ns
ota1_cm_wake                16.7 mV              ff_hot_rchigh       20 mV
ota2_cm_wake                16.6 mV              ff_cold_rchigh      20 mV
pd_outputs_low              0.09 mV              ss_cold_rclow       0.18 V
ota1_pm                     66.4 deg             ss_cold_rclow       60 deg
ota1_cm_pm                  95.3 deg             ff_cold_rchigh      45 deg
ota2_pm                     81.8 deg             ff_cold_rchigh      60 deg
ota2_cm_pm                  82.7 deg             ff_cold_rchigh      45 deg
ota1_noise_osr128           110.8 %              ss_hot_rclow        120 %
ota1_noise_osr32            105.6 %              ss_hot_rclow        120 %
sine_track                  0.0438 % FS          ff_cold_rchigh      0.1 % FS
integrator1_dac_ratio       0.9986               ff_cold_rchigh      0.996 to 1.004
comparator_decision         1.09 ns              ss_cold_rclow       3 ns
phase_gap_min               1.22 ns              ff_cold_rchigh      1 ns
==========================  ===================  ==================  =============

The crossings are ss at 1.62 V with resistors and capacitors low, at 0 C (ss_cold_rclow) and
85 C (ss_hot_rclow), and ff with them high, at 1.62 V and 85 C (ff_hot_rchigh) and 1.98 V and
0 C (ff_cold_rchigh). The summer weights stayed within 3.998 to 4.002 and 1.997 to 2.000, and
the thresholds within 0.2 mV of 0.4 V. The sine runs took 1,169 to 1,348 s each, with eight runs
sharing eight cores. The noise figures are estimates from .noise and kT/C.

The phase generator of kit cells, which is the product's again, had its phase bench run at the
four crossings on commit 4dbcd87 (`python3 tools/crossings.py --bench phases`, schematic). Every
phase row was met at each: the gaps were 2.07 to 2.18 ns at ss_cold_rclow, 2.08 to 2.22 ns at
ss_hot_rclow, 1.82 to 2.00 ns at ff_hot_rchigh and 1.23 to 1.33 ns at ff_cold_rchigh; p2d came
3.61 ns after p1 at the least (ff_cold_rchigh, row 3 ns) and the time-out was 4.37 ns there;
no phase overlapped, every release was a whole phase 1, the boost window was 8 periods and
every line was held in power-down.

The bias bench has no row. With the transfer gates of the entry "Boost transfer gates that
leaked at fast and hot", its lines at ff_hot_rchigh are 15.3% off 0.75 us after release and
within 1% after 1.09 us (30.7% and 1.58 us before that change), and 16.7% and 1.14 us at
ss_hot_rclow, still past the plan's 0.5 us. The wake rows are met because the integrators stay
in reset for eight clock periods and the common-mode feedback is preset.

The wake bench was then run at each pairing of 1.62 and 1.98 V with 0 and 85 C for tt, for ss with
high and with low passives, and for ff with low and with high passives, 20 runs with both
integrators extracted (``signoff sim build/crossings/crossings.toml wake --corner
tt,ss_cold,ff_cold,ss_cold_rclow,ff_hot_rchigh --at vdd=1.62,1.98 --at temp=0,85``, the config
that tools/crossings.py writes). Every run met both rows. The first OTA read at most 13.7 mV (ff,
low passives, 0 C, 1.62 V) and the second at most 17.4 mV (ff, high passives, 85 C, 1.98 V). The
same 12 runs for tt, ff with low passives and ff with high passives on the design before the
change read at most 21.3 mV for the first OTA (ff, low passives, 85 C, 1.62 V) and 15.8 mV for the
second. The change moved the second OTA at ff, high passives, 85 C and 1.98 V from 9.9 to 17.4 mV.
Both releases read the same there, so this is a steady offset of the second OTA's common mode and
not a wake transient.

Benches
-------

Settle bench timing
   The long transfer phase must step x1 from zero. The post checks that x1 stepped by about
   200 mV; a window shifted by one cycle gave 402 mV and failed the run rather than passing a
   settled waveform.

Settling measured on drifting bias lines
   With the transfer placed right after the reset window, the settled value still drifted by
   about 0.1 mV over 300 ns, because nbias, ncas and pcas were still recovering from start-up at
   ss_hot (ncas moved by 40 mV over 400 ns). That tail alone cost 3 ns at ss_hot, and raising
   the OTA current made it worse (61 and 131 ns). The bench now runs the integrator with u = 0
   and code 0 until 4.55 us and steps the input for the transfer then; the figure is 34.8 ns at
   ss_hot. The transfer has since moved to 3.55 us, once the bias lines and the common modes
   have settled (entry "Transfer start of the settle benches"). The slow recovery of the bias lines (pbias about 500 ns, from its 50 pF on a 20 uA
   diode) stays a weakness of the wake-up; the wake rows are met.

Ringing of the trapezoidal rule at a 2 ns step
   With the maximum step of the modulator, sine, wake and forced-code runs raised from 0.5 to
   2 ns, the forced-code fit's residual at ss_cold rose from 0.033 to 0.181 mV (row limit 0.5 mV).
   The residual sat on single cycles whose measured input was 1 mV off its source: the input
   nodes, fed from 100 ohm, rang from one time point to the next by +-1.6 mV, which the
   trapezoidal rule does not damp once the step is far above a node's time constant (+-0.04 mV at
   0.5 ns). Four reruns of the ss_cold forced-code deck of that run, while other runs shared the
   cores: the trapezoidal rule at 2 ns, 213 CPU s and 0.181 mV; at 1 ns, 295 s and 0.118 mV;
   Gear at 2 ns, 316 s and 0.019 mV, with OTA1's fitted time constant at 2.82 ns against 3.37 ns
   at 0.5 ns; the trapezoidal rule damped with xmu = 0.4 at 2 ns, 178 s and 0.024 mV, with 3.47 ns.
   The modulator, sine and forced-code decks now run at 2 ns with xmu = 0.4; the wake bench
   went back to 0.5 ns (entry "Simulation cost").

Power-down window of the wake bench
   The wake bench holds pd high for 10 us before its second release. A schematic probe at
   ss_cold and ff_cold found every bias line and state within 1 mV of its power-down value 1.3 us
   after pd rose, except the common-mode reference, which drifts for about 10 us, so a 1.95 us
   window was tried together with the 2 ns step. It was taken back with the step (entry
   "Simulation cost"), since the probe had left out ss_hot.

Two ngspice threads, and runs that did not repeat
   ngspice here is built with OpenMP and starts two threads unless a deck says otherwise; only
   the settle decks and the forced-code block runs said so. A 4 us cut of the sine deck at
   ff_cold took 58.9 s wall and 110.6 CPU s on two threads, 65.5 s and 65.5 CPU s on one, with
   the same output, so every CPU figure of the other transistor benches in the entry "Simulation
   cost" up to 45c28ba counted a second thread that bought about 10% of wall time. The two
   threads also made a long run unrepeatable: the sine deck of the CI run of a clean clone of
   45c28ba at ff_cold, rerun unchanged with two threads alone on the machine, took other
   decisions from decision 54 on, while two runs on one thread (one with more nodes saved) gave
   byte-identical waveforms, and so did the rerun on two threads. The loop turns any rounding
   difference into other decisions some tens of cycles later, so a figure read off the decisions
   (replay_decisions, the running fit's g) changed from run to run: the landing CI of the same
   design read replay_decisions 2 at ff_cold and resonator_osr128 within its row at every
   corner, where the CI run of 45c28ba had read 1 and -1.51e-4. A second cause of the same kind:
   Magic lists the extracted capacitors of a block in a different order on each extraction (610
   of sdm_integ1 and 339 of sdm_integ2, the same values), and ngspice sums them in netlist order.
   Every deck now sets one thread, and tools/merge_netlist.py sorts the capacitors by their nets
   and value and numbers them afresh; two extractions of the same GDS now give byte-identical
   netlists, and a unit test feeds it the same capacitors in two orders.

   A figure read off the decisions still depends on the exact rounding of the run, so a change
   anywhere in the circuit or the deck (the run's stop time alone moved the time points from
   51 ns on and the decisions from decision 54 on) draws another trajectory. Such a figure is
   one draw: replay_decisions counted 1 and 2 at ff_cold in two CI runs of one design and 0 in
   the single-thread run of the same netlists, and the running fit's g at ff_cold carries a
   standard error of about 1.1e-4 (osr128_g_error).

Latch resolved against its input at a coarse step
   In the CI run of a clean clone of 7cbb0df the sine bench at ff_cold counted one decision that
   the model takes otherwise (replay_decisions 1). At 10.0 us the upper comparator had +16.5 mV
   at its input, 0.17 FS above its threshold, and left up low. The run's time step across the
   rise of the latch clock was 0.32 ns (10000.68 to 10001.00 ns), and the StrongARM regenerates
   well within that. The same deck with a time point forced every 10 ps from 10000.5 to
   10002 ns, and so the same waveforms up to then, decided up. The sine, modulator and long decks
   now force a time point every 0.1 ns from 0.5 to 2 ns after each falling clock edge, where the
   latch clock rises at every corner (its mid-point comes 0.73 ns after the clock's at ff_cold
   and 1.46 ns after at ss_cold in a copy of the phases bench). At ff_cold the whole sine run took
   735 CPU s against 673 s without, and no decision differed from the model's. A first cut that
   started at 1.0 ns missed the latch at ff_cold and took a decision against -14 mV at 17.6 us.

Forced-code schedule
   The forced-code run spent 16 cycles with zero input and code 0 before its forced cycles and
   held each input step for four cycles, 67 cycles in all. The common-mode wait is now 12 cycles
   (four after the reset window) and each step three cycles, 57 cycles in all; at ss_cold the fit
   takes 42 cycles in each mode against the row's 24, where it took 48 and 40. Starting the same
   fit 4 or 8 cycles later moved its residual by less than 0.02 mV, so the shorter wait leaves no
   common-mode tail in the fit.

Simulation cost
---------------

The CI run of a clean clone of 7df08e9 (`.ci/run` with an empty HOME, alone on the 8 cores) took
41.6 minutes and 268.7 CPU minutes (266.7 user, 2.0 system). Since 859ada3 only the power-up
bench changed: its two rows now run two points of about 70 CPU s each (70.5 s alone through
``signoff sim``) in place of one of 56 s. The modulator run, the same deck, took 814.7, 808.2,
848.5 and 898.6 CPU s at tt, ss_cold, ss_hot and ff_cold and the sine run 773.6, 908.9, 768.0
and 855.2 s, 13 to 33% more than in the run below, so the machine's speed under that load, not
the decks, made most of the 45 CPU minutes.

The CI run of a clean clone of 859ada3 (`.ci/run` with an empty HOME, alone on the 8 cores)
took 34.8 minutes and 223.6 CPU minutes (222.0 user, 1.6 system), with the time points of the
entry "Latch resolved against its input at a coarse step" in the sine and modulator decks and
the power-up bench (56 CPU s) added. The 288-cycle modulator run took 721.3, 673.9, 638.5 and
713.6 CPU s at tt, ss_cold, ss_hot and ff_cold and the sine run 648.7, 683.7, 604.5 and
697.5 s. The CI run of 7cbb0df, the same circuit without those time points, took 35.8 minutes
and 227.6 CPU minutes, with modulator_cpu_s 684.9, 590.5, 551.6 and 682.0 s, so the load of the
machine moves these sums by as much as the time points do.

The CI run of a clean clone of 4dbcd87 (`.ci/run` with an empty HOME, alone on the 8 cores),
with the phase generator of kit cells and one ngspice thread in every deck, took 41.9 minutes
and 258.5 CPU minutes (256.5 user, 1.9 system). One thread a run did not lower the sum: with
eight or nine runs on the eight cores each run's CPU time rose about as much as the second
thread had cost (the 4 us cut of the sine deck, alone, took 110.6 CPU s on two threads and
65.5 on one). The 288-cycle modulator run took 779.6, 709.7, 629.9 and 785.6 CPU s at tt,
ss_cold, ss_hot and ff_cold (modulator_cpu_s), where the same runs side by side with five
others through `signoff sim` took 656.3, 681.6, 622.2 and 638.7 s. tools/run_times.py on that
run's folders (wall seconds, with the CPU seconds that a command bench prints):

=================== ============== ============== ============= ===============
Bench (sdm)         tt             ss_cold        ss_hot        ff_cold
=================== ============== ============== ============= ===============
modulator           1041 (964 CPU) 924 (900 CPU)  835 (810 CPU) 1053 (1038 CPU)
sine                1046 (985 CPU) 1032 (985 CPU) 873 (870 CPU) 1131 (1103 CPU)
model               230 (322 CPU)  249 (346 CPU)  240 (339 CPU) 210 (353 CPU)
wake                295            298            313           307
settle              154            172            148           160
phases              113            94             86            89
offset (samples)    755
cic_flow            239
settle (integ1)     164            164            165           193
settle (integ2)     126            138            130           159
=================== ============== ============== ============= ===============

The CI run of a clean clone of 5ade609, the same design with only documents changed, printed
the same figures (every row of the README's results table equal at its four digits) in 37.6 minutes and 243.0 CPU minutes, with modulator_cpu_s
705.6, 698.3, 653.0 and 753.7 CPU s at tt, ss_cold, ss_hot and ff_cold.

Against the d4e22e8 table below, every bench that simulates the phase generator costs 1.4
(settle) to 3 (phases) times as much with the kit cells, which keeps both budgets and
modulator_cpu_s on the pending list.

After the merged extraction, the phase generator of own gates and the short settle benches, the
CI run of a clean clone of d4e22e8 (`.ci/run` with an empty HOME, alone on the 8 cores) took
25.2 minutes and 154.1 CPU minutes, where 59bbefa took 43.9 minutes and 288.6 CPU minutes. The
288-cycle modulator run took 401.3, 383.6, 380.9 and 563.5 CPU s at tt, ss_cold, ss_hot and
ff_cold (modulator_cpu_s), within the 600 s budget at its costliest corner. tools/run_times.py
gave this table from that run's folders: wall seconds of each run, with the CPU seconds that a
command bench prints (the 30 offset samples at tt summed).

=================== ============= ============= ============= =============
Bench (sdm)         tt            ss_cold       ss_hot        ff_cold
=================== ============= ============= ============= =============
modulator           523 (506 CPU) 502 (494 CPU) 495 (477 CPU) 737 (707 CPU)
sine                590 (545 CPU) 533 (514 CPU) 517 (498 CPU) 738 (741 CPU)
model               160 (201 CPU) 160 (208 CPU) 155 (193 CPU) 163 (262 CPU)
wake                168           170           157           200
settle              113           95            94            93
phases              37            33            29            32
offset (samples)    750
cic_flow            233
settle (integ1)     78            76            81            84
settle (integ2)     94            88            92            96
=================== ============= ============= ============= =============

The rest of this section is the earlier state, from the CI run of a clean clone of commit 07a0d8e (`.ci/run` with an
empty HOME, alone on the 8 cores), from its run folders under build/signoff/ and its logs;
tools/run_times.py wrote the table. Each cell is the wall time of one run in seconds, from its
command line to the last file it wrote, with the CPU time that a command bench prints. Up to
eight runs shared the cores; every transistor deck but the settle decks and the forced-code runs ran two ngspice threads (entry "Two ngspice threads, and runs that did not repeat"). The 30 offset samples at tt are summed.
The wake runs in this table had the 2 ns step and the 1.95 us window, which were taken back
(cut 3 below); the old wake bench took 635 CPU s at ss_cold in the comparison below.

.. list-table::
   :header-rows: 1

   * - Bench (signoff/sdm.toml)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - modulator (transistor run alone)
     - 1478 (1405 CPU, 1121)
     - 1427 (1393 CPU, 1098)
     - 1319 (1276 CPU, 1010)
     - 1622 (1574 CPU, 1224)
   * - sine (transistor run alone)
     - 1536 (1458 CPU, 1168)
     - 1482 (1417 CPU, 1119)
     - 1298 (1276 CPU, 1000)
     - 1696 (1649 CPU, 1283)
   * - model
     - 335 (434 CPU)
     - 298 (403 CPU)
     - 298 (405 CPU)
     - 276 (453 CPU)
   * - settle
     - 330
     - 326
     - 341
     - 354
   * - wake
     - 147
     - 143
     - 160
     - 159
   * - phases
     - 111
     - 98
     - 93
     - 83
   * - stability, decision, noise
     - 30
     - 38
     - 36
     - 40
   * - offset (30 samples), ota_offset
     - 819
     -
     -
     -
   * - cic_flow, cic, cic_reset
     - 252
     -
     -
     -

The first integrator's configuration ran its settle bench in 335, 320, 337 and 372 s (tt,
ss_cold, ss_hot, ff_cold) and the second's in 238, 240, 242 and 266 s; the modulator's three
planted faults took 360 s. The whole run took 53.7 minutes and 347.1 CPU minutes (345.6 user,
1.5 system), against 62.9 and 411 on 7819d40. The 288-cycle modulator and sine runs are 55% of
the CPU time.

Devices that each block simulates (MOS devices; the extracted netlists also hold the MIM
capacitors and resistors as devices, and Magic's wiring capacitors):

.. list-table::
   :header-rows: 1

   * - Block
     - Schematic MOS
     - Extracted devices (MOS)
     - Extracted capacitors
   * - sdm_integ1
     - 75
     - 318 (249), 526 before the fingers were halved
     - 611, 671 before
   * - sdm_integ2
     - 53
     - 114 (84)
     - 340
   * - sdm_summer, 2 x sdm_comparator, sdm_bias, sdm_phases
     - 538
     - schematics
     -

The cuts, in the order tried:

1. Fewer, wider fingers in the drawn first integrator (entry "Every finger a device"): 526 to
   318 extracted devices.
2. A 2 ns maximum step in the modulator, sine and forced-code runs, with xmu = 0.4 against
   the ringing of the trapezoidal rule (the wake bench tried it too, see 3) (entry "Ringing of the trapezoidal rule at a 2 ns step").
3. Shorter runs: the forced-code schedule from 67 to 57 cycles, kept; the wake bench's second
   power-down window from 10 to 1.95 us, taken back with its 2 ns step. CI on 07a0d8e read
   ota1_cm_wake at 21.04 mV at ss_hot against 20 mV. Reruns of that wake deck at ss_hot gave
   -20.8 mV with the 10 us window at 2 ns, -20.8 mV with the first integrator from its
   schematic, -18.0 and -20.5 mV with the second integrator's schematic at 50 and 70 uA, and
   -10.4 mV with the 10 us window and the old 0.5 ns step without xmu (9.1 mV on 7819d40). The
   common mode right after a release moves fast, and the 2 ns step does not hold it, so the wake
   bench is back to its old window and step.

With both integrators extracted, the modulator's transistor run took 1098 CPU s at ss_cold
against the budget of 600 s, and CI 53.7 minutes and 347 CPU minutes against 30 minutes and 200.
The three budgets stand on the pending list with these figures. The second integrator's
extraction added to every long run what the cuts took off; the next levers are the extracted
capacitor count (Magic's coupling capacitors outnumber the devices) and a coarser
truncation-error tolerance, each to be shown with ``make compare``.

Old settings against new
   ``make compare`` ran the modulator, sine, wake and model benches at ss_cold on 48f9365 (the
   second integrator drawn, the old fingers, a 0.5 ns step, the 67-cycle schedule and the 10 us
   wake window) and on f38eb89 (the cuts), every bench as its own `signoff sim`, about twelve
   runs sharing the eight cores. The table below holds every printed figure. The bench CPU fell
   from 2432 to 1394 s (modulator), 2451 to 1393 s (sine), 635 to 165 s (wake, before the window
   was taken back) and 970 to 501 s (model). Six figures moved by a tenth of their margin or
   more: the sine tracking error fell from 0.0347 to 0.0295% FS (0.34 of its margin); the model
   bench's noise gap from 0.30 to 0.24 dB (0.30), an average over eight seeds; its fitted g from
   -1.2e-5 to -2.8e-5 at OSR 128 (0.42) and from 2.884e-3 to 2.812e-3 at OSR 32 (0.14), against
   standard errors of the fit of 2 to 3.4e-5 and 1.9 to 7.2e-5 from the same runs; its OSR 32
   fit from 39 to 42 cycles (0.20), the shorter schedule itself; and sndr128 from 88.73 to 87.92
   dB (0.30). The model's SNDR at OSR 128 over seeds 1 to 8 spans 88.70 to 90.30 dB (mean 89.33)
   with the old parameters and 87.92 to 90.00 dB (mean 88.80) with the new, so the seed-1 move is
   inside the figure's own spread. Forced-code reruns that swapped the netlists and the settings
   at ss_cold put the OSR 128 g move on the settings (-1.2e-5 to -3.0e-5 on the old netlists)
   rather than on the fingers (-1.2e-5 to 0.0 with the old settings). The running modulator's
   resonator_osr128 figure had no margin to share: it was outside its row on both sides
   (-7.8e-5 and -9.2e-5).

Merged extraction, lean phase generator and short settle runs against the old design
   ``make compare`` then ran the modulator, sine, wake, model and settle benches at ss_cold on
   59bbefa (signoff's extraction, the phase generator of kit cells, the settle transfer at
   4.55 us) and on 8f9d958 (the merged extraction, the phase generator of own gates, the transfer
   at 3.55 us, and the running and forced-code fits with the previous DAC level as a regressor).
   The before side ran two benches at a time beside other work, the after side five at a time.
   The bench CPU fell from 1235 to 459 s (modulator), 1253 to 454 s (sine), 389 to 189 s
   (wake), 370 to 210 s (model) and 312 to 114 s (settle), and the modulator's transistor run
   from 954.7 to 349.0 CPU s. Five figures moved by a tenth of their margin or more:

   - sine osr32_g, 2.752e-3 to 2.812e-3 (0.11 of its margin), and model osr128_g, -2.82e-5 to
     -8.5e-6 (0.90): both fits now carry the previous DAC level (6.8e-5 in the forced-code run,
     5.7e-5 in the sine run), which the old fits had put on g. The model's g at OSR 128 moved
     towards zero.
   - sine track_error_pct, 0.0295 to 0.0325% FS: the table measures it against the 0.05% FS of
     sine_track_tt, a row of the typical corner. Against the 0.1% FS of sine_track at ss_cold
     the move is 0.04 of the margin.
   - model sndr128_db, 87.92 to 89.25 dB, and sndr32_db, 65.47 to 65.15 dB (0.69 and 0.22 of
     their margins). The model's SNDR of one seed moves with any change of its parameters. Over
     seeds 1 to 8 the OSR 128 figure spanned 87.92 to 90.00 dB with the earlier parameters (entry
     above), and the long record's 20 seeds span 63.0 to 70.7 dB at OSR 32, so both moves are
     inside the figures' own seed spread.

   The running modulator's resonator_osr128 figure moved from -9.20e-5 to -1.65e-4 (+-1.8e-5).
   The new phase generator puts the loop into another limit cycle at quarter scale (period 8,
   with -1 codes), and the fit on it is no better conditioned (entry "Previous DAC level read as
   a resonator"). Every other figure moved by less than a tenth of its margin, or has no limit.
   The phase generator of own gates on the after side was taken back later (entry "Generator of
   its own gates"), so the design as it stands has the kit-cell generator of the before side with
   the merged extraction and the short settle runs of the after side.

   .. include:: compare_ss_cold.rst

Transfer start of the settle benches
   The settle benches held the loop at u = 0 and code 0 until 4.55 us and ran to 5.15 us at a
   0.2 ns maximum step for one 45 ns transfer. A copy of benches/settle.sp in the modulator
   configuration (both integrators extracted), run to 4.55 us at ss_cold and ss_hot, followed the
   bias lines and both output common modes from the release of pd at 0.95 us. The reset window
   ends at 1.75 us. The table gives the first rising clock edge from which each quantity stays
   within its bound of its value at 4.55 us.

   .. list-table::
      :header-rows: 1

      * - Quantity
        - Bound
        - ss_cold (us)
        - ss_hot (us)
      * - nbias
        - 0.1%
        - 1.95
        - 1.95
      * - ncas
        - 0.1%
        - 2.15
        - 2.05
      * - pcas
        - 0.1%
        - 2.25
        - 2.75
      * - pbias
        - 0.1%
        - 2.45
        - 2.65
      * - OTA2 output common mode
        - 3 mV
        - 2.35
        - 2.35
      * - OTA1 output common mode
        - 3 mV
        - 3.35
        - 3.55

   OTA1's common mode is the last to settle. About half a microsecond after the reset ends it is
   34 mV (ss_cold) and 31 mV (ss_hot) below its settled value, and the error then falls by a
   ratio of 0.77 to 0.79 a cycle. The transfer's phase 1 now starts at 3.55 us, the first edge
   at which every bias line is within 0.1% and both common modes are within 3 mV at both
   corners. That is 18 clock periods after the end of the reset window, so the timing does not
   depend on the phase generator's detail. The run ends at 4.08 us, 30 ns after the clock
   resumes (p2 falls about 1.5 ns after it), and the second integrator's deck steps its input at
   3.45 us. Every run is now 4.08 us long, 79% of the old 5.15 us.

   The whole run keeps the 0.2 ns step, because ngspice takes the maximum step once for each
   analysis. A later tstart changes no step (a small deck gave the same count of time points),
   and in ngspice's source every breakpoint cuts the integration order to one and the next step
   to a tenth, so a breakpoint schedule would change the figure.

   The table holds every settle figure, old against new, with the share of its margin that it
   moved (limits 40 ns and 8.8%). The old figures at ss_cold and ss_hot, and for the modulator
   configuration at every corner, are from runs of the old decks on 59bbefa. The old figures of
   the other cells are from CI on 07a0d8e, which the ss_cold and ss_hot runs reproduce within
   0.01 ns. The CPU seconds are those of the ngspice process. Two runs of this comparison at a
   time shared the eight cores with other simulations, so a run's CPU time varies with the load
   (the eight runs of the old decks took 216 to 314 s). Those eight took 2191 CPU s with the old
   decks and 1589 s with the new (73%), and the twelve new runs 2341 s. The largest move is 0.6%
   of a margin (integ2_settle_extracted at ss_hot).

   .. list-table::
      :header-rows: 1

      * - Configuration
        - Corner
        - settle_ns old
        - settle_ns new
        - Share of margin
        - Overshoot old (%)
        - Overshoot new (%)
        - Share of margin
        - CPU s old
        - CPU s new
      * - sdm
        - tt
        - 16.499
        - 16.507
        - 0.03%
        - 0.000
        - 0.000
        - 0.00%
        - 293
        - 221
      * - sdm
        - ss_cold
        - 27.534
        - 27.556
        - 0.18%
        - 0.000
        - 0.000
        - 0.00%
        - 253
        - 185
      * - sdm
        - ss_hot
        - 26.693
        - 26.719
        - 0.20%
        - 0.000
        - 0.000
        - 0.00%
        - 255
        - 176
      * - sdm
        - ff_cold
        - 12.094
        - 12.097
        - 0.01%
        - 0.013
        - 0.013
        - 0.00%
        - 304
        - 245
      * - integ1
        - tt
        - 16.52 (CI)
        - 16.528
        - 0.03%
        - 0.000 (CI)
        - 0.000
        - 0.00%
        -
        - 199
      * - integ1
        - ss_cold
        - 27.593
        - 27.611
        - 0.15%
        - 0.000
        - 0.000
        - 0.00%
        - 297
        - 245
      * - integ1
        - ss_hot
        - 26.743
        - 26.757
        - 0.11%
        - 0.000
        - 0.000
        - 0.00%
        - 314
        - 225
      * - integ1
        - ff_cold
        - 12.01 (CI)
        - 12.014
        - 0.01%
        - 0.014 (CI)
        - 0.014
        - 0.00%
        -
        - 207
      * - integ2
        - tt
        - 21.79 (CI)
        - 21.801
        - 0.06%
        - 0.000 (CI)
        - 0.000
        - 0.00%
        -
        - 172
      * - integ2
        - ss_cold
        - 36.129
        - 36.113
        - 0.41%
        - 0.000
        - 0.000
        - 0.00%
        - 259
        - 123
      * - integ2
        - ss_hot
        - 34.831
        - 34.861
        - 0.58%
        - 0.000
        - 0.000
        - 0.00%
        - 216
        - 169
      * - integ2
        - ff_cold
        - 17.49 (CI)
        - 17.475
        - 0.07%
        - 0.000 (CI)
        - 0.000
        - 0.00%
        -
        - 174

Real-number model and its block runs
------------------------------------

The model's parameters come from three block runs that each bench makes at its own corner
(tools/model_blocks.py): a forced-code run of both integrators and the summer in each mode
(benches/loop.sp), and a run of the frozen OTA networks for noise, output limits and Cs1
(benches/model_network.sp). Figures in this section are from the typical corner with the
extracted first integrator, in `signoff sim` runs of the model bench, unless an entry says
otherwise.

Residue at the end of the transfer window
   The first cut took the settling time constant from the residue that the 200 mV transfer
   leaves at the end of a normal transfer window (45.3 ns at tt), against the value reached 440 ns
   later. That residue was 2 to 4 uV of the opposite sign to the step, because x1 keeps drifting
   slowly through the long phase, so the fit gave no time constant at all. The time constant now
   comes from the tail between 5% and 0.5% of the step (1.7 ns for OTA1 and 3.3 ns for OTA2 at
   tt), and the slew rate from the steepest 1 ns of the 700 mV transfer. The bench prints the
   measured residues beside the model's, which shows that the model leaves out a slow part of
   a few microvolts (1e-5 of the step). That part acts as a gain error of 1e-5 and is not
   modelled.

Common mode after the release is not geometric
   The output common modes do not decay from one start value. OTA1 peaks at 58 mV one cycle after
   the release and OTA2 at 62 mV eight cycles after it, when the integrators leave reset, and
   both settle at an offset of their own (4 and 12 mV above vcm at tt) rather than at vcm. A
   geometric fit from the release left residuals of 7.5 and 10 mV. The fit now starts at the
   peak and takes the decay towards the settled level (ratios 0.32 and 0.73 a cycle, residuals
   3.7 and 0.5 mV), and the model starts each common mode at its peak error. The model reaches
   vcm rather than the settled level, which moves the swing limit by at most 12 mV of about
   600 mV.

Output limits from a railed operating point
   Driving each OTA network with a gate offset of 0.8 V put the outputs at 0.08 and 1.67 V,
   which is where the output devices leave saturation altogether, not where the integrator stops
   being linear. The network run now steps the offset from 0.05 to 0.8 V and takes the outputs
   at the last step where the OTA keeps a tenth of its small-signal gain (0.30 and 1.50 V for
   OTA1 at tt). A first version placed 23 copies of each network in one operating point and
   took over five minutes. One copy of each, stepped with alter, takes under a minute.

Kit buffer missing from the cell netlist
   The forced-code run replaces the comparators' done flags with a kit buffer on the latch
   clock, as the settle bench does. A command bench gets only the listed cells in
   $SIGNOFF_NETLIST, so the buffer was undefined. tools/model_blocks.py copies its subcircuit
   from the kit's standard-cell netlist when the cell netlist lacks it.

Deck without an analysis line
   ngspice in batch mode ends a deck whose analyses are all in the control block with "no
   simulations run", which the run's error check took for a failure. The network deck now ends
   its control block with quit.

Noise check of n1
   The model bench compares the in-band noise that n1 adds with sigma^2/OSR, from the difference
   of runs with and without n1. At OSR 32 the quantization noise sits about 20 dB above the
   thermal floor, and the difference of two runs was dominated by the change of the quantization
   pattern (10 dB off at tt). At OSR 128 with the corner's own sigma the two are of one size, and
   a single seed was within 0.3 dB at tt but not at every corner. The check now runs at OSR 128
   with ten times sigma, where the added noise stands well above the quantization noise. Four
   seeds (11 to 14) still left the gap at -0.4 dB, near the 0.5 dB bound, and sixteen gave
   -0.11 dB, so the bench averages eight fixed seeds (1 to 8).

Resonator fitted in the OSR 128 mode
   In the first schedule the forced-code run had only the stepped input, where x2 follows x1, so
   the columns of g, leak1 and the offset were nearly collinear. At ss_cold the fit gave
   g = -2.6e-4 in the OSR 128 mode, where no resonator capacitor is switched in, and the model's
   sndr128_db fell to 85.64 dB against the row's 86 dB. The schedule now adds hold segments that
   park x2 at +-0.35 FS with code 0 and u = 0 for eight cycles each, which separates the three
   columns. The ss_cold model bench with the new schedule (signoff sim of the model bench at
   ss_cold, commit a4035e5, extracted first integrator) fitted g = -3.2e-5 and gave 89.05 dB.

Reset window missing from the model
   The first replay of the sine run started the model at the release of pd, while the phase
   generator holds both integrators in reset for the first cycles. The model's states ran ahead
   of the transistor's, and the rms x1 error was 30% FS. The model now holds its states at zero
   and its code at 0 for reset_cycles, taken from the forced-code run (the first rise of phase 2,
   8 cycles at tt).

Free-running replay
   A replay that ran the model's own states for the whole record accumulated the slow parts that
   the model leaves out, and the x2 error grew to 4.5% FS by the end of the 288 cycles. The
   replay now predicts one cycle at a time from the transistor's states at the start of the
   cycle, with its input and code, which is what the state equations claim. On the tt sine run
   the errors are 0.0071% (x1) and 0.0042% (x2) FS with no differing decision. An offline replay
   of the same tt data with one parameter slipped at a time (leak1 of 1e-2, a changed a1, the sign
   of g, a changed a2, summer weights of 3.6 and 2.4, a threshold of 0.4) moved a row past its
   bound in each case.

Decimator flow
   The stock flow stopped reading the synthesised netlist on the signed output port (STA-0171).
   The flow's synthesis hook wraps the decimator in a top level with plain ports. With the
   default core margin, data[22] sat beside the via stack of the last power strap and left two
   spacing errors that detailed routing did not clear; a core margin of 4 um removes them.
