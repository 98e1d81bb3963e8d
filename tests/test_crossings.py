"""Tests of the crossings script's reading of signoff's output."""

import sys
import tomllib
from pathlib import Path

sys.path[:0] = [str(Path(__file__).parents[1] / "tools")]

import crossings

STABILITY = """\
stability ff_hot_rchigh: ota1_hold_pm_deg=80.14, ota1_transfer_pm_deg=85.55, ota2_hold_pm_deg=80.31, ota1_pm_deg=80.14, ota2_pm_deg=80.31
row ota1_pm, met on the schematic: 80.14 deg (at least 60) at ff_hot_rchigh
row ota2_pm, met on the schematic: 80.31 deg (at least 60) at ff_hot_rchigh
Not a sign-off. Schematic of sdm_bias, sdm_integ2, sdm_summer, sdm_integ1; runs in build/crossings/runs/stability.ff_hot_rchigh/spec
"""

DECISION_MISSED = """\
decision ss_cold_rclow: decision_rise_ns=1.0878, decision_fall_ns=0.7141, decision_ns=1.0878
row comparator_decision, missed on the schematic: 1.0878 ns (at most 0.5) at ss_cold_rclow
Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, sdm_comparator; runs in build/crossings/runs/decision.ss_cold_rclow/spec
"""

DECISION_ERROR = """\
decision ss_cold_rclow: ngspice: bogus: no such command available in ngspice; see run.log
row comparator_decision, not measured: 1 of 1 runs gave no value: at ss_cold_rclow, ngspice: bogus: no such command available in ngspice; see run.log
Not a sign-off. Schematic of sky130_fd_sc_hd__inv_1, sdm_comparator; runs in build/crossings/runs/decision.ss_cold_rclow/spec
"""

PHASES = """\
phases ss_cold_rclow: tp1fall=1.1017e-06..3.5017e-06, ovmax=0, isupply=-7.8025e-05, gap_min_ns=2.088, overlap_count=0 and 8 more
row phase_gap_min, met on the schematic: 2.088 ns (at least 1) at ss_cold_rclow
"""

SINE = """\
sine ff_cold_rchigh: osr32_a1=0.50023, track_error_pct=0.05375
row sine_track, met on the schematic: 0.05375 % FS (at most 0.1) at ff_cold_rchigh
row sine_track_tt, missed on the schematic: 0.05375 % FS (at most 0.05) at ff_cold_rchigh
"""

SETTLE = "settle ss_cold_rclow: settle_step_mv=199.36, settle_ns=27.848\n"


def test_known_output_gives_its_figures_and_rows():
    run = crossings.parse("stability", "ff_hot_rchigh", STABILITY, 0, ["ota1_pm", "ota2_pm"])
    assert run.passed
    assert run.figures[0] == ("ota1_hold_pm_deg", "80.14")
    assert run.figures[-1] == ("ota2_pm_deg", "80.31")
    assert len(run.figures) == 5
    assert run.rows == STABILITY.splitlines()[1:3]

    text = crossings.table([run])
    line = next(line for line in text.splitlines() if line.startswith("| stability"))
    assert "| ff_hot_rchigh | 0 s | pass |" in line
    assert "ota1_transfer_pm_deg = 85.55<br>ota2_hold_pm_deg = 80.31" in line
    assert "row ota2_pm, met on the schematic: 80.31 deg (at least 60) at ff_hot_rchigh |" in line
    assert text.endswith("1 runs, 0 failed.\n")


def test_ranges_and_unlisted_figures_are_kept():
    run = crossings.parse("phases", "ss_cold_rclow", PHASES, 0, ["phase_gap_min"])
    assert run.passed
    assert run.figures == [("tp1fall", "1.1017e-06..3.5017e-06"), ("ovmax", "0"),
                           ("isupply", "-7.8025e-05"), ("gap_min_ns", "2.088"), ("overlap_count", "0")]
    assert run.unlisted == 8
    assert "overlap_count = 0<br>8 more, not listed by signoff sim |" in crossings.table([run])


def test_row_held_at_other_corners_may_miss():
    rows = [{"name": "sine_track", "figure": "sine.track_error_pct"},
            {"name": "sine_track_tt", "figure": "sine.track_error_pct", "corners": ["tt"]}]
    assert crossings.limited_rows(rows, "ff_cold_rchigh") == ["sine_track_tt"]
    assert crossings.limited_rows(rows, "tt") == []
    expected = crossings.expected_rows(rows, "sine")
    run = crossings.parse("sine", "ff_cold_rchigh", SINE, 1, expected, ["sine_track_tt"])
    assert run.passed
    assert run.rows[1].endswith("(row not held at this corner, not counted)")
    run = crossings.parse("sine", "ff_cold_rchigh", SINE, 1, expected)
    assert "sine_track_tt missed" in run.problems


def test_missed_row_fails():
    run = crossings.parse("decision", "ss_cold_rclow", DECISION_MISSED, 1, ["comparator_decision"])
    assert not run.passed
    assert "comparator_decision missed" in run.problems
    assert ("decision_ns", "1.0878") in run.figures


def test_missed_row_fails_even_with_status_zero():
    run = crossings.parse("decision", "ss_cold_rclow", DECISION_MISSED, 0)
    assert run.problems == ["comparator_decision missed"]


def test_failed_run_fails():
    run = crossings.parse("decision", "ss_cold_rclow", DECISION_ERROR, 1, ["comparator_decision"])
    assert not run.passed
    assert run.figures == []
    assert run.problems[0].startswith("ngspice: bogus")
    assert "comparator_decision not measured" in run.problems


def test_status_alone_fails():
    assert not crossings.parse("settle", "ss_cold_rclow", SETTLE, 2).passed
    assert not crossings.parse("stability", "ff_hot_rchigh", STABILITY, 1).passed
    assert not crossings.parse("sine", "ff_cold_rchigh", SINE, 2, [], ["sine_track_tt"]).passed


def test_empty_output_fails():
    run = crossings.parse("settle", "ss_cold_rclow", "", 0)
    assert run.problems == ["no figures printed"]


def test_signoff_error_fails():
    text = "SIGNOFF ERROR: there is no corner ss_cold_rclow; there are tt, ss_cold\n"
    run = crossings.parse("settle", "ss_cold_rclow", text, 2)
    assert text.strip() in run.problems
    assert "no figures printed" in run.problems


def test_garbled_figures_fail():
    for text in ["settle ss_cold_rclow: settle_step_mv=199.36, settle_ns=27.8.4\n",
                 "settle ss_cold_rclow: settle_step_mv=199.36, settle_ns=\n",
                 "settle ss_cold_rclow: settle_step_mv=199.36, settle_ns=nan\n",
                 "settle ss_cold_rclow: settle_step_mv=199.36, settle_ns=27..28..29\n",
                 "settle ss_cold_rclow: settle_step_mv=199.36, settle_ns=27..\n",
                 "settle ss_cold_rclow: and 8 more\n",
                 "settle ss_cold_rclow: settle_step_mv=199.36 settle_ns 27.848\n",
                 "settle ss_cold_rclow:\n",
                 "settle ss_cold_rclow settle_ns=27.848\n"]:
        assert not crossings.parse("settle", "ss_cold_rclow", text, 0).passed, text


def test_figures_of_another_bench_or_crossing_fail():
    assert crossings.parse("settle", "ss_cold_rclow", SETTLE, 0).passed
    assert not crossings.parse("settle", "ss_hot_rclow", SETTLE, 0).passed
    assert not crossings.parse("noise", "ss_cold_rclow", SETTLE, 0).passed


def test_row_left_out_fails():
    run = crossings.parse("settle", "ss_cold_rclow", SETTLE, 0, ["ota1_settle"])
    assert run.problems == ["ota1_settle not printed"]


def test_unreadable_row_line_fails():
    text = SETTLE + "row ota1_settle met 27.848 ns\n"
    assert not crossings.parse("settle", "ss_cold_rclow", text, 0).passed


def test_table_marks_failures_and_escapes_bars():
    good = crossings.parse("settle", "ss_cold_rclow", SETTLE, 0)
    bad = crossings.parse("decision", "ss_cold_rclow", "decision ss_cold_rclow: a|b\n", 1)
    text = crossings.table([good, bad])
    assert "| FAIL: a\\|b<br>signoff exited with status 1 |" in text
    assert text.endswith("2 runs, 1 failed.\n")


def test_configuration_holds_the_four_crossings():
    corners = tomllib.loads(crossings.config_text())["corner"]
    assert [(c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) for c in corners] == [
        ("ss", 1.62, 0, "low", "low"),
        ("ss", 1.62, 85, "low", "low"),
        ("ff", 1.62, 85, "high", "high"),
        ("ff", 1.98, 0, "high", "high"),
    ]
    assert len({c["name"] for c in corners}) == 4


def test_rows_follow_included_files(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "a.limits.toml").write_text(
        '[[spec]]\nname = "ota1_settle"\nfigure = "settle.settle_ns"\n')
    (tmp_path / "signoff" / "a.toml").write_text(
        'include = "signoff/a.limits.toml"\n[[spec]]\nname = "comparator_decision"\n'
        'figure = "decision.decision_ns"\n')
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    rows = crossings.spec_rows("signoff/a.toml")
    assert crossings.expected_rows(rows, "settle") == ["ota1_settle"]
    assert crossings.expected_rows(rows, "decision") == ["comparator_decision"]
    assert crossings.expected_rows(rows, "bias") == []


def test_every_run_goes_before_a_failing_exit(tmp_path, monkeypatch, capsys):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sdm.toml").write_text(
        '[[spec]]\nname = "comparator_decision"\nfigure = "decision.decision_ns"\n')
    outputs = {"settle": (SETTLE, 0), "decision": (DECISION_MISSED, 1)}
    started = []

    def fake(bench, crossing, expected, limited):
        started.append((bench, crossing))
        text, status = outputs[bench]
        return crossings.parse(bench, crossing, text, status, expected)

    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "simulate", fake)
    monkeypatch.setattr(crossings, "commit_name", lambda: "0000000")
    status = crossings.main(["-j", "2", "--bench", "decision,settle", "--crossing", "ss_cold_rclow"])
    assert status == 1
    assert sorted(started) == [("decision", "ss_cold_rclow"), ("settle", "ss_cold_rclow")]
    table = (tmp_path / "build" / "crossings" / "table.md").read_text()
    assert "| settle | ss_cold_rclow | 0 s | pass |" in table
    assert "| decision | ss_cold_rclow | 0 s | FAIL: comparator_decision missed" in table
    assert table in capsys.readouterr().out


def test_all_passing_runs_exit_zero(tmp_path, monkeypatch):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "sdm.toml").write_text("")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "simulate",
                        lambda bench, crossing, expected, limited: crossings.parse(bench, crossing, SETTLE, 0))
    monkeypatch.setattr(crossings, "commit_name", lambda: "0000000")
    assert crossings.main(["--bench", "settle", "--crossing", "ss_cold_rclow"]) == 0


def test_missing_signoff_fails(tmp_path, monkeypatch):
    def absent(*args, **kwargs):
        raise FileNotFoundError("signoff")

    (tmp_path / "build" / "crossings" / "runs").mkdir(parents=True)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings.subprocess, "run", absent)
    run = crossings.simulate("settle", "ss_cold_rclow", ["ota1_settle"])
    assert run.problems == ["cannot run signoff: signoff"]


def test_crash_of_one_run_fails_that_run(monkeypatch):
    def crash(bench, crossing, expected, limited):
        raise ValueError("broken")

    monkeypatch.setattr(crossings, "simulate", crash)
    run = crossings.guarded("settle", "ss_cold_rclow", [])
    assert not run.passed
    assert "broken" in run.problems[0]
