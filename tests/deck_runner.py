"""Run a modulator bench deck around a stand-in subcircuit."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def run_deck(folder, bench, modulator, stop, planned_stop):
    """Run benches/BENCH.sp with the stand-in and a stop time; return the exit code and the printed figures."""
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    deck = deck.replace(".include cells/sdm_modulator.spice", ".param vdd=1.8\n" + modulator, 1)
    deck = deck.replace(f".tran 0.5n {planned_stop}", f".tran 0.5n {stop}", 1)
    (folder / f"{bench}.sp").write_text(deck)
    (folder / ".spiceinit").write_text(INIT)
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout[-2000:] + done.stderr[-2000:]
