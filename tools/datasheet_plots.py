#!/usr/bin/env python3
"""Datasheet curves from the model bench's run folders of a sign-off run."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import model_blocks as blocks
import model_run
import sdm_measure as measure
import spectrum

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
CYCLES = 65536
MODES = ((128, False, 83), (32, True, 331))
AMPLITUDES_DB = np.arange(-100, 1, 5)


def corner_folder(root, corner):
    folder = Path(root) / "model" / corner
    if not (folder / "model128.params").is_file() or not (folder / "blocks" / "loop128" / "loop.txt").is_file():
        sys.exit(f"datasheet_plots.py: {folder} holds no model bench run (model128.params, blocks/loop128/loop.txt)")
    return folder


def figure(width=6.0, height=3.2):
    plot, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, alpha=0.3)
    return plot, axes


def save(plot, path):
    plot.tight_layout()
    plot.savefig(path)
    plt.close(plot)
    print(f"wrote {path}")


def spectra(folder, work, out):
    """Model output spectrum of each mode at -6 dBFS."""
    plot, axes = figure()
    for osr, osr32, bin in MODES:
        print(f"model spectrum, OSR {osr}", flush=True)
        columns = model_run.run_sine(folder / f"model{osr}.params", work, osr32, 0.5, bin, CYCLES, release=10)
        frequencies, power = spectrum.spectrum_dbfs(columns["code"])
        sndr = spectrum.sndr_db(columns["code"], osr, bin)
        axes.semilogx(frequencies[1:], power[1:], linewidth=0.5, label=f"OSR {osr}, SNDR {sndr:.1f} dB")
        axes.axvline(10e6 / (2 * osr), color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dBFS per bin)")
    axes.set_ylim(-180, 0)
    axes.set_title("Model output, -6 dBFS, 65536 cycles, Hann window, tt")
    axes.legend(loc="lower right", fontsize=8)
    save(plot, out / "model_spectrum.png")


def amplitude_sweep(folder, work, out):
    """SNDR against input amplitude in both modes, with the peak and the dynamic range."""
    plot, axes = figure()
    summary = {}
    for osr, osr32, bin in MODES:
        figures = []
        for level in AMPLITUDES_DB:
            print(f"model at {level} dBFS, OSR {osr}", flush=True)
            columns = model_run.run_sine(folder / f"model{osr}.params", work, osr32, 10 ** (level / 20), bin, CYCLES,
                                         release=10)
            try:
                figures.append(spectrum.sndr_db(columns["code"], osr, bin))
            except spectrum.SpectrumError:
                figures.append(np.nan)
        figures = np.array(figures)
        # dynamic range: the amplitude where a line through the low-level points crosses 0 dB
        low = np.isfinite(figures) & (AMPLITUDES_DB <= -40)
        slope, offset = np.polyfit(AMPLITUDES_DB[low], figures[low], 1)
        summary[osr] = {"peak_sndr_db": float(np.nanmax(figures)),
                        "peak_at_dbfs": float(AMPLITUDES_DB[int(np.nanargmax(figures))]),
                        "dynamic_range_db": float(offset / slope),
                        "sndr_db": [None if not np.isfinite(value) else float(value) for value in figures]}
        axes.plot(AMPLITUDES_DB, figures, marker="o", markersize=3,
                  label=f"OSR {osr}: peak {summary[osr]['peak_sndr_db']:.1f} dB, DR {summary[osr]['dynamic_range_db']:.1f} dB")
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model SNDR against input amplitude, tt")
    axes.legend(loc="upper left", fontsize=8)
    save(plot, out / "model_sndr_amplitude.png")
    return summary


def loop_waveforms(folder):
    times, columns = measure.read_columns(folder / "blocks" / "loop128" / "loop.txt", 11)
    names = ("clock", "p2d", "p2", "input", "x1", "x2", "cm1", "cm2", "upper", "lower", "vcm")
    return times, dict(zip(names, columns))


def common_mode(root, out):
    """Both OTAs' output common mode after the release of power-down, at every corner."""
    plot, axes = figure()
    for corner in CORNERS:
        times, columns = loop_waveforms(corner_folder(root, corner))
        shown = (times > 0.9e-6) & (times < 3.0e-6)
        for side, style in (("cm1", "-"), ("cm2", "--")):
            axes.plot((times[shown] - 0.951e-6) * 1e6, 1e3 * (columns[side][shown] - columns["vcm"][shown]),
                      style, linewidth=0.7, label=f"{'OTA1' if side == 'cm1' else 'OTA2'} {corner}")
    axes.axhline(20, color="grey", linewidth=0.8)
    axes.axhline(-20, color="grey", linewidth=0.8)
    axes.set_xlabel("Time after the release of pd (us)")
    axes.set_ylabel("Output common mode - vcm (mV)")
    axes.set_title("Common mode after power-down, extracted first integrator")
    axes.legend(fontsize=6, ncol=2)
    save(plot, out / "common_mode_wake.png")


def settling(root, out):
    """The 200 mV transfer of the first integrator at every corner, error against the final value."""
    plot, axes = figure()
    for corner in CORNERS:
        times, columns = loop_waveforms(corner_folder(root, corner))
        edges, _ = blocks.timing(blocks.schedule())
        edge = edges[-3]
        step, _, _, start = blocks.transfer_settling(times, columns["x1"], columns["p2d"], float(columns["clock"].max()),
                                                       edge)
        final = np.interp(edge + blocks.LONG_PHASE - 10e-9, times, columns["x1"])
        shown = (times >= start) & (times <= start + 60e-9)
        error = np.abs(columns["x1"][shown] - final) / abs(step) * 100
        axes.semilogy((times[shown] - start) * 1e9, np.maximum(error, 1e-4), linewidth=0.8, label=corner)
    axes.axhline(0.1, color="grey", linewidth=0.8)
    axes.set_xlabel("Time after p2d rises (ns)")
    axes.set_ylabel("Error (% of the 200 mV step)")
    axes.set_title("First integrator transfer, extracted core")
    axes.legend(fontsize=8)
    save(plot, out / "settling_extracted.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder that holds model/CORNER/ of a sign-off run (its spec folder)")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--work", default="build/datasheet", help="folder for the model runs")
    arguments = parser.parse_args()
    out, work = Path(arguments.out), Path(arguments.work)
    out.mkdir(parents=True, exist_ok=True)
    work.mkdir(parents=True, exist_ok=True)
    typical = corner_folder(arguments.runs, "tt")
    spectra(typical, work, out)
    summary = amplitude_sweep(typical, work, out)
    common_mode(arguments.runs, out)
    settling(arguments.runs, out)
    (work / "summary.json").write_text(json.dumps(summary, indent=1))
    for osr, found in summary.items():
        print(f"OSR {osr}: peak SNDR {found['peak_sndr_db']:.2f} dB at {found['peak_at_dbfs']:.0f} dBFS, "
              f"dynamic range {found['dynamic_range_db']:.1f} dB")


if __name__ == "__main__":
    main()
