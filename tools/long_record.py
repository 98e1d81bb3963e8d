#!/usr/bin/env python3
"""Long transistor record in the OSR 32 mode against the model over many seeds."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import model_run
import modulator
import sdm_measure as measure
import spectrum

DECK = modulator.ROOT / "benches" / "long.sp"
RELEASE = 0.95e-6
DECISIONS = 2048
SIGNAL_BIN = 7
OSR = 32
SEEDS = range(1, 21)


def histogram(codes):
    return {str(level): int(np.sum(np.asarray(codes) == level)) for level in (-1, 0, 1)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    cpu, params = modulator.with_block_runs(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                            supply, float(os.environ["SIGNOFF_TEMP"]), DECK, True)
    times, (clock, up, dn, differential) = measure.read_columns(folder / "long.txt", 4)
    codes, edges = measure.decisions(times, clock, up, dn, supply, RELEASE, DECISIONS)
    inputs = np.interp(edges, times, differential) / measure.FULL_SCALE
    transistor = spectrum.sndr_db(codes, OSR, SIGNAL_BIN)

    # run the model on the recorded input with every seed
    figures, histograms = [], {}
    for seed in SEEDS:
        columns = model_run.run_recorded(params, folder / "model", True, inputs, release=1, seed=seed)
        figures.append(spectrum.sndr_db(columns["code"], OSR, SIGNAL_BIN))
        histograms[seed] = histogram(columns["code"])
    figures = np.array(figures)
    rank = int(np.sum(figures < transistor))

    print(f"long_sndr32_db = {transistor:.2f}")
    print(f"model_sndr32_min_db = {figures.min():.2f}")
    print(f"model_sndr32_median_db = {np.median(figures):.2f}")
    print(f"model_sndr32_max_db = {figures.max():.2f}")
    print(f"long_rank = {rank}")
    for level, count in histogram(codes).items():
        print(f"long_codes_{'minus' if level == '-1' else 'plus' if level == '1' else 'zero'} = {count}")
    print(f"long_cpu_s = {cpu:.0f}")
    record = {"corner": os.environ.get("SIGNOFF_CORNER"), "transistor_sndr_db": transistor,
              "model_sndr_db": figures.tolist(), "seeds": list(SEEDS), "transistor_codes": histogram(codes),
              "model_codes": histograms, "cpu_s": cpu, "inputs_fs": inputs.tolist(), "codes": codes.tolist()}
    (folder / "long_record.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    main()
