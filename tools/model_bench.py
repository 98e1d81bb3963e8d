#!/usr/bin/env python3
"""Real-number model at one corner: block runs, then the SNDR of both modes."""

import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

import model_blocks as blocks
import model_run
import spectrum

AMPLITUDE = 0.5
CYCLES = 65536
RELEASE = 10
# tone bins: prime, a third of each band
MODES = ((128, False, 83), (32, True, 331))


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


def added_noise_gap(params, folder, osr, osr32, bin, sndr_db):
    """In-band noise that n1 adds, against sigma^2 / OSR, in dB; from a run with n1 set to zero."""
    quiet = folder / f"quiet{osr}.params"
    model_run.write_params(params, quiet, noise128=0, noise32=0)
    columns = model_run.run_sine(quiet, folder, osr32, AMPLITUDE, bin, CYCLES, release=RELEASE)
    quiet_db = spectrum.sndr_db(columns["code"], osr, bin)
    signal = AMPLITUDE ** 2 / 2
    added = signal * (10 ** (-sndr_db / 10) - 10 ** (-quiet_db / 10))
    sigma = float(model_run.read_params(params)[f"noise{osr}"])
    expected = sigma ** 2 / osr
    if added <= 0:
        return quiet_db, float("inf")
    return quiet_db, 10 * math.log10(added / expected)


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
            # at OSR 32 the quantization noise hides the thermal floor by some 20 dB
            quiet, gap = added_noise_gap(paths[osr32], folder / "model", osr, osr32, bin, sndr)
            print(f"sndr{osr}_noiseless_db = {quiet:.2f}")
            print(f"noise{osr}_gap_db = {abs(gap):.2f}")
    print(f"model_bench_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    main()
