#!/usr/bin/env python3
"""Phase margins of the stability bench, from its double-injection runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

import sdm_measure as measure


def margins(folder):
    """Phase margins of each OTA, loop and phase network, keyed as ota1_hold_pm_deg and so on."""
    found = {}
    for loop, prefix, cut in (("", "d", "d"), ("cm_", "c", "c")):
        _, currents = measure.read_columns(folder / f"{cut}i.txt", 4, True)
        for index, ota in enumerate(("ota1", "ota2")):
            frequencies, voltages = measure.read_columns(folder / f"{prefix}v{index + 1}.txt", 4, True)
            for phase, name in enumerate(("hold", "transfer")):
                forward, returned = voltages[2 * phase], voltages[2 * phase + 1]
                current = currents[2 * index + phase]
                gain = measure.loop_gain(forward, returned, current)
                found[f"{ota}_{loop}{name}_pm_deg"] = measure.phase_margin(frequencies.real, gain)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    found = margins(folder)
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    for ota in ("ota1", "ota2"):
        for loop in ("", "cm_"):
            worse = measure.worse_margin(found[f"{ota}_{loop}hold_pm_deg"], found[f"{ota}_{loop}transfer_pm_deg"])
            print(f"{ota}_{loop}pm_deg = {worse:.2f}")


if __name__ == "__main__":
    main()
