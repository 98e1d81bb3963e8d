#!/usr/bin/env python3
"""Transistor modulator at one corner: quarter-scale DC mean and power."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import sdm_measure as measure

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "modulator.sp"
INPUT = 0.25
RELEASE = 0.95e-6
DECISIONS = 288
BIAS_CURRENT = 10e-6


def build(folder, header, netlist):
    """Write the run deck: title, corner header, cells, then the bench."""
    body = DECK.read_text().split("\n", 1)[1]
    body = body.replace(".include cells/", f".include {ROOT}/cells/")
    deck = folder / "modulator_run.sp"
    deck.write_text(f"Transistor modulator run\n.include {header}\n.include {netlist}\n{body}")
    return deck


def simulate(folder, deck):
    print(f"running ngspice on {deck.name}", flush=True)
    before = os.times()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    (folder / "modulator_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", done.stdout):
        raise RuntimeError(f"ngspice failed, see {folder / 'modulator_run.log'}")
    return (after.children_user - before.children_user) + (after.children_system - before.children_system)


def evaluate(folder, supply):
    times, columns = measure.read_columns(folder / "modulator.txt", 16)
    clock, up, dn, i_vdd, i_refp, i_refn, i_cm, v_refp, v_refn, v_cm, v_bias = columns[:11]
    differential, x1, x2, upper, lower = columns[11:]
    codes, edges, _, coefficients = measure.converter_run(
        times, clock, up, dn, differential, x1, x2, upper, lower, supply, RELEASE, DECISIONS)
    mean = measure.triangular_mean(codes)
    start, end = edges[32], edges[-1] + 100e-9
    if end > times[-1]:
        raise measure.MeasurementError("the waveform ends before the power window")
    window = (times >= start) & (times <= end)
    power = -supply * i_vdd - v_refp * i_refp - v_refn * i_refn - v_cm * i_cm + v_bias * BIAS_CURRENT
    average = np.trapezoid(power[window], times[window]) / (times[window][-1] - times[window][0])
    return mean, average, coefficients


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    deck = build(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    cpu = simulate(folder, deck)
    mean, power, coefficients = evaluate(folder, supply)
    for name, value in coefficients.items():
        print(f"osr128_{name} = {value:.5g}")
    print(f"dc_mean = {mean:.5f}")
    print(f"dc_error_pct = {100 * abs(mean - INPUT):.4f}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"modulator_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
