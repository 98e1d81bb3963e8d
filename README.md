# Dual-rate delta-sigma modulator on SKY130

This IP digitises the baseband of a stepped-frequency microwave breast-imaging radar. It is a fully
differential, second-order switched-capacitor delta-sigma modulator with input feed-forward into a
passive charge-sharing summer, a 3-level quantizer and a 3-level DAC, clocked at 10 MHz. Full scale
is +-0.8 V differential around a common mode of 0.9 V, and the references come from the bench. The
loop has STF = 1 and NTF = (1 - z^-1)^2. In the OSR 32 mode a small capacitor closes a resonator
that moves the NTF zeros to about 84 kHz. The radar powers the modulator down between frequency
steps, so the bias lines have a start-up boost and the common-mode feedback is preset during
power-down. Every block is a hand-written SPICE subcircuit on the kit's devices.

```
 inp/inn ──┬──────────────────────────────────────────────┐ u (weight 1)
           │                                               ▼
           │  ┌──────────┐  x1   ┌──────────┐  x2   ┌─────────────┐ hi/lo ┌─────────────────┐ up/dn
           └─►│ integ1   ├──┬───►│ integ2   ├──┬───►│ summer      ├──────►│ comparator x2   ├──┬──►
   DAC ──────►│ a1 = 1/2 │  │x1  │ a2 = 1   │  │    │ 1 : 4 : 2   │       │ preamp+StrongARM│  │
   (3-level)  └────▲─────┘  └───────────────────┼───►│ +threshold  │       └─────────────────┘  │
                   │ resonator -g*x2 (OSR 32)   │    └─────────────┘                            │
                   └────────────────────────────┘                                               │
   DAC levels +vref/0/-vref selected by up/dn ◄───────────────────────────────────────────────┘
   bias (mirrors ibias), phases (non-overlapping clocks, DAC decode, power-down) feed every block
```

## Commands

On a fresh clone, with the tools of the Tools section below installed, two commands do all the
set-up:

- `make sim` draws both integrators (layout/sdm_integ1.py and layout/sdm_integ2.py write
  build/gds/), extracts them with Magic with parallel fingers merged into one device with m
  (layout/extract.tcl and tools/merge_netlist.py write build/extracted/merged/), and runs the
  transistor modulator at the typical corner in one `signoff sim` call, which simulates both
  drawn integrators from those netlists and runs its two benches side by side: quarter-scale DC
  in the OSR 128 mode (`modulator`) and a -6 dBFS sine in the OSR 32 mode (`sine`), each with
  its model block runs. It prints every figure and row verdict of the two benches; it is not a
  sign-off. It needs ngspice, Magic, Netgen, the klayout Python module, the kit under $PDK_ROOT
  and `signoff`, and two free cores. On a fresh clone of 46b2fc2 with an empty HOME the whole
  of `make sim` took 10 minutes 58 s on an otherwise idle machine (modulator_cpu_s 637.9 and
  sine_cpu_s 633.1, every row met, each figure equal to CI's at tt); in CI on 7df08e9, with
  other runs beside them, the two read 814.7 and 773.6 CPU s.
- `make check` runs the unit tests of the measurements, draws both layouts, and runs `signoff
  run` on signoff/sdm.toml, signoff/integ1.toml and signoff/integ2.toml, failing on SIGNOFF
  FAIL or ERROR. It also needs pytest, NumPy, Icarus Verilog, Yosys and OpenROAD with
  OpenROAD-flow-scripts in $FLOW_HOME; it took 41.6 minutes on 8 cores and 268.7 CPU minutes
  on 7df08e9. CI runs it through `.ci/run`, which installs what is missing and prints the run's
  wall time and summed CPU time at its end.

## Results

The table below gives each row's figure at each corner from the CI run of a clean clone of
commit 7df08e9 (2026-12-25, `.ci/run` with an empty HOME), which ran `signoff run` on
signoff/sdm.toml, signoff/integ1.toml and signoff/integ2.toml; tools/results_table.py generated
it from the three runs' spec/values.csv. All three configurations ended in SIGNOFF PASS, and the
planted faults were caught. The stretch row sndr_osr128_stretch is printed and missed, and gates
nothing. Every transistor deck runs one ngspice thread and the merged extractions list their
capacitors in a fixed order, so a rerun repeats every figure (doc/design_notes.rst, "Two ngspice
threads, and runs that did not repeat"). Figures read off the loop's decisions
(resonator_osr128, replay_decisions) and the model's SNDR are one draw each: a change anywhere
in the circuit or the decks draws another trajectory, and the running fit of resonator_osr128
carries a standard error of 1.6e-4 at ff_cold. The run took 41.6 minutes on 8 cores and 268.7
CPU minutes, against CI's aim of 30 minutes and 200 CPU minutes; both budgets stand on
signoff/pending.

Rows run at other points than the four corners give each point's supply and temperature. The
wake rows ota1_cm_wake_fast_hot and ota2_cm_wake_fast_hot run the wake bench with fast
transistors and low passives at 85 C and both ends of the supply. The power-up rows
ota1_cm_powerup and ota2_cm_powerup ramp the supply, the references and ibias over 100 ns, with
2 pF on the ibias pin, and release pd 1.5 us later (benches/powerup.sp), at fast transistors and low
passives at 85 C and both ends of the supply, the points that need the longest wait.

The From column says which netlists made each figure. In the modulator configuration both
integrators are simulated from their extracted layouts and every other block from its
schematic. The stability and noise benches cut the first OTA's loop in a copy of its switch
network, so they use its schematic core. Offsets are sigmas of 30 fixed-seed mismatch samples at
tt. The model rows come from the real-number model, whose parameters the model bench fits from
its own block runs at the same corner. The CIC rows come from the RTL in Icarus and from the
stock OpenROAD flow at the slow and fast Liberty corners.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | From |
|---|---|---|---|---|---|---|
| ota1_settle | <= 40 ns | 16.5 | 27.55 | 26.72 | 12.09 | extracted integ1 and integ2, other blocks schematic |
| ota1_cm_wake | <= 20 mV | 1.955 | 4.069 | 10.29 | 6.059 | extracted integ1 and integ2, other blocks schematic |
| ota2_cm_wake | <= 20 mV | 7.538 | 9.996 | 9.59 | 5.435 | extracted integ1 and integ2, other blocks schematic |
| ota1_pm | >= 60 deg | 71.98 | 66.71 | 70.93 | 65.69 | schematic OTA1 core |
| ota1_cm_pm | >= 45 deg | 97.4 | 101.7 | 102.7 | 97.02 | schematic OTA1 core |
| ota2_pm | >= 60 deg | 82.22 | 93.22 | 89.95 | 76.43 | schematic OTA2, extracted integ1 as its load |
| ota2_cm_pm | >= 45 deg | 83.66 | 84.72 | 84.79 | 83.49 | schematic OTA2, extracted integ1 as its load |
| comparator_offset | <= 8 mV | 2.943 |  |  |  | schematic |
| dc_mean | <= 1 % FS | 0 | 0 | 0.0061 | 0.0061 | extracted integ1 and integ2, other blocks schematic |
| power | <= 2.8 mW | 2.108 |  |  |  | extracted integ1 and integ2, other blocks schematic |
| sine_track | <= 0.1 % FS | 0.02257 | 0.02504 | 0.02801 | 0.02032 | extracted integ1 and integ2, other blocks schematic |
| sine_track_tt | <= 0.05 % FS | 0.02257 |  |  |  | extracted integ1 and integ2, other blocks schematic |
| sndr_osr128 | >= 86 dB | 88.71 | 89.54 | 88.54 | 88.97 | model, from block runs of extracted integ1 and integ2 and schematic blocks |
| sndr_osr32 | >= 64 dB | 64.46 | 66.39 | 66.09 | 65.04 | model, from block runs of extracted integ1 and integ2 and schematic blocks |
| sndr_osr128_stretch (stretch) | >= 92 dB | 88.71 | 89.54 | 88.54 | 88.97 | model, from block runs of extracted integ1 and integ2 and schematic blocks |
| model_agreement | <= 0.5 % FS | 0.0182 | 0 | 0.0061 | 0.0242 | model against extracted integ1 and integ2, other blocks schematic |
| cic_bench | <= 0 | 0 |  |  |  | RTL in Icarus |
| cic_reset | <= 0 | 0 |  |  |  | RTL in Icarus |
| cic_setup_slack | >= 0 ns | 20.5 |  |  |  | placed and routed netlist, slow and fast Liberty |
| cic_hold_slack | >= 0 ns | 0.1471 |  |  |  | placed and routed netlist, slow and fast Liberty |
| cic_route | <= 0 | 0 |  |  |  | placed and routed netlist, slow and fast Liberty |
| resonator_osr32 | >= 0.0022 and <= 0.0034 | 0.002795 | 0.002655 | 0.00276 | 0.002762 | extracted integ1 and integ2, other blocks schematic |
| resonator_osr128 | >= -5e-05 and <= 5e-05 | 1.277e-05 | 1.499e-05 | -3.412e-05 | 7.57e-07 | extracted integ1 and integ2, other blocks schematic |
| integrator1_gain | >= 0.475 and <= 0.525 | 0.4991 | 0.4993 | 0.4989 | 0.499 | extracted integ1 and integ2, other blocks schematic |
| integrator1_dac_gain | >= 0.475 and <= 0.525 | 0.4989 | 0.4992 | 0.4988 | 0.4987 | extracted integ1 and integ2, other blocks schematic |
| integrator1_dac_ratio | >= 0.996 and <= 1.004 | 0.9995 | 0.9998 | 0.9998 | 0.9993 | extracted integ1 and integ2, other blocks schematic |
| integrator2_gain | >= 0.95 and <= 1.05 | 0.9969 | 0.998 | 0.9964 | 0.9965 | extracted integ1 and integ2, other blocks schematic |
| summer_x1_weight | >= 3.8 and <= 4.2 | 4 | 4.001 | 4 | 3.998 | extracted integ1 and integ2, other blocks schematic |
| summer_x2_weight | >= 1.9 and <= 2.1 | 1.999 | 2 | 2 | 1.998 | extracted integ1 and integ2, other blocks schematic |
| summer_x1_weight_lower | >= 3.8 and <= 4.2 | 3.998 | 4 | 3.999 | 4.001 | extracted integ1 and integ2, other blocks schematic |
| summer_x2_weight_lower | >= 1.9 and <= 2.1 | 1.999 | 2 | 1.999 | 2.001 | extracted integ1 and integ2, other blocks schematic |
| threshold_upper | >= 0.34 and <= 0.46 V | 0.4 | 0.4001 | 0.4 | 0.3998 | extracted integ1 and integ2, other blocks schematic |
| threshold_lower | >= -0.46 and <= -0.34 V | -0.3998 | -0.4 | -0.3998 | -0.4 | extracted integ1 and integ2, other blocks schematic |
| replay_x1_error | <= 0.05 % FS | 0.0062 | 0.0168 | 0.0132 | 0.0192 | model against extracted integ1 and integ2, other blocks schematic |
| replay_x2_error | <= 0.05 % FS | 0.0054 | 0.0062 | 0.0066 | 0.0087 | model against extracted integ1 and integ2, other blocks schematic |
| replay_decisions | <= 0 | 0 | 0 | 0 | 0 | model against extracted integ1 and integ2, other blocks schematic |
| ota1_noise_osr128 | <= 120 % | 101 | 94.42 | 102.2 | 106.7 | schematic OTA1 core |
| ota1_noise_osr32 | <= 120 % | 96.31 | 89.91 | 97.63 | 101.7 | schematic OTA1 core |
| ota1_offset | <= 2 mV | 0.5133 |  |  |  | schematic OTA1 core |
| ota1_cm_wake_fast_hot | <= 20 mV |  |  |  | 6.822 (1.62 V 85 C) / 3.798 (1.98 V 85 C) | extracted integ1 and integ2, other blocks schematic |
| ota2_cm_wake_fast_hot | <= 20 mV |  |  |  | 7.808 (1.62 V 85 C) / 5.245 (1.98 V 85 C) | extracted integ1 and integ2, other blocks schematic |
| ota1_cm_powerup | <= 20 mV |  |  |  | 0.2305 (1.62 V 85 C) / 5.784 (1.98 V 85 C) | extracted integ1 and integ2, other blocks schematic |
| ota2_cm_powerup | <= 20 mV |  |  |  | 5.928 (1.62 V 85 C) / 5.674 (1.98 V 85 C) | extracted integ1 and integ2, other blocks schematic |
| phase_gap_min | >= 1 ns | 1.735 | 2.073 | 2.084 | 1.231 | schematic |
| phase_gap_max | <= 3 ns | 1.878 | 2.176 | 2.224 | 1.331 | schematic |
| phase_overlap | <= 0 | 0 | 0 | 0 | 0 | schematic |
| phase_release | >= 1 | 1 | 1 | 1 | 1 | schematic |
| phase_timeout | >= 3 ns | 6.277 | 8.279 | 8.039 | 4.368 | schematic |
| phase_p2d_delay | >= 3 ns | 5.143 | 6.189 | 6.198 | 3.612 | schematic |
| phase_boost_periods | >= 8 and <= 8 | 8 | 8 | 8 | 8 | schematic |
| phase_powerdown_state | >= 1 | 1 | 1 | 1 | 1 | schematic |
| comparator_decision | <= 3 ns | 0.7202 | 1.272 | 1.253 | 0.4943 | schematic |
| pd_outputs_low | <= 0.18 V | 7.791e-05 | 7.026e-05 | 2.459e-05 | 2.881e-05 | extracted integ1 and integ2, other blocks schematic |
| model_fit_residual_osr128 | <= 0.5 mV | 0.0056 | 0.0191 | 0.0404 | 0.0282 | model, from block runs of extracted integ1 and integ2 and schematic blocks |
| model_fit_residual_osr32 | <= 0.5 mV | 0.0057 | 0.02 | 0.0421 | 0.0128 | model, from block runs of extracted integ1 and integ2 and schematic blocks |
| model_fit_cycles | >= 24 | 42 | 42 | 42 | 42 | model, from block runs of extracted integ1 and integ2 and schematic blocks |
| model_resonator_osr32 | >= 0.0022 and <= 0.0034 | 0.002711 | 0.002834 | 0.002836 | 0.002583 | model, from block runs of extracted integ1 and integ2 and schematic blocks |
| model_resonator_osr128 | >= -5e-05 and <= 5e-05 | -2.028e-06 | -4.759e-06 | -1.003e-06 | -9.362e-06 | model, from block runs of extracted integ1 and integ2 and schematic blocks |
| model_noise_added | <= 0.5 dB | 0.27 | 0.23 | 0.22 | 0.25 | model, from block runs of extracted integ1 and integ2 and schematic blocks |
| ota1_settle_extracted | <= 40 ns | 16.52 | 27.61 | 26.75 | 12 | extracted core |
| ota1_overshoot_extracted | <= 8.8 % | 0 | 0 | 0 | 0.014 | extracted core |
| integ2_settle_extracted | <= 40 ns | 21.8 | 36.11 | 34.86 | 17.48 | extracted core |
| integ2_overshoot_extracted | <= 8.8 % | 0 | 0 | 0 | 0 | extracted core |

The first OTA's noise is an estimate from .noise and kT/C (benches/noise.sp and tools/noise.py):
OTA, CMFB and bias noise across the Cs1 top plates, folded over the OSR and added to the in-band
part. With kT/C and without quantization noise, it puts the thermal floor 91.1 dB below a -6 dBFS
tone at OSR 128 and 85.1 dB at OSR 32 at ss_hot (91.9 and 86.0 dB at tt), from the schematic OTA
core.

The first OTA's settling rows (ota1_settle and ota1_settle_extracted) come from one 200 mV step
up from zero at code 0, so no DAC charge flows in that transfer.

The first integrator's DAC gain is 0.02% (ss_cold, ss_hot) to 0.07% (ff_cold) below its input
gain. The charge that the top-plate switches release into the summing nodes at the end of phase
2 depends on the DAC code, so it acts as a gain error of the three-level DAC, which stays
linear. It shows as a converter gain error (doc/design_notes.rst, "DAC gain below the input
gain"), and the row integrator1_dac_ratio bounds it.

![First integrator layout](doc/sdm_integ1_layout.png)

The drawn first integrator is 244 by 551 um. Cs1 and Ci1 are one common-centroid array of 24
units of 1.25 pF inside a ring of dummy units, the input pair is interdigitated in its own guard
ring, and the sources and sinks are interleaved rows of fingers twice as wide as in the first
drawing, so that Magic extracts it as 317 devices instead of 526, and the merged extraction
as 144.

![Second integrator layout](doc/sdm_integ2_layout.png)

The drawn second integrator is 133 by 274 um. Cs2 and Ci2 are one common-centroid array of 8
units of 0.25 pF inside a ring of dummy units, with the OTA above its switches, the input pair
drawn A B B A between dummy fingers in its own guard ring, and interleaved sink, cascode and
source rows. Magic extracts it as 116 devices (83 merged), with 110 and 115 fF of wiring on its
outputs and 48 fF on each summing node.

## Use

`make layout` draws both integrators into build/gds/ and writes their merged extractions into
build/extracted/merged/, and `python3 layout/plot.py` redraws
doc/sdm_integ1_layout.png and doc/sdm_integ2_layout.png from them. `make flow` runs the
decimator through the stock OpenROAD flow into build/flow. `make datasheet` redraws the
datasheet's curves from the model bench's folders of the last `signoff run` (it needs
matplotlib, which CI does not install). doc/datasheet.rst is the user guide of the IP.

`make compare` runs outside CI. It runs the modulator, sine, wake, model and settle benches at
ss_cold (COMPARE_CORNER) in a worktree of an older commit (BASE, by default 59bbefa, the design
before the merged extraction, the phase generator of own gates and the short settle runs) and in
the work tree, each bench as its own `signoff sim` with one ngspice
thread a run, and writes every printed figure of both sides with its move against the margin to
its row's limit into build/compare/table.rst. It exits non-zero when a figure moves by a tenth
of its margin or more. doc/design_notes.rst records the last table.

`make long` runs outside CI. It simulates the schematic transistor modulator in the OSR 32 mode
for 2048 cycles with a coherent -6 dBFS sine at tt, ss_cold and ff_cold side by side (about an
hour and a half each on a shared machine), computes the SNDR over the OSR 32 band from each
bitstream, and runs the model with the same corner's block runs on the recorded input over 20
seeds. The figures are in the datasheet.

`make crossings` runs outside CI. It simulates the settle, stability, noise, decision, bias, summer and
phases benches and the modulator's sine and wake benches at four crossings of the specification's
ranges that the CI corners leave out, with the passives skewed against the transistors:

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_rclow | ss | 1.62 V | 0 C | low |
| ss_hot_rclow | ss | 1.62 V | 85 C | low |
| ff_hot_rchigh | ff | 1.62 V | 85 C | high |
| ff_cold_rchigh | ff | 1.98 V | 0 C | high |

tools/crossings.py writes build/crossings/crossings.toml, which includes signoff/sdm.toml and adds
these corners, and calls `signoff sim` once for each bench and crossing with one ngspice thread.
`make crossings JOBS=2` sets how many runs go at a time (4 by default). Each run keeps its own
folder and log under build/crossings/runs/. Every figure and row verdict that `signoff sim` prints
lands in build/crossings/table.md. The command exits non-zero when a run fails, prints no figures
or misses a row, but only after every run has finished. You can narrow it while working, for
example `python3 tools/crossings.py --bench settle,decision --crossing ss_hot_rclow`. The last sweep, on
commit f7c2351 with the extracted first integrator, passed all 36 runs; doc/design_notes.rst
lists the worst figure of each row.

## Ports of sdm_modulator

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | common mode 0.9 V, full scale +-0.8 V differential |
| vrefp, vrefn, vcm | reference in | 1.3 V, 0.5 V, 0.9 V from the bench |
| ibias | current in | 10 uA into the pin from a bench current source |
| clk | digital in | 10 MHz, 50% duty |
| pd | digital in | high powers down and resets the loop; after power-up, hold it high for at least 1.5 us after the supply and ibias reach their levels (with up to 2 pF on the ibias pin) |
| osr32 | digital in | high selects the OSR 32 mode (resonator on), changed only while pd is high |
| up, dn | digital out | code +1 (up), -1 (dn) or 0 (neither, and both count as 0 too), stable from 5 ns after the falling clock edge to the next one |

When pd falls, the bias starts at once, and the integrators stay in reset, with the phases frozen
in phase 1, until the eighth rising clock edge while the bias lines settle. The first decision
after that is the first valid code. Take conversions from cycle 32 after pd falls. While pd is
high, up and dn are held low (code 0). After power-up, hold pd high for at least 1.5 us after the
supply and ibias reach their levels (with up to 2 pF on the ibias pin), because the bias lines are
charged by the ibias current alone. A release 0.4 us after a 100 ns power-up fails the wake rows.

## Blocks

| Cell | Contents |
|---|---|
| sdm_integ1 | folded-cascode OTA (400 uA tail, poly-degenerated sinks, common-mode reference from a sink replica), switched-capacitor CMFB preset in reset, Cs1 = 5 pF, Ci1 = 10 pF, Cg = 28 fF, switches; drawn by layout/sdm_integ1.py |
| sdm_integ2 | the same topology at 70 uA, Cs2 = Ci2 = 0.5 pF; drawn by layout/sdm_integ2.py |
| sdm_summer | two charge-sharing arrays with weights 1 : 4 : 2 : 1/2 (input, x1, x2, threshold), 15 separate 50 fF units a side (2, 8, 4 and 1) |
| sdm_comparator | resistor-loaded preamp with clamps, StrongARM latch, SR latch cleared in power-down, decision flag |
| sdm_bias | mirrors of the bench current, cascode lines, boost copies at unit density |
| sdm_phases | non-overlapping phases, latch clock, DAC decode, power-down and reset timing |
| sdm_modulator | wiring only |
| sdm_model | real-number model of the loop in SystemVerilog (model/sdm_model.sv), parameters from the block runs of tools/model_blocks.py |
| sdm_cic | third-order CIC decimator in SystemVerilog (rtl/sdm_cic.sv), ratios 128 and 32, 23-bit words; flow scripts in flow/ |

The modulator has 666 MOS devices in its schematics, counted by tools/count_transistors.py with
each kit standard cell expanded from the kit's netlist, against a budget of 500. The phase
generator's kit cells account for most of it. Magic lists
every finger of a drawn device, so signoff's extraction of the first integrator has 317 devices
(249 MOS) and 610 capacitors against 75 MOS devices in its schematic, and that of the second
integrator 116 devices (87 MOS) and 339 capacitors against 53. Benches on the drawn integrators
simulate the project's own extraction (`make layout`), in which parallel fingers are merged into
one device with m: 144 devices (76 MOS) in the first integrator and 83 (54 MOS) in the second,
with the same capacitors (doc/design_notes.rst, "Merged extraction"). doc/design_notes.rst,
"Simulation cost", gives the CPU time of every bench.

| Block | Instances | MOS devices |
|---|---|---|
| sdm_integ1 | 1 | 75 |
| sdm_integ2 | 1 | 53 |
| sdm_summer | 1 | 72 |
| sdm_comparator | 2 | 84 |
| sdm_bias | 1 | 30 |
| sdm_phases | 1 | 352 |
| total | | 666 |

## Tools

The project needs ngspice (45 was used), Icarus Verilog (13), Yosys with read_slang, OpenROAD
with OpenROAD-flow-scripts in $FLOW_HOME, Python 3 with NumPy, pytest and the klayout module,
GNU make, Magic and Netgen (extraction and LVS), KLayout, the SKY130 PDK under $PDK_ROOT, and
`signoff`, the project's sign-off command.
`signoff run signoff/sdm.toml` judges every row of the specification at the four corners, with
both integrators simulated from their extracted layouts, and the decimator's bench, reset test
and flow. `signoff run signoff/integ1.toml` and `signoff run signoff/integ2.toml` check each drawn
integrator alone: DRC in the kit's KLayout deck and Magic's rules, LVS against its schematic in
cells/, and the settling and overshoot rows on the extracted core. Each run's last line decides,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending with its reason.

## Documents

doc/design_review.rst holds the findings of the plan review and where each is covered,
doc/design_notes.rst the design failures met and their fixes.
