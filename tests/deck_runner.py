"""Run a modulator bench deck around a stand-in subcircuit."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run_deck(folder, bench, modulator, stop, planned_stop, edits=()):
    """Run benches/BENCH.sp with the stand-in, a stop time and (old, new) line edits; return the exit code
    and the printed figures."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in edits:
        assert old in deck, old
        deck = deck.replace(old, new, 1)
    deck = deck.replace(".include cells/sdm_modulator.spice", ".param vdd=1.8\n" + modulator, 1)
    deck = deck.replace(f".tran 0.5n {planned_stop}", f".tran 0.5n {stop}", 1)
    (folder / f"{bench}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(INIT)
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout[-2000:] + done.stderr[-2000:]


def stand_in(up, dn, common1, common2, x2_name="x2p"):
    """A modulator of source outputs: up and dn as given, each OTA 0.2 V apart around vcm plus the
    PWL text that common1 or common2 gives for an offset of +0.1 or -0.1 V; a resistor stands for the
    bias diode on ibias."""
    return "\n".join([
        ".subckt sdm_modulator inp inn vrefp vrefn vcm ibias clk pd osr32 up dn vdd vss",
        "rib ibias vss 60k",
        f"vup up vss {up}",
        f"vdn dn vss {dn}",
        f"vx1p x1p vcm {common1(0.1)}",
        f"vx1n x1n vcm {common1(-0.1)}",
        f"vx2p {x2_name} vcm {common2(0.1)}",
        f"vx2n x2n vcm {common2(-0.1)}",
        ".ends sdm_modulator",
    ])
