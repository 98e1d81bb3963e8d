"""Tests of the spectrum and SNDR measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))

import spectrum
from spectrum import SpectrumError

CYCLES = 2 ** 18
SIGNAL_BIN = 301


def noisy_sine(amplitude, noise_power, cycles=CYCLES, signal_bin=SIGNAL_BIN, seed=5):
    """Three-level stream whose mean is a coherent sine and whose error is white with the given power.

    Each code is drawn on its own with P(+1) = (s + x^2 + x)/2 and P(-1) = (s + x^2 - x)/2, so that
    its mean is x and its variance is s, for |x| <= 0.5 and 0.25 <= s <= 0.75.
    """
    x = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(cycles) / cycles)
    up = (noise_power + x ** 2 + x) / 2
    down = (noise_power + x ** 2 - x) / 2
    draw = np.random.default_rng(seed).random(cycles)
    return np.where(draw < up, 1.0, np.where(draw < up + down, -1.0, 0.0))


def expected_sndr_db(amplitude, noise_power, osr):
    return 10 * np.log10((amplitude ** 2 / 2) / (noise_power / osr))


# known answers

@pytest.mark.parametrize("osr", [32, 128])
def test_sine_in_white_noise(osr):
    expected = expected_sndr_db(0.5, 0.25, osr)
    measured = spectrum.sndr_db(noisy_sine(0.5, 0.25), osr, SIGNAL_BIN)
    print(f"OSR {osr}: expected {expected:.2f} dB, measured {measured:.2f} dB")
    assert measured == pytest.approx(expected, abs=0.5)


def test_twice_the_noise_is_3_db_off():
    expected = expected_sndr_db(0.5, 0.25, 32)
    measured = spectrum.sndr_db(noisy_sine(0.5, 0.5), 32, SIGNAL_BIN)
    print(f"noise 0.5: measured {measured:.2f} dB against {expected:.2f} dB for noise 0.25")
    assert measured == pytest.approx(expected_sndr_db(0.5, 0.5, 32), abs=0.5)
    assert abs(measured - expected) > 2.5


def test_tone_level_in_dbfs():
    codes = noisy_sine(0.5, 0.25, cycles=2 ** 14, signal_bin=41)
    frequencies, level = spectrum.spectrum_dbfs(codes)
    tone = 10 * np.log10(np.sum(10 ** (level[40:43] / 10)))
    assert frequencies[41] == pytest.approx(41 * 10e6 / 2 ** 14)
    assert tone == pytest.approx(-6.02, abs=0.3)


def test_full_scale_sine_fills_three_bins():
    power = spectrum.power_spectrum(np.sin(2 * np.pi * 40 * np.arange(4096) / 4096))
    assert np.sum(power[39:42]) == pytest.approx(0.5, rel=1e-9)
    assert np.sum(power) - np.sum(power[39:42]) < 1e-20


# refused streams

def test_tone_above_the_band():
    codes = noisy_sine(0.5, 0.25, cycles=2 ** 14, signal_bin=300)
    with pytest.raises(SpectrumError, match="outside"):
        spectrum.sndr_db(codes, 32, 300)


def test_tone_on_the_dc_bins():
    codes = noisy_sine(0.5, 0.25, cycles=2 ** 14, signal_bin=2)
    with pytest.raises(SpectrumError, match="outside"):
        spectrum.sndr_db(codes, 32, 2)


def test_garbled_stream():
    codes = noisy_sine(0.5, 0.25, cycles=2 ** 14, signal_bin=41)
    codes[100] = 0.5
    with pytest.raises(SpectrumError, match="code other than"):
        spectrum.sndr_db(codes, 32, 41)
    codes[100] = np.nan
    with pytest.raises(SpectrumError, match="not finite"):
        spectrum.sndr_db(codes, 32, 41)


def test_short_stream():
    codes = noisy_sine(0.5, 0.25, cycles=2 ** 10, signal_bin=3)
    with pytest.raises(SpectrumError, match="too few"):
        spectrum.sndr_db(codes, 128, 3)


def test_length_not_a_power_of_two():
    codes = noisy_sine(0.5, 0.25, cycles=3 * 2 ** 12, signal_bin=41)
    with pytest.raises(SpectrumError, match="power of two"):
        spectrum.sndr_db(codes, 32, 41)


def test_no_tone_at_the_bin():
    codes = noisy_sine(0.5, 0.25, cycles=2 ** 14, signal_bin=41)
    with pytest.raises(SpectrumError, match="no tone"):
        spectrum.sndr_db(codes, 32, 97)
    with pytest.raises(SpectrumError, match="no tone"):
        spectrum.sndr_db(noisy_sine(0.0, 0.25, cycles=2 ** 14), 32, 41)
