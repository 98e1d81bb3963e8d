"""The decimator bench's reading of its log, a clean run and a planted strobe-count slip."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cic_bench
from cic_bench import BenchError

GOOD = (ROOT / "tests" / "cases" / "cic_bench.log").read_text()


def run_tool(folder, rtl):
    """Run tools/cic_bench.py in folder on one decimator source; return exit code and output."""
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "cic_bench.py"), "--rtl", str(rtl)],
                          cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    return done.returncode, done.stdout + done.stderr


def planted_copy(folder, patch):
    """Copy rtl/sdm_cic.sv under folder and apply a planted patch to the copy."""
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sdm_cic.sv", folder / "rtl" / "sdm_cic.sv")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "rtl" / "sdm_cic.sv"


# log reading

def test_good_log_gives_its_count():
    assert cic_bench.parse(GOOD) == 0
    assert cic_bench.parse(GOOD.replace("failures = 0", "failures = 57")) == 57


def test_log_without_finished_line_fails():
    log = re.sub(r"(?m)^cic bench finished.*\n", "", GOOD)
    with pytest.raises(BenchError):
        cic_bench.parse(log)


def test_log_stopped_at_the_edge_limit_fails():
    log = GOOD.split("checked:")[0] + "stopped at edge 20001 before the scenarios ended\n"
    with pytest.raises(BenchError):
        cic_bench.parse(log)


@pytest.mark.parametrize("line", ["failures = x", "failures = 2.5", "failures: 3", "failures = ", "failures = -1"])
def test_garbled_failures_line_fails(line):
    with pytest.raises(BenchError):
        cic_bench.parse(GOOD.replace("failures = 0", line))


def test_missing_or_doubled_failures_line_fails():
    with pytest.raises(BenchError):
        cic_bench.parse(GOOD.replace("failures = 0\n", ""))
    with pytest.raises(BenchError):
        cic_bench.parse(GOOD.replace("failures = 0\n", "failures = 0\nfailures = 0\n"))


# whole runs

def test_first_cut_passes(tmp_path):
    print("running the decimator bench on rtl/sdm_cic.sv", flush=True)
    code, output = run_tool(tmp_path, ROOT / "rtl" / "sdm_cic.sv")
    assert code == 0, output[-3000:]
    assert re.findall(r"(?m)^failures = (\d+)$", output) == ["0"], output[-3000:]


def test_strobe_count_slip_fails(tmp_path):
    print("running the decimator bench on the planted strobe-count slip", flush=True)
    rtl = planted_copy(tmp_path / "copy", "cic_strobe_count.patch")
    code, output = run_tool(tmp_path, rtl)
    assert code == 0, output[-3000:]
    counts = re.findall(r"(?m)^failures = (\d+)$", output)
    assert len(counts) == 1 and int(counts[0]) > 0, output[-3000:]

    # The early word must be caught by its window and by the first-strobe count
    assert re.search(r"word value \d+, window [1-9]", output), output[-3000:]
    assert re.search(r"first strobe [1-9]", output), output[-3000:]


def test_broken_source_fails(tmp_path):
    print("running the decimator bench on a source that does not compile", flush=True)
    broken = tmp_path / "sdm_cic.sv"
    broken.write_text((ROOT / "rtl" / "sdm_cic.sv").read_text().replace("endmodule", ""))
    code, output = run_tool(tmp_path, broken)
    assert code != 0
    assert not re.search(r"(?m)^failures = ", output)
