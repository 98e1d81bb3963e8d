"""Tests of the settle bench's window and figures."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).parents[1] / "tools")]

import sdm_measure
import settle

CASES = Path(__file__).parent / "cases"
SUPPLY = 1.8
PHASE1 = 2.25e-6
STEP = 0.2e-9


def _phase2(times, held):
    """Phase 2 of a 10 MHz clock (high while the clock is low), held high over each (from, to)."""
    offset = np.mod(times, 100e-9)
    high = (offset > 1e-9) & (offset < 48e-9)
    for start, end in held:
        high &= (times < start - 2e-9) | (times > end + 48e-9)
        high |= (times > start) & (times < end)
    return SUPPLY * high


def _record(folder, x=None, phase1=PHASE1, delay=3e-9, held=450e-9, lead=50e-9, tail=600e-9, other=None):
    """A settle record from lead before the transfer's phase 1 to tail after it."""
    print(f"writing a record with the transfer's phase 1 at {1e6 * phase1:.2f} us")
    times = np.arange(phase1 - lead, phase1 + tail, STEP)
    phases = [(phase1 + 51e-9, phase1 + 50e-9 + held)] + ([other] if other else [])
    p2 = _phase2(times, phases)
    shift = round(delay / STEP)
    p2d = np.concatenate([np.zeros(shift), p2[:-shift]])
    transfer = phase1 + 51e-9 + delay
    if x is None:
        x = lambda t: 0.2 * (1 - np.exp(-t / 5e-9))
    values = np.where(times > transfer, x(np.clip(times - transfer, 0, None)), 0.0)
    np.savetxt(folder / "settle.txt", np.column_stack([times, values, times, p2d, times, p2]))
    return times, values


# known answers

def test_exponential_settles_in_tau_times_log_of_the_band(tmp_path):
    _record(tmp_path)
    found, step, peak = settle.settle(tmp_path)
    assert step == pytest.approx(0.2, rel=1e-3)
    assert found == pytest.approx(5e-9 * np.log(1000), rel=0.02)
    assert peak == 0.0


def test_twice_the_time_constant_takes_twice_as_long(tmp_path):
    _record(tmp_path, x=lambda t: 0.2 * (1 - np.exp(-t / 10e-9)))
    assert settle.settle(tmp_path)[0] == pytest.approx(10e-9 * np.log(1000), rel=0.02)


def test_overshoot_of_a_second_order_step(tmp_path):
    damping, frequency = 0.5, 2 * np.pi * 50e6
    ringing = frequency * np.sqrt(1 - damping ** 2)
    phase = np.arccos(damping)

    def second_order(t):
        decay = np.exp(-damping * frequency * t) / np.sqrt(1 - damping ** 2)
        return 0.2 * (1 - decay * np.sin(ringing * t + phase))

    _record(tmp_path, x=second_order)
    peak = settle.settle(tmp_path)[2]
    assert peak == pytest.approx(np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2)), abs=2e-3)


def test_window_follows_the_held_phase_wherever_it_lies(tmp_path):
    early = tmp_path / "early"
    late = tmp_path / "late"
    early.mkdir()
    late.mkdir()
    _record(early, phase1=1.95e-6)
    _record(late, phase1=4.55e-6)
    first, second = settle.settle(early), settle.settle(late)
    assert first[0] == pytest.approx(second[0], abs=2 * STEP)
    assert first[1:] == pytest.approx(second[1:], abs=1e-6)


def test_window_starts_at_p2d_not_at_p2(tmp_path):
    _record(tmp_path, delay=3e-9)
    short = settle.settle(tmp_path)[0]
    _record(tmp_path, delay=10e-9)
    assert settle.settle(tmp_path)[0] == pytest.approx(short, abs=2 * STEP)


# refused records

def test_a_step_of_the_wrong_size_or_sign_fails(tmp_path):
    for size in [0.4, 0.1, -0.2]:
        _record(tmp_path, x=lambda t, size=size: size * (1 - np.exp(-t / 5e-9)))
        with pytest.raises(sdm_measure.MeasurementError):
            settle.settle(tmp_path)


def test_a_short_held_phase_fails(tmp_path):
    _record(tmp_path, held=300e-9)
    with pytest.raises(sdm_measure.MeasurementError):
        settle.settle(tmp_path)


def test_a_record_cut_inside_the_held_phase_fails(tmp_path):
    times, values = _record(tmp_path)
    table = np.loadtxt(tmp_path / "settle.txt")
    np.savetxt(tmp_path / "settle.txt", table[times < PHASE1 + 400e-9])
    with pytest.raises(sdm_measure.MeasurementError):
        settle.settle(tmp_path)


def test_a_second_held_phase_fails_before_or_after_the_transfer(tmp_path):
    before = (PHASE1 - 549e-9, PHASE1 - 100e-9)
    after = (PHASE1 + 651e-9, PHASE1 + 1100e-9)
    for other in [before, after]:
        _record(tmp_path, lead=600e-9, tail=1200e-9, other=other)
        with pytest.raises(sdm_measure.MeasurementError):
            settle.settle(tmp_path)
    _record(tmp_path, lead=600e-9, tail=1200e-9)
    assert settle.settle(tmp_path)[0] == pytest.approx(5e-9 * np.log(1000), rel=0.02)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(sdm_measure.MeasurementError):
        settle.settle(tmp_path)
    for case in ["settle_garbled.txt", "settle_two_vectors.txt"]:
        shutil.copy(CASES / case, tmp_path / "settle.txt")
        with pytest.raises(sdm_measure.MeasurementError):
            settle.settle(tmp_path)
