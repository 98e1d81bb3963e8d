# Dual-rate delta-sigma modulator on SKY130

This IP digitises the baseband of a stepped-frequency microwave breast-imaging radar. It is a fully
differential, second-order switched-capacitor delta-sigma modulator with input feed-forward into a
passive charge-sharing summer, a 3-level quantizer and a 3-level DAC, clocked at 10 MHz. Full scale
is +-0.8 V differential around a common mode of 0.9 V, and the references come from the bench. The
loop has STF = 1 and NTF = (1 - z^-1)^2; in the OSR 32 mode a small capacitor closes a resonator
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

RESULTS_TABLE

## Use

`make sim` runs the transistor modulator at the typical corner (quarter-scale DC in the OSR 128
mode, then a -6 dBFS sine in the OSR 32 mode) and prints its figures. `make check` runs the unit
tests of the measurements and then `signoff run` on every configuration in signoff/; it fails on
SIGNOFF FAIL or ERROR. CI runs `.ci/run`, which installs what is missing and calls `make check`.

## Ports of sdm_modulator

| Port | Direction | Level |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | analog in | common mode 0.9 V, full scale +-0.8 V differential |
| vrefp, vrefn, vcm | reference in | 1.3 V, 0.5 V, 0.9 V from the bench |
| ibias | current in | 10 uA into the pin from a bench current source |
| clk | digital in | 10 MHz, 50% duty |
| pd | digital in | high powers down and resets the loop |
| osr32 | digital in | high selects the OSR 32 mode (resonator on); change it only while pd is high |
| up, dn | digital out | code +1 (up), -1 (dn) or 0 (neither; both also count as 0), stable from 5 ns after the falling clock edge to the next one |

After pd falls, the bias starts at the next rising clock edge and the integrators are held in
reset for eight clock periods while the bias lines settle. Take conversions from cycle 32 on.

## Blocks

| Cell | Contents |
|---|---|
| sdm_integ1 | folded-cascode OTA (300 uA tail), switched-capacitor CMFB preset in reset, Cs1 = 5 pF, Ci1 = 10 pF, Cg = 28 fF, switches |
| sdm_integ2 | the same topology at 50 uA, Cs2 = Ci2 = 0.5 pF |
| sdm_summer | two charge-sharing arrays with weights 1 : 4 : 2 and a half-unit threshold capacitor |
| sdm_comparator | resistor-loaded preamp with clamps, StrongARM latch, SR latch, decision flag |
| sdm_bias | mirrors of the bench current, cascode lines, boost copies at unit density |
| sdm_phases | non-overlapping phases, latch clock, DAC decode, power-down and reset timing |
| sdm_modulator | wiring only |

TRANSISTOR_TABLE

## Tools

The project needs ngspice (45 was used), Python 3 with NumPy and pytest, GNU make, the SKY130 PDK
under $PDK_ROOT, and `signoff`, the project's sign-off command. `signoff run signoff/sdm.toml`
judges every row of the specification at the four corners; its last line decides, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending with
its reason.

## Documents

doc/design_review.rst holds the findings of the plan review and where each is covered,
doc/design_notes.rst the design failures met and their fixes.
