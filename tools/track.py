#!/usr/bin/env python3
"""Tracking error of the sine bench: sinc3-filtered bitstream against the filtered input."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import sdm_measure as measure

RELEASE = 0.95e-6
DECISIONS = 288


def track(folder, supply):
    times, (clock, up, dn, differential, x1, x2, upper, lower) = measure.read_columns(folder / "sine.txt", 8)
    codes, _, inputs, coefficients = measure.converter_run(
        times, clock, up, dn, differential, x1, x2, upper, lower, supply, RELEASE, DECISIONS)
    return measure.tracking_error(codes, inputs), codes, coefficients


def main():
    error, codes, coefficients = track(Path(os.environ.get("SIGNOFF_DIR", ".")), float(os.environ["SIGNOFF_VDD"]))
    print(f"sine_codes_high = {int(np.sum(codes > 0))}")
    print(f"sine_codes_low = {int(np.sum(codes < 0))}")
    for name, value in coefficients.items():
        print(f"osr32_{name} = {value:.5g}")
    print(f"track_error_pct = {error:.5f}")


if __name__ == "__main__":
    main()
