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

## Results

The table below gives each row's figure at each corner from `signoff run signoff/sdm.toml` on
commit 4001fe0 (2026-12-23). The figures are from schematic netlists with estimated wire loads,
because no layout is extracted yet. tools/results_table.py generated the table from that run's
spec/values.csv. The run ended in SIGNOFF OPEN. Every row of the specification that runs on
transistors is met at every corner, and the project's own noise rows and the rows of the parts
not built yet stand in signoff/pending.
Offsets are sigmas of 30 fixed-seed mismatch samples at tt. The SNDR rows need the real-number
model, which is not built yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ota1_settle | <= 40 ns | 25.15 | 33.61 | 34.77 | 21.25 |
| ota1_cm_wake | <= 20 mV | 6.674 | 6.535 | 9.534 | 6.582 |
| ota2_cm_wake | <= 20 mV | 9.881 | 11.29 | 11.73 | 9.958 |
| ota1_pm | >= 60 deg | 78.17 | 75.56 | 80.62 | 70.65 |
| ota1_cm_pm | >= 45 deg | 95.68 | 100.6 | 102.5 | 93.96 |
| ota2_pm | >= 60 deg | 79.35 | 89.16 | 85.35 | 75.36 |
| ota2_cm_pm | >= 45 deg | 83.45 | 84.89 | 84.65 | 83.03 |
| comparator_offset | <= 8 mV | 2.911 |  |  |  |
| dc_mean | <= 1 % FS | 0.0182 | 0.0121 | 0.0121 | 0.0545 |
| power | <= 2.8 mW | 1.607 |  |  |  |
| sine_track | <= 0.1 % FS | 0.01063 | 0.04097 | 0.02643 | 0.05913 |
| sine_track_tt | <= 0.05 % FS | 0.01063 |  |  |  |
| sndr_osr128 | >= 86 dB | not measured |  |  |  |
| sndr_osr32 | >= 64 dB | not measured |  |  |  |
| sndr_osr128_stretch (stretch) | >= 92 dB | not measured |  |  |  |
| model_agreement | <= 0.5 % FS | not measured |  |  |  |
| cic_bench | <= 0 | not measured |  |  |  |
| cic_reset | <= 0 | not measured |  |  |  |
| cic_setup_slack | >= 0 ns | not measured |  |  |  |
| cic_hold_slack | >= 0 ns | not measured |  |  |  |
| cic_route | <= 0 | not measured |  |  |  |
| resonator_osr32 | >= 0.0022 and <= 0.0034 | 0.002767 | 0.003044 | 0.002946 | 0.002673 |
| resonator_osr128 | >= -0.0002 and <= 0.0002 | 1.493e-05 | 5.025e-06 | 9.121e-05 | 1.331e-05 |
| integrator1_gain | >= 0.475 and <= 0.525 | 0.4992 | 0.4999 | 0.4996 | 0.4986 |
| integrator1_dac_gain | >= 0.475 and <= 0.525 | 0.499 | 0.4997 | 0.4994 | 0.4976 |
| integrator2_gain | >= 0.95 and <= 1.05 | 0.9974 | 0.9981 | 0.9968 | 0.9976 |
| summer_x1_weight | >= 3.8 and <= 4.2 | 3.999 | 3.916 | 3.922 | 4.077 |
| summer_x2_weight | >= 1.9 and <= 2.1 | 1.998 | 1.967 | 1.975 | 2.021 |
| summer_x1_weight_lower | >= 3.8 and <= 4.2 | 4 | 3.917 | 3.925 | 4.076 |
| summer_x2_weight_lower | >= 1.9 and <= 2.1 | 1.999 | 1.969 | 1.978 | 2.021 |
| threshold_upper | >= 0.34 and <= 0.46 V | 0.4008 | 0.4069 | 0.4066 | 0.3945 |
| threshold_lower | >= -0.46 and <= -0.34 V | -0.401 | -0.4071 | -0.407 | -0.3944 |
| ota1_noise_osr128 | <= 120 % | 196 | 192.2 | 197.7 | 205.9 |
| ota1_noise_osr32 | <= 120 % | 163.3 | 157.9 | 166.9 | 171.3 |
| ota1_offset | <= 2 mV | 0.7604 |  |  |  |
| phase_gap_min | >= 1 ns | 1.735 | 2.088 | 2.084 | 1.22 |
| phase_gap_max | <= 3 ns | 1.9 | 2.18 | 2.242 | 1.337 |
| phase_overlap | <= 0 | 0 | 0 | 0 | 0 |
| phase_release | >= 1 | 1 | 1 | 1 | 1 |
| comparator_decision | <= 3 ns | 0.7189 | 1.269 | 1.25 | 0.4929 |

The first OTA's noise is an estimate from .noise and kT/C (benches/noise.sp and tools/noise.py):
OTA, CMFB and bias noise across the Cs1 top plates, folded over the OSR and added to the in-band
part. With kT/C and without quantization noise, it puts the thermal floor 89.4 dB below a -6 dBFS
tone at OSR 128 and 83.9 dB at OSR 32 at ss_hot (90.2 and 84.7 dB at tt).

## Use

`make sim` runs the transistor modulator at the typical corner (quarter-scale DC in the OSR 128
mode, then a -6 dBFS sine in the OSR 32 mode) and prints its figures. `make check` runs the unit
tests of the measurements, draws the first integrator's core (`make layout`, which runs
layout/sdm_integ1.py into build/gds/sdm_integ1.gds), and then runs `signoff run` on every
configuration in signoff/, and fails on SIGNOFF FAIL or ERROR. CI runs `.ci/run`, which installs
what is missing and calls `make check`. `python3 layout/plot.py` redraws doc/sdm_integ1_layout.png
from the GDS.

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
example `python3 tools/crossings.py --bench settle,decision --crossing ss_hot_rclow`.

## Ports of sdm_modulator

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | common mode 0.9 V, full scale +-0.8 V differential |
| vrefp, vrefn, vcm | reference in | 1.3 V, 0.5 V, 0.9 V from the bench |
| ibias | current in | 10 uA into the pin from a bench current source |
| clk | digital in | 10 MHz, 50% duty |
| pd | digital in | high powers down and resets the loop |
| osr32 | digital in | high selects the OSR 32 mode (resonator on), changed only while pd is high |
| up, dn | digital out | code +1 (up), -1 (dn) or 0 (neither, and both count as 0 too), stable from 5 ns after the falling clock edge to the next one |

When pd falls, the bias starts at once, and the integrators stay in reset, with the phases frozen
in phase 1, until the eighth rising clock edge while the bias lines settle. The first decision
after that is the first valid code. Take conversions from cycle 32 after pd falls. While pd is
high, up and dn are held low (code 0).

## Blocks

| Cell | Contents |
|---|---|
| sdm_integ1 | folded-cascode OTA (400 uA tail, poly-degenerated sinks, common-mode reference from a sink replica), switched-capacitor CMFB preset in reset, Cs1 = 5 pF, Ci1 = 10 pF, Cg = 28 fF, switches; drawn by layout/sdm_integ1.py |
| sdm_integ2 | the same topology at 50 uA, Cs2 = Ci2 = 0.5 pF |
| sdm_summer | two charge-sharing arrays with weights 1 : 4 : 2 : 1/2 (input, x1, x2, threshold), 15 separate 50 fF units a side (2, 8, 4 and 1) |
| sdm_comparator | resistor-loaded preamp with clamps, StrongARM latch, SR latch cleared in power-down, decision flag |
| sdm_bias | mirrors of the bench current, cascode lines, boost copies at unit density |
| sdm_phases | non-overlapping phases, latch clock, DAC decode, power-down and reset timing |
| sdm_modulator | wiring only |

The modulator has 658 MOS devices in its schematics, counted by tools/count_transistors.py with
each kit standard cell expanded from the kit's netlist, against a budget of 500. The phase
generator's kit cells account for most of it. The drawn first integrator extracts as 526 devices,
because Magic lists every finger, so the modulator benches simulate about 1,100. The 288-cycle
modulator run took 1,276 s of CPU at ss_cold with the extracted core (`signoff sim` of the
modulator bench while other runs shared the cores), against 616 s on the schematic before, and
over the 12 minutes of the plan's budget.

| Block | Instances | MOS devices |
|---|---|---|
| sdm_integ1 | 1 | 75 |
| sdm_integ2 | 1 | 53 |
| sdm_summer | 1 | 72 |
| sdm_comparator | 2 | 84 |
| sdm_bias | 1 | 30 |
| sdm_phases | 1 | 344 |
| total | | 658 |

## Tools

The project needs ngspice (45 was used), Python 3 with NumPy, pytest and the klayout module, GNU
make, the SKY130 PDK under $PDK_ROOT, and `signoff`, the project's sign-off command.
`signoff run signoff/sdm.toml` judges every row of the specification at the four corners, with
the first integrator simulated from its extracted layout. `signoff run signoff/integ1.toml` checks
the drawn first integrator alone: DRC in the kit's KLayout deck and Magic's rules, LVS against
cells/sdm_integ1.spice, and the settling row on the extracted core. Each run's last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure
stands in signoff/pending with its reason.

## Documents

doc/design_review.rst holds the findings of the plan review and where each is covered,
doc/design_notes.rst the design failures met and their fixes.
