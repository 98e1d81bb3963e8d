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
first integrator (Cs1 = 5 pF, Ci1 = 10 pF) sets the thermal noise and is drawn by a script and
simulated from its extracted layout.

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
     - high powers down and resets the loop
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
