#!/usr/bin/env python3
"""Settling time and overshoot of an integrator transfer from a settle bench's waveform."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import sdm_measure as measure

BAND = 0.2e-3
SHORTEST_HELD_PHASE = 400e-9


def held_phase(times, phase2, supply):
    """Sample indices of the rise and fall of the one phase 2 that lasts longer than a held clock's minimum.

    A phase that the record cuts at either end does not count."""
    high = phase2 >= supply / 2
    rises = np.flatnonzero(~high[:-1] & high[1:])
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    held = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and times[later[0]] - times[rise + 1] > SHORTEST_HELD_PHASE:
            held.append((rise, later[0]))
    if len(held) != 1:
        raise measure.MeasurementError(f"the record holds {len(held)} long phases 2, not one")
    return held[0]


def settle(folder):
    times, (x, transfer, phase2) = measure.read_columns(folder / "settle.txt", 3)
    if np.any(np.diff(times) <= 0):
        raise measure.MeasurementError("the record's times do not rise")
    supply = max(np.max(transfer), np.max(phase2))

    # find the transfer: the p2d rise inside the held phase 2, up to 1 ns before p2 falls
    phase_rise, phase_fall = held_phase(times, phase2, supply)
    inside = (np.arange(times.size - 1) >= phase_rise) & (np.arange(times.size - 1) < phase_fall)
    rises = np.flatnonzero(inside & (transfer[:-1] < supply / 2) & (transfer[1:] >= supply / 2))
    if rises.size != 1:
        raise measure.MeasurementError(f"the long phase 2 holds {rises.size} p2d rises, not one")
    start, end = times[rises[0] + 1], times[phase_fall] - 1e-9
    if end - start < SHORTEST_HELD_PHASE:
        raise measure.MeasurementError(f"the transfer phase lasts only {1e9 * (end - start):.0f} ns")

    # check for one transfer from zero
    step = np.interp(end, times, x)
    if not 0.15 < step < 0.25:
        raise measure.MeasurementError(f"x stepped by {1e3 * step:.1f} mV, not about 200 mV")
    return measure.settle_time(times, x, start, end, BAND), step, measure.overshoot(times, x, start, end)


def main():
    found, step, peak = settle(Path(os.environ.get("SIGNOFF_DIR", ".")))
    print(f"settle_step_mv = {1e3 * step:.3f}")
    print(f"settle_ns = {1e9 * found:.3f}")
    print(f"settle_overshoot_pct = {100 * peak:.3f}")


if __name__ == "__main__":
    main()
