#!/usr/bin/env python3
"""Decimator bench in Icarus around the modulator model."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cic_tb.sv"
RTL = ROOT / "rtl" / "sdm_cic.sv"
MODEL = ROOT / "model" / "sdm_model.sv"
PARAMS = ROOT / "tests" / "cases" / "ideal_loop.params"

FINISHED = re.compile(r"(?m)^cic bench finished after \d+ edges$")
FAILURES = re.compile(r"(?m)^failures\b.*$")
COUNT = re.compile(r"failures = (\d+)")


class BenchError(RuntimeError):
    pass


def parse(log):
    """Return the failure count of a finished bench log."""
    if not FINISHED.search(log):
        raise BenchError("the bench did not print its finished line")
    lines = FAILURES.findall(log)
    if len(lines) != 1:
        raise BenchError(f"expected one failures line, found {len(lines)}")
    match = COUNT.fullmatch(lines[0])
    if not match:
        raise BenchError(f"garbled failures line: {lines[0]!r}")
    return int(match.group(1))


def compile_bench(folder, rtl):
    print(f"compiling {BENCH.name} with {rtl.name} and {MODEL.name}", flush=True)
    for source in (MODEL, rtl, BENCH, PARAMS):
        if not source.is_file():
            raise BenchError(f"missing {source}")
    image = folder / "cic_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL), str(rtl), str(BENCH)],
                          capture_output=True, text=True)
    (folder / "cic_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{done.stdout}{done.stderr}")
    return image


def simulate(folder, image):
    """Run the bench, echoing its lines except the count, and return its log."""
    print(f"running {image.name} in {folder}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image), f"+model_params={PARAMS}"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            lines.append(line)
            if not FAILURES.match(line):
                print(f"  {line}", end="", flush=True)
    log = "".join(lines)
    (folder / "cic_tb.log").write_text(log)
    if process.returncode != 0:
        raise BenchError(f"vvp exited with {process.returncode}")
    return log


def run(folder, rtl=RTL):
    image = compile_bench(folder, rtl)
    return parse(simulate(folder, image))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="decimator source to test")
    arguments = parser.parse_args()

    try:
        if os.environ.get("SIGNOFF_DIR"):
            failures = run(Path(os.environ["SIGNOFF_DIR"]), arguments.rtl.resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="cic_bench_") as folder:
                failures = run(Path(folder), arguments.rtl.resolve())
    except BenchError as error:
        print(f"cic bench failed: {error}", flush=True)
        return 1

    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
