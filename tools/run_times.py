#!/usr/bin/env python3
"""Time of every bench run of a sign-off, from its run folders and logs."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CPU_FIGURE = re.compile(r"(?m)^\w+_bench_cpu_s = ([0-9.]+)\s*$")


class RunTimeError(RuntimeError):
    """Raised when a run folder holds no log or no command line."""


def run_time(folder):
    """Wall seconds from the run's command line to the last write in its folder, and the CPU
    seconds that a command bench prints (None for a deck)."""
    folder = Path(folder)
    starts = [path for path in folder.glob("*.cmd")]
    logs = [folder / name for name in ("command.log", "run.log") if (folder / name).is_file()]
    if not starts or not logs:
        raise RunTimeError(f"{folder} holds no command line or no log")
    files = [path for path in folder.iterdir() if path.is_file()]
    wall = max(path.stat().st_mtime for path in files) - min(path.stat().st_mtime for path in starts)
    match = CPU_FIGURE.findall(logs[0].read_text(errors="replace"))
    return wall, float(match[-1]) if match else None


def runs(config_folder):
    """{(bench, corner): (wall, cpu)} of every run under a sign-off folder's spec/."""
    spec = Path(config_folder) / "spec"
    if not spec.is_dir():
        raise RunTimeError(f"{config_folder} has no spec folder")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted(path for path in bench.iterdir() if path.is_dir()):
            found[(bench.name, corner.name)] = run_time(corner)
    if not found:
        raise RunTimeError(f"{spec} holds no run")
    return found


def merge_samples(found):
    """Mismatch samples (CORNER_sample_N) summed into one column, CORNER samples."""
    merged = {}
    for (bench, corner), (wall, cpu) in found.items():
        match = re.fullmatch(r"(\w+?)_sample_\d+", corner)
        key = (bench, f"{match.group(1)} samples") if match else (bench, corner)
        old_wall, old_cpu = merged.get(key, (0.0, None))
        merged[key] = (old_wall + wall, None if cpu is None and old_cpu is None else (old_cpu or 0.0) + (cpu or 0.0))
    return merged


def table(found):
    """RST list-table: one row a bench, one column a corner, wall seconds with CPU where printed."""
    found = merge_samples(found)
    corners = sorted({corner for _, corner in found})
    benches = sorted({bench for bench, _ in found})
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Bench"] + [f"     - {corner}" for corner in corners]
    for bench in benches:
        lines.append(f"   * - {bench}")
        for corner in corners:
            if (bench, corner) not in found:
                lines.append("     -")
                continue
            wall, cpu = found[(bench, corner)]
            lines.append(f"     - {wall:.0f}" + (f" ({cpu:.0f} CPU)" if cpu is not None else ""))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="*", default=sorted(str(path) for path in (ROOT / "build" / "signoff").glob("*")
                                                             if (path / "spec").is_dir()))
    args = parser.parse_args(argv)
    if not args.folders:
        raise SystemExit("run_times.py: no sign-off folder with runs under build/signoff")
    for folder in args.folders:
        found = runs(folder)
        wall = sum(value[0] for value in found.values())
        print(f"{Path(folder).name}: {len(found)} runs, {wall / 60:.1f} min of run time in all\n")
        print(table(found))


if __name__ == "__main__":
    sys.exit(main())
