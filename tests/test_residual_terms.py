"""Tests of the candidate terms of the OSR 128 resonator residual."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import residual_terms as terms
import sdm_measure as measure


def test_plain_fit_reads_a_planted_resonator():
    print("DC loop with g of 0 and 1e-4")
    _, codes, x1, x2, _, _ = terms.dc_loop()
    assert terms.running_fit(codes, x1, x2)[0] == pytest.approx(0.0, abs=1e-12)
    _, codes, x1, x2, _, _ = terms.dc_loop(resonator=1e-4)
    assert terms.running_fit(codes, x1, x2)[0] == pytest.approx(1e-4, rel=1e-3)


@pytest.mark.parametrize("size", [6e-5, -6e-5])
def test_previous_dac_level_reads_as_a_resonator(size):
    print(f"DC loop with g = 0 and {size:g} of the previous DAC level")
    _, codes, x1, x2, _, _ = terms.dc_loop("previous_dac_level", size)
    found, _ = terms.running_fit(codes, x1, x2)
    assert abs(found) > 5e-5
    assert np.sign(found) == -np.sign(size)


@pytest.mark.parametrize("planted", [0.0, 1e-4, -1e-4])
def test_coefficients_recover_the_resonator_beside_the_previous_dac_level(planted):
    print(f"DC loop with g = {planted:g} and 6e-5 of the previous DAC level")
    inputs, codes, x1, x2, upper, lower = terms.dc_loop("previous_dac_level", 6e-5, resonator=planted)
    found = measure.loop_coefficients(inputs, codes, x1, x2, upper, lower)
    assert found["g"] == pytest.approx(planted, abs=1e-5)
    assert found["dac_memory"] == pytest.approx(6e-5, rel=1e-3)


@pytest.mark.parametrize("term", ["previous_step", "code_times_x1", "x1_squared", "code_magnitude"])
def test_running_fit_sizes_each_candidate(term):
    size = 2e-4
    _, codes, x1, x2, _, _ = terms.dc_loop(term, size)
    found_g, found_size = terms.running_fit(codes, x1, x2, term)
    assert found_size == pytest.approx(size, rel=1e-3)
    assert found_g == pytest.approx(0.0, abs=1e-9)


def test_running_fit_rejects_garbled_records():
    _, codes, x1, x2, _, _ = terms.dc_loop()
    with pytest.raises(measure.MeasurementError):
        terms.running_fit(codes, x1[:-1], x2)
    broken = x1.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        terms.running_fit(codes, broken, x2)
    with pytest.raises(measure.MeasurementError):
        terms.forced_fit(Path(__file__).parent / "cases" / "nothing_here", "previous_step", 1.8)
