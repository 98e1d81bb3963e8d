"""Runs of the real-number modulator model in Icarus."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "sdm_model.sv", ROOT / "model" / "sdm_model_run.sv")
COLUMNS = ("u", "code", "x1", "x2", "yhi", "ylo")
IMAGE = "sdm_model_run.vvp"
COMPILE_LOCK = threading.Lock()
FAULT = re.compile(r"^(FATAL|ERROR|VVP ERROR|internal error)\b|^%\S+ error:", re.IGNORECASE)


def _report(text):
    sys.stdout.write(f"model_run: {text}\n")
    sys.stdout.flush()


class ModelRunError(RuntimeError):
    """Raised when the model cannot be compiled or run, or leaves no complete output."""


def read_params(path):
    """Parameter values of a model parameter file, by name, as the text given."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelRunError(f"{path} line {number} is not 'name value': {line}")
        if fields[0] in values:
            raise ModelRunError(f"{path} line {number}: {fields[0]} is given twice")
        values[fields[0]] = fields[1]
    return values


def write_params(source, destination, **changes):
    """Copy a parameter file with some values changed; every changed name must be in the source."""
    left = dict(changes)
    lines = []
    for line in Path(source).read_text().splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] in left:
            line = f"{fields[0]} {left.pop(fields[0])}"
        lines.append(line)
    if left:
        raise ModelRunError(f"{source} has no parameter {', '.join(sorted(left))}")
    destination = Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text("\n".join(lines) + "\n")
    return destination


def compile_model(folder):
    """Compile the model and its run top into folder, unless an image newer than the sources is there."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / IMAGE
    with COMPILE_LOCK:
        if image.exists() and image.stat().st_mtime >= max(source.stat().st_mtime for source in SOURCES):
            return image

        # Compile to a side name so that a failed compile never leaves an image behind
        _report(f"compiling the model into {folder}")
        partial = folder / (IMAGE + ".partial")
        command = ["iverilog", "-g2012", "-o", str(partial), *map(str, SOURCES)]
        try:
            result = subprocess.run(command, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise ModelRunError(f"cannot start iverilog: {error}") from error
        if result.returncode != 0 or not partial.exists():
            raise ModelRunError(f"iverilog failed ({result.returncode}):\n{result.stdout}{result.stderr}")
        partial.replace(image)
        return image


def _read_output(path, cycles):
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelRunError(f"{path} holds a line that is not 'u code x1 x2 yhi ylo': {error}") from error
    if data.shape[0] != cycles:
        raise ModelRunError(f"{path} holds {data.shape[0]} cycles, {cycles} expected")
    if data.shape[1] != len(COLUMNS):
        raise ModelRunError(f"{path} holds {data.shape[1]} columns, {len(COLUMNS)} expected")
    if not np.all(np.isfinite(data)) or not np.all(np.isin(data[:, 1], (-1, 0, 1))):
        raise ModelRunError(f"{path} holds a value that is not finite or a code other than -1, 0 or +1")
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def run(params, folder, osr32, stimulus, cycles, release, seed=None, plusargs=None):
    """Run the model once and return its columns as arrays (u, code, x1, x2, yhi, ylo), cycles long."""
    folder = Path(folder).resolve()
    params = Path(params)
    if not params.is_file():
        raise ModelRunError(f"no parameter file {params}")
    image = compile_model(folder)

    # Override the seed in a copy
    if seed is not None:
        params = write_params(params, folder / f"{params.stem}_seed{seed}.params", seed=int(seed))

    handle, out_name = tempfile.mkstemp(dir=folder, prefix=f"{stimulus}_", suffix=".txt")
    os.close(handle)
    arguments = {"model_params": params.resolve(), "stimulus": stimulus, "osr32": int(bool(osr32)),
                 "release": int(release), "out": Path(out_name).resolve(), **(plusargs or {})}
    command = ["vvp", "-n", str(image), *(f"+{name}={value}" for name, value in arguments.items())]

    # Run and reject any error report
    _report(f"{stimulus}, osr32 = {int(bool(osr32))}, {cycles} cycles" + ("" if seed is None else f", seed {seed}"))
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise ModelRunError(f"cannot start vvp: {error}") from error
    log = result.stdout + result.stderr
    if result.returncode != 0 or any(FAULT.match(line.strip()) for line in log.splitlines()):
        raise ModelRunError(f"vvp failed ({result.returncode}):\n{log}")
    if f"finished, {cycles} cycles" not in log:
        raise ModelRunError(f"vvp did not report {cycles} finished cycles:\n{log}")

    data = _read_output(out_name, cycles)
    os.remove(out_name)
    _report(f"{stimulus}, {cycles} cycles in {time.monotonic() - start:.1f} s")
    return data


def run_sine(params, folder, osr32, amplitude, bin, cycles, release=1, seed=None):
    """Coherent sine, u = amplitude * sin(2 pi bin n / cycles)."""
    return run(params, folder, osr32, "sine", cycles, release, seed,
               {"amplitude": repr(float(amplitude)), "bin": int(bin), "cycles": int(cycles)})


def run_dc(params, folder, osr32, amplitude, cycles, release=1, seed=None):
    """Constant input of amplitude full-scale units."""
    return run(params, folder, osr32, "dc", cycles, release, seed,
               {"amplitude": repr(float(amplitude)), "cycles": int(cycles)})


def run_recorded(params, folder, osr32, inputs, release=1, seed=None):
    """Given inputs, one a cycle, with the model's own decisions."""
    inputs = np.asarray(inputs, dtype=float)
    zeros = np.zeros_like(inputs)
    return run_replay(params, folder, osr32, inputs, zeros, zeros, zeros, release, seed, stimulus="recorded")


def run_replay(params, folder, osr32, inputs, codes, x1, x2, release=1, seed=None, stimulus="replay"):
    """One-cycle predictions from recorded inputs, codes and states (full-scale units).

    Each cycle starts from the given x1 and x2 and integrates with the given code, so the x1 and
    x2 columns predict the next cycle's states; the code column is the model's own decision.
    """
    inputs, codes, x1, x2 = (np.asarray(values, dtype=float) for values in (inputs, codes, x1, x2))
    if inputs.ndim != 1 or inputs.size == 0 or not inputs.shape == codes.shape == x1.shape == x2.shape:
        raise ModelRunError("replay needs as many codes and states as inputs, and at least one")
    if not all(np.all(np.isfinite(values)) for values in (inputs, x1, x2)) or not np.all(np.isin(codes, (-1, 0, 1))):
        raise ModelRunError("replay inputs and states must be finite and codes -1, 0 or +1")

    # Write the replayed cycles at full precision
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    handle, replay_name = tempfile.mkstemp(dir=folder, prefix="replay_in_", suffix=".txt")
    with os.fdopen(handle, "w") as replay_file:
        replay_file.writelines(f"{float(value)!r} {int(code)} {float(state1)!r} {float(state2)!r}\n"
                               for value, code, state1, state2 in zip(inputs, codes, x1, x2))
    data = run(params, folder, osr32, stimulus, inputs.size, release, seed,
               {"replay_in": Path(replay_name).resolve()})
    os.remove(replay_name)
    return data


def main():
    parser = argparse.ArgumentParser(description="Run a coherent sine through the model and print its SNDR.")
    parser.add_argument("params", help="model parameter file")
    parser.add_argument("--folder", default="build/model", help="compile and run folder")
    parser.add_argument("--osr32", type=int, choices=(0, 1), default=0)
    parser.add_argument("--amplitude", type=float, default=0.5, help="sine peak in full-scale units")
    parser.add_argument("--bin", type=int, default=67)
    parser.add_argument("--cycles", type=int, default=65536)
    parser.add_argument("--release", type=int, default=1)
    parser.add_argument("--seed", type=int)
    arguments = parser.parse_args()

    sys.path.insert(0, str(Path(__file__).parent))
    import spectrum

    data = run_sine(arguments.params, arguments.folder, arguments.osr32, arguments.amplitude,
                    arguments.bin, arguments.cycles, arguments.release, arguments.seed)
    osr = 32 if arguments.osr32 else 128
    print(f"sndr_db = {spectrum.sndr_db(data['code'], osr, arguments.bin):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelRunError, ValueError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        sys.exit(1)
