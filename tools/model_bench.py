#!/usr/bin/env python3
"""Real-number model at one corner: block runs, then the SNDR of both modes."""

import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import model_blocks as blocks
import model_run
import spectrum

AMPLITUDE = 0.5
CYCLES = 65536
RELEASE = 10
# tone bins: prime, a third of each band
MODES = ((128, False, 83), (32, True, 331))
NOISE_SEEDS = tuple(range(1, 9))


def corner_parameters(folder, loops, network, seed):
    """Write one parameter file for each mode and return their paths by mode."""
    paths = {}
    for osr32, loop in loops.items():
        found = blocks.parameters(loop, network, other_g=loops[not osr32]["g"] if (not osr32) in loops else None, seed=seed)
        path = folder / f"model{32 if osr32 else 128}.params"
        note = (f"Model parameters at corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, written by tools/model_bench.py\n"
                "from the forced-code run of this mode and the network run")
        blocks.write_parameters(path, found, note)
        paths[osr32] = path
    return paths


def added_noise_gap(params, folder, osr, osr32, bin):
    """In-band noise that n1 adds against sigma^2 / OSR, in dB, with sigma raised tenfold.

    With the corner's own sigma the thermal floor and the quantization noise are of one size,
    and the difference of two runs mostly shows the change of the quantization pattern. Ten
    times sigma puts the added noise 20 dB above it, and n1 enters the loop linearly, so the
    check of its level and scaling holds at any sigma. Eight seeds are averaged.
    """
    signal = AMPLITUDE ** 2 / 2
    sigma = 10 * float(model_run.read_params(params)[f"noise{osr}"])
    quiet = model_run.write_params(params, folder / f"quiet{osr}.params", noise128=0, noise32=0)
    loud = model_run.write_params(params, folder / f"loud{osr}.params", **{f"noise{osr}": sigma})
    columns = model_run.run_sine(quiet, folder, osr32, AMPLITUDE, bin, CYCLES, release=RELEASE)
    quiet_power = signal * 10 ** (-spectrum.sndr_db(columns["code"], osr, bin) / 10)
    powers = []
    for seed in NOISE_SEEDS:
        columns = model_run.run_sine(loud, folder, osr32, AMPLITUDE, bin, CYCLES, release=RELEASE, seed=seed)
        powers.append(signal * 10 ** (-spectrum.sndr_db(columns["code"], osr, bin) / 10))
    added = float(np.mean(powers)) - quiet_power
    if added <= 0:
        raise model_run.ModelRunError("n1 adds no in-band noise")
    return 10 * math.log10(added / (sigma ** 2 / osr))


def main():
    started = time.time()
    folder = Path(os.environ["SIGNOFF_DIR"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    loops, network = blocks.block_runs(folder / "blocks", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    blocks.report(loops, network)
    paths = corner_parameters(folder, loops, network, seed)

    for osr, osr32, bin in MODES:
        print(f"running the model, OSR {osr}, {CYCLES} cycles", flush=True)
        columns = model_run.run_sine(paths[osr32], folder / "model", osr32, AMPLITUDE, bin, CYCLES, release=RELEASE)
        sndr = spectrum.sndr_db(columns["code"], osr, bin)
        print(f"sndr{osr}_db = {sndr:.2f}")
        if osr == 128:
            print(f"noise{osr}_gap_db = {abs(added_noise_gap(paths[osr32], folder / 'model', osr, osr32, bin)):.2f}")
    print(f"model_bench_s = {time.time() - started:.0f}")
    print(f"model_bench_cpu_s = {blocks.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
