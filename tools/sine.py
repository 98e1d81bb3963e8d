#!/usr/bin/env python3
"""Transistor modulator with a -6 dBFS sine in the OSR 32 mode, replayed through the model."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import model_run
import modulator
import sdm_measure as measure

DECK = modulator.ROOT / "benches" / "sine.sp"
RELEASE = 0.95e-6
DECISIONS = 288
# decisions this far from either threshold (full-scale units) must agree
MARGIN = 0.02
# the comparison starts where conversion does
FIRST = 32


def replay(params, folder, inputs, codes, x1, x2):
    """One-cycle predictions of the model from the transistor run, against the run's next states.

    Each cycle of the model starts from the run's states and takes its input and code, and its
    decision is taken on the run's states. inputs, x1 and x2 are differential volts before each
    decision, codes the decisions. Returns the
    rms error of x1 and x2 in % of full scale and the count of decisions that the model takes
    otherwise while both of its summer outputs sit more than MARGIN from their thresholds, both
    from cycle 32 on.
    """
    quiet = folder / "replay.params"
    model_run.write_params(params, quiet, noise128=0, noise32=0)
    columns = model_run.run_replay(quiet, folder, True, inputs / measure.FULL_SCALE, codes, x1 / measure.FULL_SCALE,
                                   x2 / measure.FULL_SCALE, release=1)
    own, model_x1, model_x2, upper, lower = (columns[name] for name in ("code", "x1", "x2", "yhi", "ylo"))
    # the model prints each state after its update, the run holds it before the next decision
    error1 = (model_x1[:-1] - x1[1:] / measure.FULL_SCALE)[FIRST - 1:]
    error2 = (model_x2[:-1] - x2[1:] / measure.FULL_SCALE)[FIRST - 1:]
    clear = (np.abs(upper) > MARGIN) & (np.abs(lower) > MARGIN)
    differ = int(np.sum(((own != codes) & clear)[FIRST:]))
    return 100 * float(np.sqrt(np.mean(error1 ** 2))), 100 * float(np.sqrt(np.mean(error2 ** 2))), differ


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    cpu, params = modulator.with_block_runs(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            supply, float(os.environ["SIGNOFF_TEMP"]), DECK, True)
    times, columns = measure.read_columns(folder / "sine.txt", 8)
    clock, up, dn, differential, x1, x2, upper, lower = columns
    codes, edges, inputs, coefficients = measure.converter_run(
        times, clock, up, dn, differential, x1, x2, upper, lower, supply, RELEASE, DECISIONS)
    states = measure.cycle_states(times, edges, (x1, x2))
    print(f"sine_codes_high = {int(np.sum(codes > 0))}")
    print(f"sine_codes_low = {int(np.sum(codes < 0))}")
    for name, value in coefficients.items():
        print(f"osr32_{name} = {value:.5g}")
    error1, error2, differ = replay(params, folder / "model", inputs, codes, *states)
    print(f"replay_x1_error_pct = {error1:.4f}")
    print(f"replay_x2_error_pct = {error2:.4f}")
    print(f"replay_decisions = {differ}")
    print(f"track_error_pct = {measure.tracking_error(codes, inputs):.5f}")
    print(f"sine_cpu_s = {cpu:.1f}")
    print(f"sine_bench_cpu_s = {modulator.blocks.bench_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
