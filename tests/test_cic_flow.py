"""The decimator flow bench's reading of its reports."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import cic_flow

# Slack reports of the slow and fast corners and a detailed-route report with two violations
SLOW = CASES / "cic_slack_slow.rpt"
FAST = CASES / "cic_slack_fast.rpt"
ROUTE_DRC = CASES / "cic_route_drc.rpt"


def finished_run(folder, slow=None, fast=None, route=""):
    """A run folder holding the two corner reports, each with some figures replaced, and a route report."""
    for corner, case, changes in [("slow", SLOW, slow), ("fast", FAST, fast)]:
        text = case.read_text()
        for old, new in (changes or {}).items():
            assert old in text
            text = text.replace(old, new)
        (folder / f"slack_{corner}.rpt").write_text(text)
    reports = folder / "reports" / cic_flow.DESIGN
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(route)
    return folder


def printed(capsys):
    """Figures that the bench printed, by name."""
    lines = capsys.readouterr().out.splitlines()
    return dict(line.split(" = ") for line in lines if cic_flow.FIGURE.match(line))


def test_case_reports(tmp_path, capsys):
    print("bench on the reports of a finished run")
    cic_flow.summarize(finished_run(tmp_path))
    figures = printed(capsys)
    assert figures["setup_slack_ns"] == "20.5042"
    assert figures["hold_slack_ns"] == "0.1471"
    assert figures["route_violations"] == "0"
    assert figures["cell_count"] == "1343"


def test_negative_slack_keeps_its_sign(tmp_path, capsys):
    print("fast hold slack of -0.12 ns")
    run = finished_run(tmp_path, fast={"hold_slack_ns = 0.1471": "hold_slack_ns = -0.12"})
    cic_flow.summarize(run)
    figures = printed(capsys)
    assert figures["hold_slack_fast_ns"] == "-0.12"
    assert figures["hold_slack_ns"] == "-0.12"


@pytest.mark.parametrize("slow_setup, fast_setup, slow_hold, fast_hold", [
    ("12.5", "30.25", "0.75", "0.2"),
    ("30.25", "12.5", "0.2", "0.75"),
])
def test_worse_corner_wins(tmp_path, capsys, slow_setup, fast_setup, slow_hold, fast_hold):
    print(f"setup {slow_setup} and {fast_setup} ns, hold {slow_hold} and {fast_hold} ns")
    run = finished_run(
        tmp_path,
        slow={"setup_slack_ns = 20.5042": f"setup_slack_ns = {slow_setup}",
              "hold_slack_ns = 0.7724": f"hold_slack_ns = {slow_hold}"},
        fast={"setup_slack_ns = 38.0620": f"setup_slack_ns = {fast_setup}",
              "hold_slack_ns = 0.1471": f"hold_slack_ns = {fast_hold}"})
    cic_flow.summarize(run)
    figures = printed(capsys)
    assert figures["setup_slack_ns"] == "12.5"
    assert figures["hold_slack_ns"] == "0.2"


def test_route_violations_counted(tmp_path, capsys):
    print("route report with two violations")
    cic_flow.summarize(finished_run(tmp_path, route=ROUTE_DRC.read_text()))
    assert printed(capsys)["route_violations"] == "2"


@pytest.mark.parametrize("slow, fast", [
    ({"hold_slack_ns = 0.7724": "hold_slack_ns = 0.7724 ns"}, None),
    (None, {"setup_slack_ns = 38.0620": "setup_slack_ns = abc"}),
    (None, {"setup_slack_ns = 38.0620": "setup_slack_ns = nan"}),
    ({"hold_slack_ns = 0.7724\n": ""}, None),
    (None, {"setup_slack_ns = 38.0620": "setup_slack_ns = 1e+30"}),
    ({"check_setup_lines = 0": "check_setup_lines = 3"}, None),
    (None, {"corner = fast": "corner = slow"}),
    (None, {"cell_count = 1343": "cell_count = 1344"}),
    ({"corner = slow\n": "Error: slack.tcl, 8 cannot read file\ncorner = slow\n"}, None),
], ids=["unit", "word", "nan", "no_hold", "unconstrained", "check_setup", "wrong_corner", "two_netlists",
        "error_line"])
def test_garbled_report_fails(tmp_path, capsys, slow, fast):
    print(f"garbled corner report: {slow or fast}")
    with pytest.raises(cic_flow.FlowError):
        cic_flow.summarize(finished_run(tmp_path, slow=slow, fast=fast))
    assert not printed(capsys)


@pytest.mark.parametrize("missing", ["slack_slow.rpt", "slack_fast.rpt", "reports"])
def test_missing_report_fails(tmp_path, missing):
    print(f"run without {missing}")
    run = finished_run(tmp_path)
    shutil.rmtree(run / missing) if missing == "reports" else (run / missing).unlink()
    with pytest.raises(cic_flow.FlowError):
        cic_flow.summarize(run)


def test_garbled_route_report_fails(tmp_path):
    print("route report with an unknown line")
    run = finished_run(tmp_path, route=ROUTE_DRC.read_text() + "total violations: 2\n")
    with pytest.raises(cic_flow.FlowError):
        cic_flow.summarize(run)


def test_failed_flow_exits_nonzero(tmp_path):
    print("bench with the flow's home folder missing")
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "missing"))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "cic_flow.py"), str(tmp_path / "run")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert not any(cic_flow.FIGURE.match(line) for line in done.stdout.splitlines())


def test_folder_required(tmp_path):
    print("bench without a folder or SIGNOFF_DIR")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "cic_flow.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0


def test_liberty_corners_exist():
    print("slow and fast Liberty of the flow configuration")
    for corner in cic_flow.CORNERS:
        liberty = Path(cic_flow.flow_variable(f"{corner.upper()}_LIB_FILES"))
        assert liberty.is_file(), liberty
    assert "ss_" in cic_flow.flow_variable("SLOW_LIB_FILES")
    assert "ff_" in cic_flow.flow_variable("FAST_LIB_FILES")
