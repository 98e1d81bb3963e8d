"""Tests of the run-time table read from sign-off run folders."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import run_times
from run_times import RunTimeError


def make_run(folder, start, end, log="run.log", text="gain = 1\n"):
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("cd here && ngspice -b run.sp\n")
    (folder / "run.sp").write_text("deck\n")
    (folder / log).write_text(text)
    for name, stamp in ((f"{log}.cmd", start), ("run.sp", start + 1), (log, end)):
        os.utime(folder / name, (stamp, stamp))


def test_wall_time_runs_from_the_command_to_the_last_write(tmp_path):
    make_run(tmp_path / "a", 1000.0, 1090.0)
    assert run_times.run_time(tmp_path / "a") == (pytest.approx(90.0), None)


def test_command_bench_gives_its_printed_cpu(tmp_path):
    make_run(tmp_path / "b", 1000.0, 1600.0, log="command.log",
             text="modulator_cpu_s = 400.0\nmodulator_bench_cpu_s = 1250.5\n")
    wall, cpu = run_times.run_time(tmp_path / "b")
    assert wall == pytest.approx(600.0)
    assert cpu == pytest.approx(1250.5)


def test_runs_and_table_by_bench_and_corner(tmp_path):
    make_run(tmp_path / "spec" / "wake" / "tt", 0.0, 100.0)
    make_run(tmp_path / "spec" / "wake" / "ss_cold", 0.0, 300.0)
    make_run(tmp_path / "spec" / "settle" / "tt", 0.0, 20.0)
    found = run_times.runs(tmp_path)
    assert found[("wake", "ss_cold")][0] == pytest.approx(300.0)
    assert found[("wake", "tt")][0] == pytest.approx(100.0)
    text = run_times.table(found)
    assert "   * - settle\n     - \n" not in text
    assert "   * - settle\n     -\n     - 20\n" in text
    assert "   * - wake\n     - 300\n     - 100\n" in text


def test_missing_log_or_folder_fails(tmp_path):
    with pytest.raises(RunTimeError):
        run_times.runs(tmp_path)
    (tmp_path / "spec" / "wake" / "tt").mkdir(parents=True)
    with pytest.raises(RunTimeError):
        run_times.runs(tmp_path)


def test_samples_sum_into_one_column_and_corners_stay_apart():
    found = {("offset", "tt_sample_1"): (10.0, None), ("offset", "tt_sample_2"): (30.0, None),
             ("offset", "tt"): (5.0, None), ("sine", "ss_cold"): (100.0, 80.0)}
    merged = run_times.merge_samples(found)
    assert merged[("offset", "tt samples")] == (40.0, None)
    assert merged[("offset", "tt")] == (5.0, None)
    assert merged[("sine", "ss_cold")] == (100.0, 80.0)
