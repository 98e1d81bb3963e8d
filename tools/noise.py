#!/usr/bin/env python3
"""In-band input-referred noise of the first OTA, estimated from .noise and kT/C."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import sdm_measure as measure

BOLTZMANN = 1.380649e-23
CLOCK = 10e6
SAMPLING_CAP = 5e-12
TONE = 0.4 ** 2 / 2
# totals of each device in the OTA, its feedback and the bias generator; the switches are kT/C
OWN = re.compile(r"^onoise\.m\.xtransfer\.(xota|xcmfb|xbias)\.[^.]+\.msky130_fd_pr__\w+$"
                 r"|^onoise_r\.xtransfer\.(xota|xcmfb|xbias)\.[\w.]+(?<!_1overf)(?<!_thermal)$")


def in_band(frequencies, density, osr):
    """In-band noise power across the Cs1 top plates: the sampled total folded over OSR, plus the band.

    An error v across the top plates as phase 2 ends changes the charge moved into Ci1 by Cs1 v,
    which is the same as an error v at the modulator input.
    """
    frequencies = measure._array(frequencies, "frequencies", 3)
    density = measure._array(density, "density", 3)
    if np.any(np.diff(frequencies) <= 0) or np.any(density < 0):
        raise measure.MeasurementError("the spectrum must rise in frequency and hold powers")
    if frequencies[0] > 1e3 or frequencies[-1] < 10 * CLOCK:
        raise measure.MeasurementError("the spectrum must reach from below 1 kHz to ten times the clock")
    band = CLOCK / (2 * osr)
    inside = frequencies <= band
    return np.trapezoid(density, frequencies) / osr + np.trapezoid(density[inside], frequencies[inside])


def thermal_floor(temperature, osr):
    """4kT/(Cs1 OSR), the in-band sampled kT/C noise of both phases, differential."""
    return 4 * BOLTZMANN * (temperature + 273.15) / (SAMPLING_CAP * osr)


def own_density(vectors):
    """Noise power density across the top plates from the OTA, its feedback and its bias."""
    names = [name for name in vectors if OWN.match(name)]
    if len(names) < 12:
        raise measure.MeasurementError(f"only {len(names)} noise sources of the OTA were found")
    density = sum(vectors[name] ** 2 for name in names)
    if np.any(density > 1.001 * vectors["onoise_spectrum"] ** 2):
        raise measure.MeasurementError("the OTA's share exceeds the total noise")
    return density


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vectors = measure.read_raw(folder / "noise.raw")
    density = own_density(vectors)
    print(f"ota_noise_share_pct = {100 * np.trapezoid(density, vectors['frequency']) / np.trapezoid(vectors['onoise_spectrum'] ** 2, vectors['frequency']):.1f}")
    for osr in (128, 32):
        ota = in_band(vectors["frequency"], density, osr)
        floor = thermal_floor(temperature, osr)
        print(f"ota1_noise{osr}_pct = {100 * ota / floor:.2f}")
        print(f"noise{osr}_snr_db = {10 * np.log10(TONE / (ota + floor)):.2f}")


if __name__ == "__main__":
    main()
