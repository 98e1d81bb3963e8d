Dual-rate delta-sigma modulator
===============================

This IP converts the differential baseband of a stepped-frequency breast-imaging radar on
SKY130. It is a fully differential, second-order switched-capacitor delta-sigma modulator with
input feed-forward into a passive charge-sharing summer, a 3-level quantizer and a 3-level DAC,
clocked at 10 MHz. A third-order CIC decimator turns the code stream into 23-bit words at
78.125 kS/s (OSR 128, band 39.06 kHz) or 312.5 kS/s (OSR 32, band 156.25 kHz). The radar powers
the modulator down between frequency steps, so the bias has a start-up boost, the common-mode
feedback is preset in power-down, and the decimator discards the codes of the wake-up by itself.

.. code-block:: text

    inp/inn ──┬──────────────────────────────────────────────┐ u (weight 1)
              │                                               ▼
              │  ┌──────────┐  x1   ┌──────────┐  x2   ┌─────────────┐ hi/lo ┌─────────────────┐ up/dn  ┌─────────┐
              └─►│ integ1   ├──┬───►│ integ2   ├──┬───►│ summer      ├──────►│ comparator x2   ├──┬────►│ sdm_cic ├─► data, valid
      DAC ──────►│ a1 = 1/2 │  │x1  │ a2 = 1   │  │    │ 1 : 4 : 2   │       │ preamp+StrongARM│  │     └─────────┘
      (3-level)  └────▲─────┘  └───────────────────┼───►│ +threshold  │       └─────────────────┘  │
                      │ resonator -g*x2 (OSR 32)   │    └─────────────┘                            │
                      └────────────────────────────┘                                               │
      DAC levels +vref/0/-vref selected by up/dn ◄───────────────────────────────────────────────┘

The loop has STF = 1 and NTF = (1 - z^-1)^2. In the OSR 32 mode a 28 fF capacitor feeds -x2 back
into the first integrator (g = Cg/Ci1 = 2.8e-3), which moves the NTF zeros to about 84 kHz. The
first integrator (Cs1 = 5 pF, Ci1 = 10 pF) sets the thermal noise. Both integrators are drawn by
scripts and simulated from their extracted layouts.

Ports
-----

.. list-table:: sdm_modulator (cells/sdm_modulator.spice)
   :header-rows: 1

   * - Port
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog in
     - common mode 0.9 V, full scale +-0.8 V differential
   * - vrefp, vrefn, vcm
     - reference in
     - 1.3 V, 0.5 V and 0.9 V, each through up to 50 ohm
   * - ibias
     - current in
     - 10 uA into the pin
   * - clk
     - digital in
     - 10 MHz, 50% duty
   * - pd
     - digital in
     - high powers down and resets the loop; after power-up, hold it high for at least 1.5 us
       after the supply and ibias reach their levels (with up to 2 pF on the ibias pin)
   * - osr32
     - digital in
     - high selects the OSR 32 mode; change it only while pd is high
   * - up, dn
     - digital out
     - code +1 (up), -1 (dn) or 0 (neither), valid from 5 ns after the falling clock edge to the
       next one, both low while pd is high

.. list-table:: sdm_cic (rtl/sdm_cic.sv)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the modulator clock; up and dn are sampled on its rising edge
   * - rst_n
     - in
     - asynchronous reset, active low
   * - pd
     - in
     - the modulator's power-down, sampled on the rising edge
   * - osr32
     - in
     - the modulator's mode pin, latched at the end of the wake-up wait
   * - up, dn
     - in
     - the modulator's code; both high counts as 0
   * - data[22:0]
     - out
     - signed word, full scale +-2^21 in both modes (the OSR 32 word is shifted left by 6)
   * - valid
     - out
     - one-cycle strobe for each new word

Operation
---------

Drive pd low to convert. The bias starts at once, and the integrators stay in reset with the
phases frozen in phase 1 until the eighth rising clock edge, while the bias lines settle. The
first decision after that is a valid code, and the loop has settled by cycle 32. Hold osr32 at its
new value before you release pd, because the resonator and the decimation ratio both follow it.

After power-up, hold pd high for at least 1.5 us after the supply and ibias reach their levels
(with up to 2 pF on the ibias pin), because the bias lines are charged by the ibias current alone.
A release 0.4 us after a 100 ns power-up fails the wake rows. The wake-up figures below hold for a
release from a settled power-down, and the power-up figures for a release 1.5 us after a 100 ns
ramp of the supply, the references and ibias, with 2 pF on the ibias pin.

The decimator counts edge 1 as the first rising edge that samples pd low. It ignores the codes of
edges 1 to 32, latches osr32 at edge 32, integrates from edge 33, and raises valid for the first
time after edge 32 + 3R, when all three comb stages hold samples from after the wait. Words then
follow every R edges.

.. list-table:: Decimator timing after pd falls
   :header-rows: 1

   * - Mode
     - R
     - First valid after edge
     - Time to the first word
     - Word rate
   * - osr32 low
     - 128
     - 416
     - 41.6 us
     - 78.125 kS/s
   * - osr32 high
     - 32
     - 128
     - 12.8 us
     - 312.5 kS/s

Each word is the sinc3 sum of the last 3R - 2 codes, scaled so that a constant code of +1 gives
exactly +2^21. Raising pd clears the decimator and holds valid low. A word whose strobe comes in
the cycle where pd rises is still delivered, because it was complete.

Real-number model
-----------------

model/sdm_model.sv is a per-cycle model of the loop in real arithmetic, in full-scale units
(1 FS = 0.8 V differential). One rising clock edge is one cycle:

.. code-block:: text

    yhi = u + w1hi*x1 + w2hi*x2 - thhi          ylo = u + w1lo*x1 + w2lo*x2 - thlo
    v   = +1 if yhi > 0, -1 if ylo < 0, else 0
    d1  = a1*u - a1dac*v - g*x2 + n1            n1 = a1 * sigma * gaussian
    x1' = (1 - leak1)*x1 + d1 - s1(d1)          s: slew, then a linear tail, over transfer_ns
    x2' = (1 - leak2)*x2 + a2*x1 - s2(a2*x1)
    each state clipped at the swing left by its OTA's output common mode
    cm' = vcm + ratio*(cm - vcm), from its start value at the release of pd

The integrators stay at zero and the code at 0 for reset_cycles cycles after the release, as the
phase generator holds them. Every parameter comes from block runs that the bench makes at its own
corner with the extracted first integrator (tools/model_blocks.py), and none is typed in:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - a1, a1dac, g, leak1, leak2, a2, the summer weights and thresholds
     - forced-code run of both integrators and the summer in each mode (benches/loop.sp): the
       codes of an ideal loop for a stepped input, then x2 parked at +-0.28 V with code 0; a
       least-squares fit on the cycles with both states inside +-0.45 FS
   * - slew1, tau1, slew2, tau2, transfer_ns
     - the same run, two long transfers of 200 and 700 mV at its end
   * - cm1_start, cm1_ratio, cm2_start, cm2_ratio, reset_cycles
     - the same run, from the release of pd
   * - swing limits, sigma
     - frozen OTA networks (benches/model_network.sp): the outputs where the gain falls to a
       tenth, .noise of the OTA, its feedback and its bias, and Cs1 from the cell netlist for
       4kT/Cs1

The noise of one cycle is the white noise with the same in-band power as kT/C of both phases plus
the OTA's sampled noise, so it is an estimate from .noise and kT/C. The model bench runs a -6 dBFS
sine for 65536 cycles in each mode (bin 83 at OSR 128 and bin 331 at OSR 32, prime bins near a
third of each band) in a Hann window and prints the in-band SNDR. The modulator bench runs the
model on its own quarter-scale DC stimulus and release and prints the gap of the two triangular
means. The sine bench replays its transistor run one cycle at a time: each model cycle starts
from the transistor's states and takes its input and code, and the rms error of the predicted x1
and x2 and the decisions that the model would take otherwise (more than 0.02 FS from a threshold)
are held by rows.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_cold
(1.98 V, 0 C). Min and max are taken over the corners where a row runs at every corner, and Typ is
tt. Every figure is from the CI run of a clean clone of commit 7df08e9 (`signoff run` of
signoff/sdm.toml, signoff/integ1.toml and signoff/integ2.toml, each SIGNOFF PASS), which the
README's results table gives in full. The rows marked fast and hot and the power-up rows run at
the points that their conditions give. In the From column, "extracted integ1" means the whole
modulator in ngspice with both integrators from their merged extracted layouts and the other
blocks from their schematics, and "model" means the real-number model with parameters from block runs of the same
netlists at the same corner. The noise figures are estimates from .noise and kT/C, because
ngspice has no periodic noise analysis.

.. list-table:: Electrical characteristics over tt, ss_cold, ss_hot and ff_cold
   :header-rows: 1

   * - Parameter (row)
     - Conditions
     - Min
     - Typ
     - Max
     - Specification's limit
     - From
   * - SNDR, OSR 128 (sndr_osr128)
     - -6 dBFS sine, 65536 cycles
     - 88.54
     - 88.71
     - 89.54
     - >= 86 dB
     - model
   * - SNDR, OSR 32 (sndr_osr32)
     - -6 dBFS sine, 65536 cycles
     - 64.46
     - 64.46
     - 66.39
     - >= 64 dB
     - model
   * - DC error (dc_mean)
     - quarter scale, 256 cycles after 32
     - 0
     - 0
     - 0.0061
     - <= 1 % FS
     - extracted integ1
   * - Sine tracking error (sine_track)
     - OSR 32, 288 cycles
     - 0.02032
     - 0.02257
     - 0.02801
     - <= 0.1 % FS
     - extracted integ1
   * - Supply power (power)
     - tt, 1.8 V, 27 C
     -
     - 2.108
     -
     - <= 2.8 mW
     - extracted integ1
   * - First OTA settling to 0.1 % (ota1_settle)
     - 200 mV step up from zero at code 0 (no DAC charge)
     - 12.09
     - 16.5
     - 27.55
     - <= 40 ns
     - extracted integ1
   * - OTA1 common mode 2 us after pd falls (ota1_cm_wake)
     - worse of two releases
     - 1.955
     - 1.955
     - 10.29
     - <= 20 mV
     - extracted integ1
   * - OTA2 common mode 2 us after pd falls (ota2_cm_wake)
     - worse of two releases
     - 5.435
     - 7.538
     - 9.996
     - <= 20 mV
     - extracted integ1
   * - OTA1 common mode 2 us after pd falls, fast and hot (ota1_cm_wake_fast_hot)
     - ff, 85 C, 1.62 and 1.98 V, worse of two releases
     - 3.798
     -
     - 6.822
     - <= 20 mV
     - extracted integ1
   * - OTA2 common mode 2 us after pd falls, fast and hot (ota2_cm_wake_fast_hot)
     - ff, 85 C, 1.62 and 1.98 V, worse of two releases
     - 5.245
     -
     - 7.808
     - <= 20 mV
     - extracted integ1
   * - OTA1 common mode 2 us after the first release (ota1_cm_powerup)
     - pd released 1.5 us after a 100 ns power-up, 2 pF on ibias, ff, 85 C, 1.62 and 1.98 V
     - 0.2305
     -
     - 5.784
     - <= 20 mV
     - extracted integ1
   * - OTA2 common mode 2 us after the first release (ota2_cm_powerup)
     - pd released 1.5 us after a 100 ns power-up, 2 pF on ibias, ff, 85 C, 1.62 and 1.98 V
     - 5.674
     -
     - 5.928
     - <= 20 mV
     - extracted integ1
   * - Comparator offset, sigma (comparator_offset)
     - 30 mismatch samples, tt
     -
     - 2.943
     -
     - <= 8 mV
     - schematic
   * - First OTA offset, sigma (ota1_offset)
     - 30 mismatch samples, tt
     -
     - 0.5133
     -
     - <= 2 mV
     - schematic OTA1 core
   * - First OTA noise, OSR 128 (ota1_noise_osr128)
     - estimate from .noise and kT/C
     - 94.42
     - 101
     - 106.7
     - <= 120 % of 4kT/Cs1
     - schematic OTA1 core
   * - First OTA noise, OSR 32 (ota1_noise_osr32)
     - estimate from .noise and kT/C
     - 89.91
     - 96.31
     - 101.7
     - <= 120 % of 4kT/Cs1
     - schematic OTA1 core
   * - First integrator gain (integrator1_gain)
     -
     - 0.4989
     - 0.4991
     - 0.4993
     - 0.475 to 0.525
     - extracted integ1
   * - DAC to input gain ratio (integrator1_dac_ratio)
     -
     - 0.9993
     - 0.9995
     - 0.9998
     - 0.996 to 1.004
     - extracted integ1
   * - Resonator g, OSR 32 (resonator_osr32)
     -
     - 0.002655
     - 0.002795
     - 0.002795
     - 0.0022 to 0.0034
     - extracted integ1
   * - Model against transistors, DC (model_agreement)
     - quarter scale
     - 0
     - 0.0182
     - 0.0242
     - <= 0.5 % FS
     - model against extracted integ1
   * - CIC setup slack (cic_setup_slack)
     - 10 MHz, 5 % derate
     -
     - 20.5
     -
     - >= 0 ns
     - routed, slow and fast Liberty
   * - CIC hold slack (cic_hold_slack)
     - 10 MHz, 5 % derate
     -
     - 0.1471
     -
     - >= 0 ns
     - routed, slow and fast Liberty

With kT/C and without quantization noise, the noise estimate puts the thermal floor 91.9 dB below
a -6 dBFS tone at OSR 128 and 86.0 dB at OSR 32 at tt (91.1 and 85.1 dB at ss_hot), from the
schematic OTA core. This floor is why the stretch SNDR of 92 dB at OSR 128 is missed: the model
reaches 88.5 to 89.5 dB over the corners.

Curves
------

The curves are drawn by tools/datasheet_plots.py (`make datasheet`) from the model bench's run
folders of the same CI run.

.. image:: model_spectrum.png
   :width: 80%

The model's output spectrum at -6 dBFS at tt, 65536 cycles in a Hann window. The dashed lines
mark the two bands. In the OSR 32 mode the resonator's notch sits inside the band.

.. image:: model_sndr_amplitude.png
   :width: 80%

SNDR against input amplitude from the model at tt, in 5 dB steps. The peak SNDR is 89.6 dB at
OSR 128 and 65.7 dB at OSR 32, both at -5 dBFS. Above that the 3-level quantizer overloads, and
the SNDR falls to 53 dB and 40 dB at 0 dBFS. The dynamic range, taken where a line through the
points at -40 dBFS and below reaches 0 dB, is 90.8 dB at OSR 128 and 84.2 dB at OSR 32. The
points below -60 dBFS scatter by a few dB, so the dynamic range is an estimate.

.. image:: common_mode_wake.png
   :width: 80%

Both OTAs' output common mode after the release of pd at every corner, from the model bench's
forced-code block run with the extracted first integrator. The integrators are held in reset
until the eighth rising edge (0.8 us), and forced codes and a stepped input drive them after it.
In the reset window the first OTA's common mode overshoots by up to 130 mV at ss_cold and ss_hot
while the bias lines start, and it has settled before the first transfer.
The rows ota1_cm_wake and ota2_cm_wake come from the modulator's own wake bench instead, at the
end of the phase 2 nearest 2 us after each release.

.. image:: settling_extracted.png
   :width: 80%

The first integrator's 200 mV transfer in the same block run, as the error against its final
value, with the extracted core. The grey line is 0.1%.

Long transistor record
----------------------

A 288-cycle modulator run is too short for an SNDR, so `make long` checks the model against a
longer transistor record outside CI. It simulates the whole modulator from its schematics in the
OSR 32 mode for 2048 decisions with a coherent -6 dBFS sine (bin 7 of 2048, 34.18 kHz), computes
the SNDR over the OSR 32 band from the bitstream, and runs the model with the same corner's block
runs on the recorded input with seeds 1 to 20. A record this short varies by several dB from one
noise realisation to the next, so the transistor figure is placed in the spread of the seeds
rather than compared with one model run. The table is from `make long` on commit a4035e5, one
ngspice thread a corner, three corners side by side.

.. list-table:: Long record, OSR 32, 2048 decisions, schematic transistors against the model
   :header-rows: 1

   * - Corner
     - Transistor SNDR
     - Model SNDR, 20 seeds (min, median, max)
     - Seeds below the transistor
     - Transistor codes -1 / 0 / +1
     - Model codes, mean of 20 seeds
     - Transistor CPU time
   * - tt
     - 65.71 dB
     - 63.66, 66.39, 69.94 dB
     - 6 of 20
     - 533 / 983 / 532
     - 549 / 950 / 548
     - 85 min
   * - ss_cold
     - 66.68 dB
     - 63.96, 66.81, 70.69 dB
     - 9 of 20
     - 549 / 952 / 547
     - 547 / 956 / 545
     - 86 min
   * - ff_cold
     - 66.66 dB
     - 62.99, 65.46, 68.91 dB
     - 13 of 20
     - 541 / 967 / 540
     - 537 / 976 / 536
     - 93 min

Every transistor figure falls inside the model's spread at its corner, and its code histogram is
within the range of the model's 20 histograms (the model's zero count spans 887 to 985 at tt,
927 to 991 at ss_cold and 933 to 1013 at ff_cold). The extracted first integrator was not used
in these records, because each would take about twice as long.

Layout
------

.. image:: sdm_integ1_layout.png
   :width: 60%

The first integrator is drawn by layout/sdm_integ1.py (`make layout`) and measures 244 by
551 um. Cs1 and Ci1 of both sides form one common-centroid array of 24 MIM units of 1.25 pF
inside a ring of dummy units, with each unit's top plate taken out on met4 spines along its
sides. The OTA's input pair is drawn A B B A around a common source in its own guard ring with
a dummy at each end, and the mirror sinks and sources alternate by pairs of fingers.

.. image:: sdm_integ2_layout.png
   :width: 40%

The second integrator is drawn by layout/sdm_integ2.py and measures 133 by 274 um: Cs2 and Ci2
as one common-centroid array of eight 0.25 pF units inside a ring of dummy units, the input
pair A B B A between dummy fingers in its own guard ring, and interleaved sink, cascode and
source rows. Its OTA runs at 70 uA, because the drawn core's 110 fF of output wiring took the
50 uA design past the 40 ns settling row. The other blocks are schematics only. `signoff run
signoff/integ1.toml` and `signoff run signoff/integ2.toml` check each drawn core for DRC in the
kit's KLayout deck and in Magic's rules, LVS against its schematic, and its settling and
overshoot rows on the extracted netlist.

Open items
----------

The electrical characteristics above are from the CI run of 7df08e9. The planted faults in a
circuit, in the model's parameters, in the layout and in the logic are caught. These items stay
open:

- The stretch SNDR of 92 dB at OSR 128 is missed (88.5 to 89.5 dB from the model in CI on
  7df08e9), because the first integrator's thermal noise floor is 91.9 dB below the tone at tt.
- The OSR 32 SNDR has 0.46 dB of margin at its worst corner (64.46 dB at tt against 64 dB, CI on
  7df08e9). It is one draw of the model's noise: the same tt parameters read 64.46 to 65.68 dB
  over seeds 1 to 6, and those of 86cfc29 65.19 to 66.34 dB.
- The schematics hold 666 MOS devices against the plan's budget of 500, most of them in the kit
  cells of the phase generator.
- The running fit of the OSR 128 resonator on the quarter-scale DC record meets the project's
  +-5e-5 in CI on 7df08e9 (-3.4e-5 at ss_hot the largest), but it is one draw with a standard
  error of 1.6e-4 at ff_cold, where it read -5.10e-5 in CI on 4dbcd87. The forced-code fit of
  the same netlists reads within 1e-5 at every corner (doc/design_notes.rst, "Previous DAC level
  read as a resonator").
- The long transistor record runs on schematics only.
- A clean CI run took 41.6 minutes on 8 cores and 268.7 CPU minutes on 7df08e9, against the 30
  minutes and 200 CPU minutes that CI aims at, and the 288-cycle modulator run 808.2 to 898.6
  CPU s (ff_cold the costliest) against 600 s, with up to nine runs sharing the cores.
