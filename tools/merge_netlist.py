#!/usr/bin/env python3
"""Merged netlist of a drawn block."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from junction_sums import MOS, NetlistError, junction_sums, parse


def schematic_ports(path, cell):
    """Port order of CELL's subcircuit in the schematic."""
    try:
        text = re.sub(r"\n\+", " ", open(path).read())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text)
    if not match:
        raise NetlistError(f"{path} does not define {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def finger_key(model, nets, values):
    return (model, round(values["w"], 6), round(values["l"], 6), nets[1], nets[3], frozenset((nets[0], nets[2])))


def spread_junctions(fingers, merged):
    """Give each merged MOS the mean junction of the fingers that it stands for. Magic keeps the first
    finger's ad, as, pd and ps, so a row whose end fingers own a whole diffusion would lose area."""
    groups = defaultdict(list)
    for _, model, nets, values in fingers:
        if MOS.match(model):
            groups[finger_key(model, nets, values)].append((nets, values))
    counts = defaultdict(float)
    for _, model, nets, values in merged:
        if MOS.match(model):
            counts[finger_key(model, nets, values)] += values.get("m", 1.0)

    result = []
    for name, model, nets, values in merged:
        if MOS.match(model):
            key = finger_key(model, nets, values)
            if len(groups[key]) != counts[key]:
                raise NetlistError(f"{name} stands for {counts[key]:g} fingers, the extraction has {len(groups[key])}")
            share = defaultdict(lambda: [0.0, 0.0])
            for finger_nets, finger in groups[key]:
                share[finger_nets[0]][0] += finger["ad"]
                share[finger_nets[0]][1] += finger["pd"]
                share[finger_nets[2]][0] += finger["as"]
                share[finger_nets[2]][1] += finger["ps"]
            sides = 2 if nets[0] == nets[2] else 1
            drain = [value / counts[key] / sides for value in share[nets[0]]]
            source = [value / counts[key] / sides for value in share[nets[2]]]
            values = dict(values, ad=drain[0], pd=drain[1], **{"as": source[0], "ps": source[1]})
        result.append((name, model, nets, values))
    return result


def device_line(name, model, nets, values):
    order = ["ad", "pd", "as", "ps", "w", "l", "m"] if MOS.match(model) else list(values)
    fields = [f"{key}={values[key]:.10g}" for key in order if key in values]
    fields += [f"{key}={value:.6g}" for key, value in values.items() if key not in order]
    return " ".join([name, *nets, model, *fields])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--folder", default="build/extracted/merged", help="Magic's netlists, and the output")
    parser.add_argument("--schematic", help="default cells/CELL.spice")
    args = parser.parse_args()
    folder = Path(args.folder)
    try:
        ports = schematic_ports(args.schematic or f"cells/{args.cell}.spice", args.cell)
        _, fingers, capacitors = parse(folder / f"{args.cell}.fingers.spice")
        _, merged, merged_capacitors = parse(folder / f"{args.cell}.magic.spice")
        devices = spread_junctions(fingers, merged)
    except NetlistError as error:
        sys.exit(f"error: {error}")

    # check the ports and that every net keeps its junctions
    nets = {net for _, _, terminals, _ in devices for net in terminals}
    nets |= {net for capacitor in capacitors for net in capacitor[1:3]}
    absent = [port for port in ports if port not in nets]
    if absent:
        sys.exit(f"error: {args.cell} has no label for {' '.join(absent)}")
    if len(capacitors) != len(merged_capacitors):
        sys.exit(f"error: the merged extraction has {len(merged_capacitors)} capacitors, not {len(capacitors)}")
    before, after = junction_sums(fingers), junction_sums(devices)
    for net in set(before) | set(after):
        if any(abs(a - b) > 1e-6 * max(1.0, abs(b)) for a, b in zip(after[net], before[net])):
            sys.exit(f"error: junctions on {net} change from {before[net]} to {after[net]}")

    # write the subcircuit with the schematic's port order; Magic writes some capacitors as 0
    lines = [f"* {args.cell}, extracted by Magic with parallel fingers merged", f".subckt {args.cell} {' '.join(ports)}"]
    lines += [device_line(*device) for device in devices]
    kept = [capacitor for capacitor in merged_capacitors if capacitor[3] != 0.0]
    lines += [f"{name} {a} {b} {value:.6g}" for name, a, b, value in kept]
    lines.append(f".ends {args.cell}")
    output = folder / f"{args.cell}.spice"
    output.write_text("\n".join(lines) + "\n")
    count = sum(1 for device in fingers if MOS.match(device[1]))
    merged_count = sum(1 for device in devices if MOS.match(device[1]))
    total = sum(capacitor[3] for capacitor in kept)
    print(f"{args.cell}: {count} MOS merged into {merged_count}, {len(kept)} capacitors of {total * 1e12:.3f} pF, wrote {output}")


if __name__ == "__main__":
    main()
