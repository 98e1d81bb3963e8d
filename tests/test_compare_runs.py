"""Tests of the old-against-new comparison of the long benches."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import compare_runs
from compare_runs import CompareError

CASES = Path(__file__).parent / "cases" / "compare"


def test_figures_read_every_printed_number():
    text = "running ngspice\ngain = 0.5\n  power_mw =  1.25e0 \ncount = 12\nnote: a = b c\n"
    assert compare_runs.figures(text) == {"gain": 0.5, "power_mw": 1.25, "count": 12.0}


def test_garbled_figure_fails():
    for line in ("gain = 0.5.1", "gain = nan", "gain = 1e", "gain = --1"):
        with pytest.raises(CompareError):
            compare_runs.figures(f"power_mw = 1\n{line}\n")


def test_margin_takes_the_nearer_limit_in_both_orders():
    assert compare_runs.margin(0.46, 0.45, 0.55) == pytest.approx(0.01)
    assert compare_runs.margin(0.54, 0.45, 0.55) == pytest.approx(0.01)
    assert compare_runs.margin(0.50, 0.40, 0.55) == pytest.approx(0.05)
    assert compare_runs.margin(0.50, 0.45, 0.70) == pytest.approx(0.05)
    assert compare_runs.margin(3.0, None, 2.8) == pytest.approx(-0.2)
    assert compare_runs.margin(3.0, None, None) is None


def test_compare_gives_the_move_against_the_old_margin():
    rows = compare_runs.compare({"gain": 0.50, "power_mw": 2.0, "only_old": 1.0},
                                {"gain": 0.51, "power_mw": 1.8, "only_new": 2.0},
                                {"gain": (0.45, 0.55), "power_mw": (None, 2.8)})
    found = {row[0]: row for row in rows}
    assert found["gain"][3] == pytest.approx(0.01)
    assert found["gain"][5] == pytest.approx(0.2)
    assert found["power_mw"][3] == pytest.approx(-0.2)
    assert found["power_mw"][5] == pytest.approx(0.25)
    assert found["only_old"][2] is None and found["only_old"][5] is None
    assert found["only_new"][1] is None and found["only_new"][5] is None


def test_limits_follow_the_include_and_skip_mismatch_rows(monkeypatch):
    monkeypatch.setattr(compare_runs, "ROOT", Path(__file__).resolve().parents[1])
    found = compare_runs.limits(CASES / "config.toml")
    assert found == {"modulator.gain": (0.45, 0.55), "modulator.power_mw": (None, 2.8),
                     "sine.track_error_pct": (None, 0.05)}


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(CompareError):
        compare_runs.bench_figures(tmp_path, "wake", "ss_cold")
    run = tmp_path / "spec" / "wake" / "ss_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text("transient ended early\n")
    with pytest.raises(CompareError):
        compare_runs.bench_figures(tmp_path, "wake", "ss_cold")
    (run / "run.log").write_text("cm1_error_mv = 3.5\n")
    assert compare_runs.bench_figures(tmp_path, "wake", "ss_cold") == {"cm1_error_mv": 3.5}


def test_reused_run_takes_its_cpu_file_and_fails_without_figures(tmp_path):
    out = tmp_path / "before_wake"
    run = out / "spec" / "wake" / "ss_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text("cm1_error_mv = 3.5\n")
    (tmp_path / "before_wake.cpu").write_text("120.5\n")
    # the tree does not exist, so a fresh run could not start: only the files on record are read
    assert compare_runs.run(tmp_path / "no_tree", "wake", "ss_cold", out, reuse=True) == 120.5
    (run / "run.log").write_text("transient ended early\n")
    with pytest.raises(CompareError):
        compare_runs.run(tmp_path / "no_tree", "wake", "ss_cold", out, reuse=True)


def test_a_missed_row_keeps_the_run_and_an_error_does_not():
    missed = "row power, met: 1.9 mW (at most 2.8) at ss_cold\nrow resonator_osr128, missed: -7e-05\nNot a sign-off. Runs in x\n"
    assert compare_runs.missed_only(missed)
    assert not compare_runs.missed_only("row power, met: 1.9 mW\nNot a sign-off. Runs in x\n")
    assert not compare_runs.missed_only("Traceback (most recent call last):\nrow a, missed: 1\nNot a sign-off.\n")
    assert not compare_runs.missed_only("row a, missed: 1\n")


def test_figures_of_a_post_script_count(tmp_path):
    print("a deck bench whose figures come from its post script")
    run = tmp_path / "spec" / "settle" / "ss_cold"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Circuit: settle\nNo. of Data Rows : 2901\n")
    with pytest.raises(compare_runs.CompareError):
        compare_runs.bench_figures(tmp_path, "settle", "ss_cold")
    (run / "post.log").write_text("settle ss_cold: settle_step_mv=198.65\nsettle_ns = 27.534\nsettle_overshoot_pct = 0\n")
    assert compare_runs.bench_figures(tmp_path, "settle", "ss_cold") == {"settle_ns": 27.534, "settle_overshoot_pct": 0.0}
