"""Double-injection loop gain on a known two-pole loop simulated in ngspice."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).parents[1] / "tools")]

import sdm_measure as measure

CASE = Path(__file__).parent / "cases" / "two_pole_loop.sp"


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop")
    shutil.copy(CASE, folder)
    done = subprocess.run(["ngspice", "-b", CASE.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    frequencies, (forward, returned) = measure.read_columns(folder / "voltage_run.txt", 2, True)
    _, (current,) = measure.read_columns(folder / "current_run.txt", 1, True)
    return frequencies.real, forward, returned, current


def _expected(frequencies):
    # gain 100 loaded by 3k against 1k, poles at 10 kHz and at 1 MHz from 750 ohm and 212 pF
    return 75 / ((1 + 1j * frequencies / 1e4) * (1 + 1j * frequencies / 1e6))


def test_double_injection_matches_the_loaded_loop(runs):
    frequencies, forward, returned, current = runs
    loop = measure.loop_gain(forward, returned, current)
    expected = _expected(frequencies)
    assert np.allclose(np.abs(loop), np.abs(expected), rtol=0.01)
    assert np.allclose(np.angle(loop), np.angle(expected), atol=np.radians(0.5))


def test_voltage_injection_alone_reads_high(runs):
    frequencies, forward, returned, _ = runs
    assert np.abs(-returned[0] / forward[0]) > 1.3 * 75


def test_phase_margin_of_the_known_loop(runs):
    frequencies, forward, returned, current = runs
    margin = measure.phase_margin(frequencies, measure.loop_gain(forward, returned, current))
    assert margin == pytest.approx(measure.phase_margin(frequencies, _expected(frequencies)), abs=0.5)
    assert 50 < margin < 60


def test_reader_refuses_a_short_or_garbled_file(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2 3\n4 5\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(bad, 1, True)
    with pytest.raises(measure.MeasurementError):
        measure.read_columns(tmp_path / "missing.txt", 1, True)
