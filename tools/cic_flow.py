#!/usr/bin/env python3
"""Decimator flow bench"""

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
FLOW_CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
SDC = ROOT / "flow" / "sdm_cic.sdc"
DESIGN = Path("sky130hd") / "sdm_cic" / "base"
CORNERS = ["slow", "fast"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")
DRC_LINE = re.compile(r"^(violation type: .+|\s+srcs: .*|\s+bbox = .+)$")
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def run_flow(folder):
    """Run the flow script into folder, echoing each stage as it starts."""
    log_path = folder / "flow.log"
    print(f"cic_flow: running {FLOW_SCRIPT.relative_to(ROOT)} into {folder}, log in {log_path.name}", flush=True)
    with open(log_path, "w") as log:
        flow = subprocess.Popen([str(FLOW_SCRIPT), str(folder)], cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        for line in flow.stdout:
            log.write(line)
            stage = re.search(r"scripts/flow\.sh (\S+)", line)
            if stage:
                print(f"cic_flow: stage {stage[1]}", flush=True)
        flow.wait()
    if flow.returncode != 0:
        raise FlowError(f"the flow exited with {flow.returncode}, see {log_path}")


def flow_variable(name):
    """Value of one variable of the flow configuration, expanded by make."""
    done = subprocess.run(["make", "--no-print-directory", "-s", "-f", str(FLOW_CONFIG),
                           "--eval", f"print-variable: ; @echo $({name})", "print-variable"],
                          cwd=ROOT, capture_output=True, text=True)
    value = done.stdout.strip()
    if done.returncode != 0 or not value:
        raise FlowError(f"flow/config.mk gives no {name}: {done.stderr.strip()}")
    return value


def time_corner(folder, corner):
    """Run the slack script on the finished design at one Liberty corner."""
    results = folder / "results" / DESIGN
    liberty = flow_variable(f"{corner.upper()}_LIB_FILES")
    inputs = {"SLACK_LIBERTY": Path(liberty), "SLACK_ODB": results / "6_final.odb",
              "SLACK_SPEF": results / "6_final.spef", "SLACK_SDC": SDC}
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    report = folder / f"slack_{corner}.rpt"
    report.unlink(missing_ok=True)
    print(f"cic_flow: timing the {corner} corner with {Path(liberty).name}", flush=True)
    environment = dict(os.environ, SLACK_CORNER=corner, SLACK_REPORT=str(report),
                       **{key: str(path) for key, path in inputs.items()})
    done = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(SLACK_SCRIPT)],
                          cwd=folder, env=environment, capture_output=True, text=True)
    (folder / f"slack_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"the slack script failed at the {corner} corner, see slack_{corner}.log")


def read_figures(path):
    """Figures of a report of 'name = value' lines; any other line fails."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise FlowError(f"{path.name}: unparsed line {line!r}")
        figures[match[1]] = match[2]
    return figures


def number(figures, name, source):
    if name not in figures:
        raise FlowError(f"{source} has no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise FlowError(f"{source}: {name} = {figures[name]} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{source}: {name} = {figures[name]} is not finite")
    return value


def read_corner(folder, corner):
    """Setup and hold slack, setup warnings, cells and area of one corner's report."""
    path = folder / f"slack_{corner}.rpt"
    figures = read_figures(path)
    if figures.get("corner") != corner:
        raise FlowError(f"{path.name} is not of the {corner} corner")
    values = {name: number(figures, name, path.name)
              for name in ["setup_slack_ns", "hold_slack_ns", "check_setup_lines", "cell_count", "cell_area_um2"]}

    # An unconstrained design reports a huge slack, so such a figure is refused.
    for name in ["setup_slack_ns", "hold_slack_ns"]:
        if abs(values[name]) >= LARGEST_SLACK_NS:
            raise FlowError(f"{path.name}: {name} = {values[name]:g} means no constrained path")
    if values["check_setup_lines"] != 0:
        raise FlowError(f"check_setup found unconstrained points at the {corner} corner, see {path.name}.paths")
    return values


def count_violations(folder):
    """Violations in the detailed router's last report, which is empty when the route is clean."""
    path = folder / "reports" / DESIGN / "5_route_drc.rpt"
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    count = 0
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise FlowError(f"{path.name}: unparsed line {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def summarize(folder):
    """Print each corner's figures, then the worst over both corners and the route violations."""
    corners = {corner: read_corner(folder, corner) for corner in CORNERS}
    violations = count_violations(folder)

    # Check that both corners timed the same netlist
    cells = {values["cell_count"] for values in corners.values()}
    if len(cells) != 1:
        raise FlowError(f"the corners report different cell counts: {sorted(cells)}")

    for corner, values in corners.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack_ns']:.6g}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack_ns']:.6g}")
    print(f"cell_count = {cells.pop():.0f}")
    print(f"cell_area_um2 = {corners[CORNERS[0]]['cell_area_um2']:.6g}")
    print(f"setup_slack_ns = {min(values['setup_slack_ns'] for values in corners.values()):.6g}")
    print(f"hold_slack_ns = {min(values['hold_slack_ns'] for values in corners.values()):.6g}")
    print(f"route_violations = {violations}")


def main(arguments):
    if len(arguments) > 1:
        print("usage: tools/cic_flow.py [FOLDER]  (default $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    target = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not target:
        print("cic_flow: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(target).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        # Place and route
        start, before = time.monotonic(), os.times()
        run_flow(folder)

        # Time each corner apart
        for corner in CORNERS:
            time_corner(folder, corner)
        after = os.times()

        # Read and print the figures
        summarize(folder)
    except FlowError as error:
        print(f"cic_flow: failed: {error}", file=sys.stderr)
        return 1
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    print(f"flow_wall_s = {time.monotonic() - start:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
