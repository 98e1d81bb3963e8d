"""The decimator reset test's reading of its log, a clean run and a register left out of reset."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import cic_reset
from cic_reset import ResetError

GOOD = (ROOT / "tests" / "cases" / "cic_reset.log").read_text()


def run_tool(folder, rtl):
    """Run tools/cic_reset.py in folder on one decimator source; return exit code and output."""
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "cic_reset.py"), "--rtl", str(rtl)],
                          cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder)})
    return done.returncode, done.stdout + done.stderr


# log reading

def test_good_log_gives_its_count():
    assert cic_reset.parse(GOOD) == 0
    assert cic_reset.parse(GOOD.replace("unknown_outputs = 0", "unknown_outputs = 23")) == 23


def test_log_without_finished_line_fails():
    with pytest.raises(ResetError):
        cic_reset.parse(GOOD.replace("cic reset test finished\n", ""))


@pytest.mark.parametrize("line", ["unknown_outputs = x", "unknown_outputs = 1e3", "unknown_outputs: 0", "unknown_outputs ="])
def test_garbled_count_fails(line):
    with pytest.raises(ResetError):
        cic_reset.parse(GOOD.replace("unknown_outputs = 0", line))


def test_missing_count_fails():
    with pytest.raises(ResetError):
        cic_reset.parse(GOOD.replace("unknown_outputs = 0\n", ""))


def test_missing_strobes_fail():
    with pytest.raises(ResetError):
        cic_reset.parse(GOOD.replace("seen: 5 of 5", "seen: 0 of 5"))
    with pytest.raises(ResetError):
        cic_reset.parse(GOOD.replace("valid strobes seen: 5 of 5\n", ""))


# whole runs

def test_first_cut_has_no_unknown_outputs(tmp_path):
    print("running the reset test on rtl/sdm_cic.sv", flush=True)
    code, output = run_tool(tmp_path, ROOT / "rtl" / "sdm_cic.sv")
    assert code == 0, output[-3000:]
    assert re.findall(r"(?m)^unknown_outputs = (\d+)$", output) == ["0"], output[-3000:]


def test_register_without_reset_is_found(tmp_path):
    print("running the reset test with integ2 left out of reset", flush=True)
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "sdm_cic.sv", copy / "rtl" / "sdm_cic.sv")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "cic_integ2_reset.patch")],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    code, output = run_tool(tmp_path, copy / "rtl" / "sdm_cic.sv")
    assert code == 0, output[-3000:]
    counts = re.findall(r"(?m)^unknown_outputs = (\d+)$", output)
    assert len(counts) == 1 and int(counts[0]) > 0, output[-3000:]
