"""Tests of the bench scripts' own arithmetic: noise folding and power."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).parent), str(Path(__file__).parents[1] / "tools")]

import modulator
import noise
import sdm_measure


# noise estimate

def test_thermal_floor_is_4kT_over_cs_osr():
    assert noise.thermal_floor(27, 128) == pytest.approx(4 * 1.380649e-23 * 300.15 / (5e-12 * 128), rel=1e-9)
    assert noise.thermal_floor(27, 32) == pytest.approx(4 * noise.thermal_floor(27, 128), rel=1e-9)


def test_in_band_of_a_white_density():
    frequencies = np.logspace(2, 9, 20001)
    density = np.full_like(frequencies, 1e-17)
    total = 1e-17 * (1e9 - 1e2)
    direct = 1e-17 * (39062.5 - 1e2)
    assert noise.in_band(frequencies, density, 128) == pytest.approx(total / 128 + direct, rel=1e-3)


def test_in_band_needs_the_whole_spectrum():
    frequencies = np.logspace(4, 9, 100)
    with pytest.raises(sdm_measure.MeasurementError):
        noise.in_band(frequencies, np.ones_like(frequencies), 128)
    frequencies = np.logspace(2, 7, 100)
    with pytest.raises(sdm_measure.MeasurementError):
        noise.in_band(frequencies, np.ones_like(frequencies), 128)


# modulator power and mean

def _modulator_file(folder, codes, supply=1.8, vdd_current=-1e-3):
    step, period, first = 0.5e-9, 100e-9, 1.1e-6
    times = np.arange(0, first + period * (len(codes) + 1), step)
    clock = np.where(np.mod(times - 50e-9, period) < period / 2, supply, 0.0)
    up = np.zeros_like(times)
    dn = np.zeros_like(times)
    for n, code in enumerate(codes):
        window = (times >= first + n * period + 2e-9) & (times < first + (n + 1) * period + 2e-9)
        up[window] = supply * (code > 0)
        dn[window] = supply * (code < 0)
    n = np.arange(times.size)
    columns = [clock, up, dn, np.full_like(times, vdd_current), np.zeros_like(times), np.zeros_like(times),
               np.zeros_like(times), np.full_like(times, 1.3), np.full_like(times, 0.5), np.full_like(times, 0.9),
               np.full_like(times, 0.7), np.full_like(times, 0.2), 0.1 * np.sin(2 * np.pi * n / 3000),
               0.1 * np.cos(2 * np.pi * n / 7000), np.zeros_like(times), np.zeros_like(times)]
    table = np.column_stack([value for column in columns for value in (times, column)])
    np.savetxt(folder / "modulator.txt", table)


def test_power_from_the_supply_and_the_bias_pin(tmp_path):
    codes = np.array([1, 0, 0, 0] * 72)
    _modulator_file(tmp_path, codes)
    mean, power, _, _ = modulator.evaluate(tmp_path, 1.8)
    assert mean == pytest.approx(0.25, abs=0.01)
    assert power == pytest.approx(1.8e-3 + 0.7 * 10e-6, rel=1e-6)


def test_power_counts_current_into_the_pin_as_positive(tmp_path):
    _modulator_file(tmp_path, np.array([1, 0, 0, 0] * 72), vdd_current=-2e-3)
    assert modulator.evaluate(tmp_path, 1.8)[1] == pytest.approx(3.6e-3 + 7e-6, rel=1e-6)
