"""Spectrum and SNDR of modulator code streams."""

import numpy as np

CLOCK_HZ = 10e6
TONE_MARGIN = 10.0


class SpectrumError(ValueError):
    """Raised when a code stream cannot be measured."""


def _stream(codes, osr):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1:
        raise SpectrumError("the codes must be one stream")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("the stream holds a value that is not finite")
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise SpectrumError("the stream holds a code other than -1, 0 or +1")
    if codes.size < 16 * osr:
        raise SpectrumError(f"{codes.size} codes are too few at OSR {osr}, {16 * osr} is the least")
    if codes.size & (codes.size - 1):
        raise SpectrumError(f"{codes.size} codes is not a power of two")
    return codes


def power_spectrum(codes):
    """One-sided power per bin in a periodic Hann window, in FS^2 (a full-scale sine sums to 0.5)."""
    codes = np.asarray(codes, dtype=float)
    n = codes.size
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    power = np.abs(np.fft.rfft(codes * window)) ** 2 * 2 / (n * np.sum(window ** 2))

    # Count the DC and Nyquist bins once
    power[0] /= 2
    power[-1] /= 2
    return power


def inband_powers(codes, osr, signal_bin):
    """Signal and noise-plus-distortion power in band, in FS^2.

    The band is bins 1 to N/(2 OSR). The signal is the tone's bin and its two Hann neighbours,
    and bins 0 and 1 hold DC, so they are left out.
    """
    codes = _stream(codes, osr)
    edge = codes.size // (2 * osr)
    if signal_bin - 1 < 2 or signal_bin + 1 > edge:
        raise SpectrumError(f"a tone at bin {signal_bin} is outside bins 3 to {edge - 1} of the band")
    power = power_spectrum(codes)

    # Split the band
    band = power[2:edge + 1]
    tone = slice(signal_bin - 3, signal_bin)
    signal = float(np.sum(band[tone]))
    rest = np.delete(band, np.arange(signal_bin - 3, signal_bin))
    noise = float(np.sum(rest))

    # Require a clear tone at the bin
    if power[signal_bin] < np.max(band) or power[signal_bin] <= TONE_MARGIN * np.mean(rest):
        raise SpectrumError(f"no tone at bin {signal_bin}")
    if noise <= 0:
        raise SpectrumError("the band holds no noise to compare with")
    return signal, noise


def sndr_db(codes, osr, signal_bin):
    """SNDR in dB of a coherent sine at signal_bin."""
    signal, noise = inband_powers(codes, osr, signal_bin)
    return 10 * np.log10(signal / noise)


def spectrum_dbfs(codes, clock_hz=CLOCK_HZ):
    """Frequencies (Hz) and power per bin in dBFS for a plot; a full-scale tone's bins sum to 0 dBFS."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 2 or not np.all(np.isfinite(codes)):
        raise SpectrumError("the spectrum needs a finite stream of at least two codes")
    power = power_spectrum(codes)
    frequencies = np.arange(power.size) * clock_hz / codes.size
    return frequencies, 10 * np.log10(np.maximum(power, 1e-30) / 0.5)
