#!/usr/bin/env python3
"""Count the MOS devices of each block, kit standard cells expanded from the kit's netlists."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BLOCKS = ["sdm_integ1", "sdm_integ2", "sdm_summer", "sdm_comparator", "sdm_bias", "sdm_phases"]
USES = {"sdm_comparator": 2}


def subcircuits(text):
    """{name: [instance lines]} of every .subckt in a netlist."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text):
        body = re.sub(r"\s\$\s[^\n]*", "", match.group(2))
        body = re.sub(r"\n\+", " ", body)
        found[match.group(1).lower()] = [line.split() for line in body.split("\n") if line[:1].lower() == "x"]
    return found


def count(name, library, memo):
    if name in memo:
        return memo[name]
    total = 0
    for words in library[name]:
        words = [word for word in words if "=" not in word]
        model = words[-1].lower()
        if re.match(r"sky130_fd_pr__[np]fet", model):
            total += 1
        elif model in library:
            total += count(model, library, memo)
        elif not model.startswith("sky130_fd_pr__"):
            raise SystemExit(f"{name} uses {model}, which no netlist defines")
    memo[name] = total
    return total


def main():
    library = subcircuits(KIT_CELLS.read_text())
    for block in BLOCKS:
        library.update(subcircuits((ROOT / "cells" / f"{block}.spice").read_text()))
    memo, grand = {}, 0
    print("| Block | Instances | MOS devices |")
    print("|---|---|---|")
    for block in BLOCKS:
        devices = count(block, library, memo)
        uses = USES.get(block, 1)
        grand += devices * uses
        print(f"| {block} | {uses} | {devices * uses} |")
    print(f"| total | | {grand} |")


if __name__ == "__main__":
    sys.exit(main())
