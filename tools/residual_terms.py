#!/usr/bin/env python3
"""Candidate terms of the OSR 128 resonator residual"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import model_blocks as blocks
import modulator
import sdm_measure as measure

FS = measure.FULL_SCALE
LEVEL = 0.25
CYCLES = 288

# extra x1 step of each candidate, per unit of size, from the code v, the previous code, x1 and the previous step
CANDIDATES = {
    "previous_dac_level": lambda v, previous, x1, last_step: FS * previous,
    "previous_step": lambda v, previous, x1, last_step: last_step,
    "code_times_x1": lambda v, previous, x1, last_step: v * x1,
    "code_magnitude_times_x1": lambda v, previous, x1, last_step: np.abs(v) * x1,
    "x1_squared": lambda v, previous, x1, last_step: x1 ** 2,
    "x1_cubed": lambda v, previous, x1, last_step: x1 ** 3,
    "code_magnitude": lambda v, previous, x1, last_step: np.abs(v) * FS,
}


def dc_loop(term=None, size=0.0, resonator=0.0, level=LEVEL, cycles=CYCLES):
    """Per-cycle states in volts of the second-order loop with a DC input and one extra term.

    a1 = 1/2, a2 = 1, summer 1 : 4 : 2 and thresholds at +-FS/2, no noise and complete settling.
    Returns inputs, codes, x1, x2 and the two summer outputs at each decision.
    """
    extra = CANDIDATES[term] if term else None
    x1 = x2 = previous = last_step = 0.0
    rows = []
    for _ in range(cycles):
        u = level * FS
        y = u + 4 * x1 + 2 * x2
        v = float(y > FS / 2) - float(y < -FS / 2)
        rows.append((u, v, x1, x2, y - FS / 2, y + FS / 2))
        step = 0.5 * (u - FS * v) - resonator * x2
        if extra is not None:
            step += size * extra(v, previous, x1, last_step)
        x1, x2, previous, last_step = x1 + step, x2 + x1, v, step
    return [np.array(column) for column in zip(*rows)]


def fit_with(step, columns, candidate, name):
    """Resonator gain and candidate size of a first-integrator fit; columns end with x2 and x1."""
    solution = measure._fit(step, columns + [candidate], name)
    return -solution[len(columns) - 2], solution[len(columns)]


def running_fit(codes, x1, x2, term=None, first=32):
    """g, and the candidate's size where one is named, from a running record with a DC input.

    Without a candidate the regressors are the code, x2, x1 and a constant, as in the fit that
    first read the residual.
    """
    v, s1, s2 = (measure._array(values, label, first + 16)[first - 1:] for values, label in
                 ((codes, "codes"), (x1, "x1"), (x2, "x2")))
    if not v.size == s1.size == s2.size:
        raise measure.MeasurementError("the per-cycle series differ in length")
    steps = np.diff(s1)
    previous, now, state = v[:-2], v[1:-1], s1[1:-1]
    columns = [FS * now, s2[1:-1], state]
    if term is None:
        return -measure._fit(steps[1:], columns, "running")[1], 0.0
    return fit_with(steps[1:], columns, CANDIDATES[term](now, previous, state, steps[:-1]), "running")


def forced_fit(folder, term, supply):
    """g and the candidate's size from a forced-code run of the OSR 128 mode."""
    cycles = blocks.schedule()
    times, columns = measure.read_columns(Path(folder) / "loop.txt", 11)
    names = ("clock", "p2d", "p2", "input", "x1", "x2", "cm1", "cm2", "upper", "lower", "vcm")
    columns = dict(zip(names, columns))
    edges, _ = blocks.timing(cycles)
    values = blocks.cycle_values(times, columns, edges)
    codes = np.array([v for _, v, _ in cycles], dtype=float)
    _, start = blocks.forced_start(times, columns["p2"], supply, edges, blocks.RESET_CYCLES)
    end = len(cycles) - 2
    u, v, s1, s2 = values["input"][start:end], codes[start:end], values["x1"][start:end], values["x2"][start:end]
    previous = codes[start - 1:end - 1]
    last_step = values["x1"][start:end] - values["x1"][start - 1:end - 1]
    inside = (np.abs(s1) <= blocks.IN_RANGE * FS) & (np.abs(s2) <= blocks.IN_RANGE * FS)
    steps = np.flatnonzero(inside[:-1] & inside[1:])
    candidate = CANDIDATES[term](v, previous, s1, last_step)[steps]
    return fit_with(s1[steps + 1] - s1[steps], [u[steps], FS * v[steps], s2[steps], s1[steps]], candidate, "forced")


def transistor_record(folder, supply):
    times, columns = measure.read_columns(Path(folder) / "modulator.txt", 16)
    clock, up, dn = columns[:3]
    differential, x1, x2, upper, lower = columns[11:]
    codes, edges, inputs, _ = measure.converter_run(times, clock, up, dn, differential, x1, x2, upper, lower, supply,
                                                   modulator.RELEASE, modulator.DECISIONS)
    s1, s2 = measure.cycle_states(times, edges, (x1, x2))
    return inputs, codes, s1, s2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of one modulator bench run (modulator.txt and blocks/loop128)")
    parser.add_argument("supply", type=float, help="supply of that run in volts")
    args = parser.parse_args()

    print(f"reading {args.run}", flush=True)
    record = transistor_record(args.run, args.supply)
    plain, _ = running_fit(*record[1:])
    print(f"transistor run: g = {plain:.3e} with the code, x2 and x1 alone")
    print(f"{'candidate':26s} {'size':>11s} {'loop g':>11s} {'transistor g':>13s}")
    for term in CANDIDATES:
        # size the term from the forced-code run, then fit the ideal loop that carries it
        _, size = forced_fit(Path(args.run) / "blocks" / "loop128", term, args.supply)
        _, codes, x1, x2, _, _ = dc_loop(term, size)
        loop_g, _ = running_fit(codes, x1, x2)
        transistor_g, _ = running_fit(*record[1:], term)
        print(f"{term:26s} {size:11.3e} {loop_g:11.3e} {transistor_g:13.3e}")


if __name__ == "__main__":
    main()
