#!/usr/bin/env python3
"""Settling time and overshoot of an integrator transfer from a settle bench's waveform."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import sdm_measure as measure

BAND = 0.2e-3
LONG_PHASE = (4.6e-6, 5.1e-6)


def settle(folder):
    times, (x1, transfer, phase2) = measure.read_columns(folder / "settle.txt", 3)
    inside = (times > LONG_PHASE[0]) & (times < LONG_PHASE[1])
    supply = max(np.max(transfer), np.max(phase2))
    rises = np.flatnonzero(inside[1:] & (transfer[:-1] < supply / 2) & (transfer[1:] >= supply / 2))
    falls = np.flatnonzero(inside[1:] & (phase2[:-1] >= supply / 2) & (phase2[1:] < supply / 2))
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise measure.MeasurementError("the long phase 2 has no single p2d rise before the p2 fall")
    start, end = times[rises[0] + 1], times[falls[0]] - 1e-9
    if end - start < 400e-9:
        raise measure.MeasurementError(f"the transfer phase lasts only {1e9 * (end - start):.0f} ns")
    step = np.interp(end, times, x1)
    if not 0.15 < step < 0.25:
        raise measure.MeasurementError(f"x1 stepped by {1e3 * step:.1f} mV, not about 200 mV")
    return measure.settle_time(times, x1, start, end, BAND), step, measure.overshoot(times, x1, start, end)


def main():
    found, step, peak = settle(Path(os.environ.get("SIGNOFF_DIR", ".")))
    print(f"settle_step_mv = {1e3 * step:.3f}")
    print(f"settle_ns = {1e9 * found:.3f}")
    print(f"settle_overshoot_pct = {100 * peak:.3f}")


if __name__ == "__main__":
    main()
