#!/usr/bin/env python3
"""Decimator reset test in Icarus, in both modes."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cic_reset_tb.sv"
RTL = ROOT / "rtl" / "sdm_cic.sv"

FINISHED = re.compile(r"(?m)^cic reset test finished$")
UNKNOWN = re.compile(r"(?m)^unknown_outputs\b.*$")
COUNT = re.compile(r"unknown_outputs = (\d+)")
STROBES = re.compile(r"(?m)^valid strobes seen: (\d+) of (\d+)$")


class ResetError(RuntimeError):
    pass


def parse(log):
    """Return the unknown output bits of one finished run."""
    if not FINISHED.search(log):
        raise ResetError("the reset test did not print its finished line")
    lines = UNKNOWN.findall(log)
    if len(lines) != 1:
        raise ResetError(f"expected one unknown_outputs line, found {len(lines)}")
    match = COUNT.fullmatch(lines[0])
    if not match:
        raise ResetError(f"garbled unknown_outputs line: {lines[0]!r}")

    # A run without every strobe never showed the comb words, so it judges nothing
    strobes = STROBES.findall(log)
    if len(strobes) != 1:
        raise ResetError("the reset test printed no strobe count")
    seen, wanted = map(int, strobes[0])
    if wanted == 0 or seen != wanted:
        raise ResetError(f"{seen} of {wanted} valid strobes after reset")
    return int(match.group(1))


def run(folder, rtl=RTL):
    print(f"compiling {BENCH.name} with {rtl.name}", flush=True)
    for source in (rtl, BENCH):
        if not source.is_file():
            raise ResetError(f"missing {source}")
    image = folder / "cic_reset_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(BENCH)],
                          capture_output=True, text=True)
    (folder / "cic_reset_compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed:\n{done.stdout}{done.stderr}")

    total = 0
    for mode in (0, 1):
        print(f"running the reset test with osr32 {'high' if mode else 'low'}", flush=True)
        done = subprocess.run(["vvp", "-n", str(image), f"+osr32={mode}"], cwd=folder,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"cic_reset_osr32_{mode}.log").write_text(log)
        for line in log.splitlines():
            if not UNKNOWN.match(line):
                print(f"  {line}", flush=True)
        if done.returncode != 0:
            raise ResetError(f"vvp exited with {done.returncode}")
        unknown = parse(log)
        print(f"  unknown output bits: {unknown}", flush=True)
        total += unknown
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL, help="decimator source to test")
    arguments = parser.parse_args()

    try:
        if os.environ.get("SIGNOFF_DIR"):
            unknown = run(Path(os.environ["SIGNOFF_DIR"]), arguments.rtl.resolve())
        else:
            with tempfile.TemporaryDirectory(prefix="cic_reset_") as folder:
                unknown = run(Path(folder), arguments.rtl.resolve())
    except ResetError as error:
        print(f"cic reset test failed: {error}", flush=True)
        return 1

    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
