#!/usr/bin/env python3
"""Transistor modulator at one corner: quarter-scale DC mean and power, and the model's mean."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import model_blocks as blocks
import model_run
import sdm_measure as measure

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "modulator.sp"
INPUT = 0.25
RELEASE = 0.95e-6
DECISIONS = 288
BIAS_CURRENT = 10e-6


def build(folder, header, netlist, deck=DECK):
    """Write the run deck: title, corner header, cells, then the bench."""
    body = Path(deck).read_text().split("\n", 1)[1]
    body = body.replace(".include cells/", f".include {ROOT}/cells/")
    run = folder / f"{Path(deck).stem}_run.sp"
    run.write_text(f"Transistor modulator run\n.include {header}\n.include {netlist}\n{body}")
    return run


def simulate(folder, deck):
    """Run the deck; returns the CPU seconds of its ngspice process."""
    print(f"running ngspice on {deck.name}", flush=True)
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        # wait4 gives this child's own usage, apart from the block runs beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if process.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", text):
        raise RuntimeError(f"ngspice failed, see {log}")
    return usage.ru_utime + usage.ru_stime


def with_block_runs(folder, header, netlist, supply, temperature, deck, osr32):
    """The transistor run and the model's block runs of one mode, side by side."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor = pool.submit(simulate, folder, build(folder, header, netlist, deck))
        models = pool.submit(blocks.block_runs, folder / "blocks", header, netlist, supply, temperature, (osr32,))
        cpu = transistor.result()
        loops, network = models.result()
    blocks.report(loops, network, prefix="block_")
    params = folder / f"model{32 if osr32 else 128}.params"
    found = blocks.parameters(loops[osr32], network, seed=int(os.environ.get("SIGNOFF_SEED") or 1))
    blocks.write_parameters(params, found, f"Model parameters at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, "
                            f"written by {Path(sys.argv[0]).name} from the forced-code run of this mode and the\n"
                            f"network run; the resonator gain of the other mode was not measured here and is 0")
    return cpu, params


def evaluate(folder, supply):
    times, columns = measure.read_columns(folder / "modulator.txt", 16)
    clock, up, dn, i_vdd, i_refp, i_refn, i_cm, v_refp, v_refn, v_cm, v_bias = columns[:11]
    differential, x1, x2, upper, lower = columns[11:]
    codes, edges, inputs, coefficients = measure.converter_run(
        times, clock, up, dn, differential, x1, x2, upper, lower, supply, RELEASE, DECISIONS)
    mean = measure.triangular_mean(codes)
    start, end = edges[32], edges[-1] + 100e-9
    if end > times[-1]:
        raise measure.MeasurementError("the waveform ends before the power window")
    window = (times >= start) & (times <= end)
    power = -supply * i_vdd - v_refp * i_refp - v_refn * i_refn - v_cm * i_cm + v_bias * BIAS_CURRENT
    average = np.trapezoid(power[window], times[window]) / (times[window][-1] - times[window][0])
    return mean, average, coefficients, inputs


def model_mean(params, folder, inputs):
    """Triangular mean of the model on the transistor run's stimulus and release."""
    level = float(np.mean(inputs[32:])) / measure.FULL_SCALE
    columns = model_run.run_dc(params, folder, False, level, DECISIONS, release=1)
    return measure.triangular_mean(columns["code"])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    cpu, params = with_block_runs(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], supply,
                                  float(os.environ["SIGNOFF_TEMP"]), DECK, False)
    mean, power, coefficients, inputs = evaluate(folder, supply)
    for name, value in coefficients.items():
        print(f"osr128_{name} = {value:.5g}")
    model = model_mean(params, folder / "model", inputs)
    print(f"dc_mean = {mean:.5f}")
    print(f"model_dc_mean = {model:.5f}")
    print(f"dc_error_pct = {100 * abs(mean - INPUT):.4f}")
    print(f"model_gap_pct = {100 * abs(model - mean):.4f}")
    print(f"power_mw = {1e3 * power:.4f}")
    print(f"modulator_cpu_s = {cpu:.1f}")
    print(f"modulator_bench_cpu_s = {blocks.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
