#!/usr/bin/env python3
"""Block benches at the crossings of the supply, temperature and process ranges."""

import argparse
import math
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = Path("build/crossings")
CONFIG = FOLDER / "crossings.toml"
BASE_CONFIG = "signoff/sdm.toml"

CROSSINGS = [
    {"name": "ss_cold_rclow", "process": "ss", "vdd": 1.62, "temp": 0, "res": "low", "cap": "low"},
    {"name": "ss_hot_rclow", "process": "ss", "vdd": 1.62, "temp": 85, "res": "low", "cap": "low"},
    {"name": "ff_hot_rchigh", "process": "ff", "vdd": 1.62, "temp": 85, "res": "high", "cap": "high"},
    {"name": "ff_cold_rchigh", "process": "ff", "vdd": 1.98, "temp": 0, "res": "high", "cap": "high"},
]

# The two modulator benches go first, so the short ones fill the workers while they run.
BENCHES = ["sine", "wake", "settle", "noise", "stability", "bias", "phases", "decision", "summer"]

PRINT_LOCK = threading.Lock()


@dataclass
class Run:
    bench: str
    crossing: str
    seconds: float = 0.0
    figures: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    problems: list = field(default_factory=list)
    unlisted: int = 0

    @property
    def passed(self):
        return not self.problems


def config_text():
    lines = [f'include = "{BASE_CONFIG}"']
    for crossing in CROSSINGS:
        lines += ["", "[[corner]]"]
        for key, value in crossing.items():
            lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines) + "\n"


def spec_rows(config):
    data = tomllib.loads((ROOT / config).read_text())
    included = data.get("include", [])
    rows = []
    for path in [included] if isinstance(included, str) else included:
        rows += spec_rows(path)
    return rows + data.get("spec", [])


def expected_rows(rows, bench):
    return [row["name"] for row in rows if row.get("figure", "").split(".")[0] == bench]


def limited_rows(rows, crossing):
    return [row["name"] for row in rows if "corners" in row and crossing not in row["corners"]]


def number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def read_figures(run, text):
    # signoff sim prints the first 30 figures and only counts the rest
    more = re.search(r" and (\d+) more$", text)
    if more:
        run.unlisted = int(more.group(1))
        text = text[:more.start()]

    pairs = [part.partition("=") for part in text.split(", ")]
    if not all(separator and re.fullmatch(r"\w+", name) for name, separator, _ in pairs):
        run.problems.append(text.strip() or "an empty figure line")
        return

    # a figure printed more than once comes as its range (low..high)
    for name, _, value in pairs:
        ends = value.split("..")
        if len(ends) > 2 or not all(math.isfinite(number(end)) for end in ends):
            run.problems.append(f"{name} is {value or 'empty'}")
        run.figures.append((name, value))


def read_row(run, line, limited):
    match = re.match(r"row (\w+), ([^:]+): ", line)
    if not match:
        run.problems.append(f"unreadable row line: {line}")
        run.rows.append(line)
        return None, False
    name, verdict = match.groups()
    met = verdict == "met" or verdict.startswith("met ")

    # --corner judges every row, so a row that the specification holds at other corners only
    # (sine_track_tt) is shown but may miss here without failing the run
    if name in limited and verdict.startswith("missed"):
        run.rows.append(line + " (row not held at this corner, not counted)")
    else:
        run.rows.append(line)
        if not met:
            run.problems.append(f"{name} {verdict.split(' on ')[0]}")
    return name, met


def parse(bench, crossing, text, status, expected=(), limited=()):
    run = Run(bench, crossing)
    heading = f"{bench} {crossing}:"
    figure_lines = 0
    printed_rows = set()
    unmet = False

    # collect figures, row verdicts and errors
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(heading):
            figure_lines += 1
            read_figures(run, line[len(heading):].strip())
        elif line.startswith("row "):
            name, met = read_row(run, line, limited)
            printed_rows.add(name)
            unmet = unmet or not met
        elif line.startswith("SIGNOFF "):
            run.problems.append(line)

    # flag what is missing
    if not figure_lines:
        run.problems.append("no figures printed")
    for name in expected:
        if name not in printed_rows:
            run.problems.append(f"{name} not printed")

    # signoff sim exits with 1 on any row that is not met, counted or not
    if status != 0 and not (status == 1 and unmet):
        run.problems.append(f"signoff exited with status {status}")
    return run


def simulate(bench, crossing, expected, limited=()):
    name = f"{bench}.{crossing}"
    command = ["signoff", "sim", "-j", "1", "--out", str(FOLDER / "runs" / name),
               str(CONFIG), bench, "--corner", crossing]
    with PRINT_LOCK:
        print(f"start {bench} at {crossing}", flush=True)
    start = time.monotonic()

    # run signoff and read its output
    try:
        done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        text = done.stdout
        run = parse(bench, crossing, text, done.returncode, expected, limited)
    except OSError as error:
        text = f"cannot run signoff: {error}"
        run = Run(bench, crossing, problems=[text])
    run.seconds = time.monotonic() - start
    (ROOT / FOLDER / "runs" / f"{name}.log").write_text(text)
    with PRINT_LOCK:
        result = "pass" if run.passed else "FAIL (" + "; ".join(run.problems) + ")"
        print(f"done {bench} at {crossing} in {run.seconds:.0f} s: {result}", flush=True)
    return run


def guarded(bench, crossing, rows):
    try:
        return simulate(bench, crossing, expected_rows(rows, bench), limited_rows(rows, crossing))
    except Exception as error:
        with PRINT_LOCK:
            print(f"done {bench} at {crossing}: FAIL ({error!r})", flush=True)
        return Run(bench, crossing, problems=[f"crossings.py: {error!r}"])


def cell(items):
    return "<br>".join(item.replace("|", "\\|") for item in items)


def table(runs, crossings=CROSSINGS, commit=""):
    lines = ["# Benches at the crossings of the ranges", ""]
    if commit:
        lines += [f"Run on commit {commit}.", ""]
    lines += ["| Crossing | Process | Supply | Temperature | Resistors | Capacitors |",
              "|---|---|---|---|---|---|"]
    for crossing in crossings:
        lines.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']} V | "
                     f"{crossing['temp']} C | {crossing['res']} | {crossing['cap']} |")
    lines += ["", "| Bench | Crossing | Time | Result | Figures | Rows |", "|---|---|---|---|---|---|"]
    for run in runs:
        result = "pass" if run.passed else "FAIL: " + cell(run.problems)
        figures = [f"{name} = {value}" for name, value in run.figures]
        if run.unlisted:
            figures.append(f"{run.unlisted} more, not listed by signoff sim")
        lines.append(f"| {run.bench} | {run.crossing} | {run.seconds:.0f} s | {result} | "
                     f"{cell(figures)} | {cell(run.rows)} |")
    failed = sum(not run.passed for run in runs)
    lines += ["", f"{len(runs)} runs, {failed} failed."]
    return "\n".join(lines) + "\n"


def commit_name():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if changes else "")


def pick(text, known):
    if not text:
        return list(known)
    chosen = text.split(",")
    unknown = [name for name in chosen if name not in known]
    if unknown:
        sys.exit(f"crossings: unknown {', '.join(unknown)}; choose from {', '.join(known)}")
    return [name for name in known if name in chosen]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=4, help="signoff sim processes at a time")
    parser.add_argument("--bench", help="only these benches, with commas between them")
    parser.add_argument("--crossing", help="only these crossings, with commas between them")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("-j needs at least 1")
    benches = pick(options.bench, BENCHES)
    names = pick(options.crossing, [crossing["name"] for crossing in CROSSINGS])
    crossings = [crossing for crossing in CROSSINGS if crossing["name"] in names]

    # write the configuration and clear old runs
    shutil.rmtree(ROOT / FOLDER / "runs", ignore_errors=True)
    (ROOT / FOLDER / "runs").mkdir(parents=True)
    (ROOT / CONFIG).write_text(config_text())
    rows = spec_rows(CONFIG)

    # run every pair, then report
    pairs = [(bench, crossing["name"]) for bench in benches for crossing in crossings]
    print(f"crossings: {len(pairs)} runs, {options.jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        runs = list(pool.map(lambda pair: guarded(*pair, rows), pairs))
    text = table(runs, crossings, commit_name())
    (ROOT / FOLDER / "table.md").write_text(text)
    print()
    print(text, end="")
    print(f"table in {FOLDER / 'table.md'}")
    return 0 if all(run.passed for run in runs) else 1


if __name__ == "__main__":
    sys.exit(main())
