#!/usr/bin/env python3
"""Long and settle benches of two commits side by side at one corner, with each figure's move against its margin."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("modulator", "sine", "wake", "model", "settle")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SHARE = 0.1


class CompareError(RuntimeError):
    """Raised when a run fails or leaves a log that cannot be read."""


def figures(text):
    """Figures printed as 'name = number'; a line of that shape without a number raises."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise CompareError(f"figure {name} has no number: {line.strip()}")
        found[name] = float(value)
    return found


def bench_figures(folder, bench, corner):
    """Figures of one bench run in a signoff sim output folder."""
    run = Path(folder) / "spec" / bench / corner
    logs = [run / name for name in ("command.log", "run.log", "post.log") if (run / name).is_file()]
    if not logs:
        raise CompareError(f"no log of {bench} at {corner} in {run}")
    # a deck bench with a post script prints its figures in the post's log
    found = {}
    for log in logs:
        found.update(figures(log.read_text(errors="replace")))
    if not found:
        raise CompareError(f"the {bench} run at {corner} printed no figure")
    return found


def limits(config):
    """{bench.figure: (min, max)} of every row of a configuration and the files it includes."""
    found = {}
    data = tomllib.loads(Path(config).read_text())
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found.update(limits(ROOT / included))
    for row in data.get("spec", []):
        if "samples" in row or row.get("stretch"):
            continue
        found[row["figure"]] = (row.get("min"), row.get("max"))
    return found


def margin(value, low, high):
    """Distance from value to the nearer limit (negative outside), or None without a limit."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    return min(distances) if distances else None


def compare(old, new, bounds):
    """Rows of (figure, old, new, move, margin, share) for the figures of both runs."""
    rows = []
    for name in sorted(set(old) | set(new)):
        before, after = old.get(name), new.get(name)
        move = after - before if before is not None and after is not None else None
        room = None
        if name in bounds and before is not None:
            room = margin(before, *bounds[name])
        share = abs(move) / room if move is not None and room and room > 0 else None
        rows.append((name, before, after, move, room, share))
    return rows


def missed_only(text):
    """True when a signoff sim log ends in its summary after missing a row, so the run itself finished
    and its figures stand; an error, a crash or a time-out gives no such line."""
    return bool(re.search(r"(?m)^row \S+, missed\b", text)) and bool(re.search(r"(?m)^Not a sign-off\.", text)) \
        and not re.search(r"(?mi)^(error|traceback)\b", text)


def run(tree, bench, corner, out, reuse=False):
    """One signoff sim of one bench in a source tree; returns its CPU seconds, children included.

    With reuse, a finished run of an earlier call (its figures and its CPU seconds on file) is
    taken as it is."""
    log = Path(out).with_suffix(".log")
    cpu_file = Path(out).with_suffix(".cpu")
    if reuse and cpu_file.is_file():
        bench_figures(out, bench, corner)
        print(f"taking {bench} at {corner} from {out}", flush=True)
        return float(cpu_file.read_text())
    print(f"running {bench} at {corner} in {tree}", flush=True)
    with open(log, "w") as output:
        process = subprocess.Popen(["signoff", "sim", "signoff/sdm.toml", bench, "--corner", corner, "--out", str(out)],
                                   cwd=tree, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0 and not missed_only(log.read_text(errors="replace")):
        raise CompareError(f"{bench} failed in {tree}, see {log}")
    bench_figures(out, bench, corner)
    cpu = usage.ru_utime + usage.ru_stime
    cpu_file.write_text(f"{cpu:.1f}\n")
    return cpu


def prepare(base, folder):
    """A worktree of the base commit with its layouts drawn."""
    tree = folder / "base"
    if tree.exists():
        subprocess.run(["git", "worktree", "remove", "--force", str(tree)], cwd=ROOT, check=True)
    subprocess.run(["git", "worktree", "add", "--detach", str(tree), base], cwd=ROOT, check=True)
    subprocess.run(["make", "layout"], cwd=tree, check=True)
    return tree


def cell(value, digits=5):
    if value is None:
        return ""
    return "0" if value == 0 else f"{value:.{digits}g}"


def table(bench, rows, cpu):
    """An RST table of one bench, its CPU seconds in the heading."""
    lines = [f"{bench} (CPU {cpu[0]:.0f} s before, {cpu[1]:.0f} s after)", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Figure", "     - Before", "     - After", "     - Move", "     - Margin", "     - Move / margin"]
    for name, before, after, move, room, share in rows:
        lines += [f"   * - {name}", f"     - {cell(before)}", f"     - {cell(after)}", f"     - {cell(move, 3)}",
                  f"     - {cell(room, 3)}", f"     - {'' if share is None else f'{share:.3f}'}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("base", help="commit of the old settings")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--jobs", type=int, default=4, help="benches run at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "compare"))
    parser.add_argument("--reuse-before", action="store_true",
                        help="take the base commit's finished runs from an earlier call")
    args = parser.parse_args(argv)
    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    base = folder / "base" if args.reuse_before and (folder / "base").is_dir() else prepare(args.base, folder)
    subprocess.run(["make", "layout"], cwd=ROOT, check=True)

    # run both sides, every bench in its own folder
    sides = {"before": base, "after": ROOT}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {(side, bench): pool.submit(run, tree, bench, args.corner, folder / f"{side}_{bench}",
                                           args.reuse_before and side == "before")
                for side, tree in sides.items() for bench in BENCHES}
        cpu = {key: job.result() for key, job in jobs.items()}

    # compare every printed figure against the new limits
    bounds = limits(ROOT / "signoff" / "sdm.toml")
    text, moved = [], []
    for bench in BENCHES:
        old = bench_figures(folder / f"before_{bench}", bench, args.corner)
        new = bench_figures(folder / f"after_{bench}", bench, args.corner)
        own = {name.split(".", 1)[1]: bound for name, bound in bounds.items() if name.startswith(bench + ".")}
        rows = compare(old, new, own)
        text.append(table(bench, rows, (cpu[("before", bench)], cpu[("after", bench)])))
        moved += [f"{bench}.{name}" for name, *_, share in rows if share is not None and share >= SHARE]
    result = folder / "table.rst"
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    after = f"the work tree at {head}" + (" with uncommitted changes" if dirty else "")
    result.write_text(f"Generated by tools/compare_runs.py (make compare). Corner {args.corner}, before {args.base}, "
                      f"after {after}. CPU seconds are each bench's whole signoff sim, children included.\n\n"
                      + "\n".join(text))
    print(result.read_text())
    total = sum(cpu.values())
    print(f"CPU {total / 60:.1f} min in all; {len(moved)} figures moved by a tenth of their margin or more"
          + (": " + ", ".join(moved) if moved else ""))
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
