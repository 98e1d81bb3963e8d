"""The offset bench reads a planted input offset back with its sign."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run_planted(folder, planted_mv):
    """Run benches/offset.sp at tt with a source that adds planted_mv of offset at the comparator."""
    body = (ROOT / "benches" / "offset.sp").read_text().split("\n", 1)[1]
    # A source of -planted in the positive input makes the comparator need planted more.
    body = body.replace("xdut inp inn lat", "vplanted inpc inp dc {-planted}\nxdut inpc inn lat", 1)
    deck = "\n".join([
        "Offset bench with a planted offset",
        f".lib {PDK}/libs.tech/combined/sky130.lib.spice tt",
        ".param vdd=1.8",
        f".param planted={planted_mv * 1e-3}",
        ".temp 27",
        f".include {ROOT}/cells/sdm_comparator.spice",
        f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        body,
    ])
    (folder / "planted.sp").write_text(deck)
    (folder / ".spiceinit").write_text(INIT)
    done = subprocess.run(["ngspice", "-b", "planted.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    found = re.findall(r"(?m)^offset_mv = (\S+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout[-2000:] + done.stderr[-2000:]
    return float(found[-1])


@pytest.mark.parametrize("planted", [5.0, -5.0])
def test_planted_offset_reads_back_signed(tmp_path, planted):
    print(f"running the offset bench with {planted:+.0f} mV planted", flush=True)
    assert run_planted(tmp_path, planted) == pytest.approx(planted, abs=0.5)
