#!/usr/bin/env python3
"""Merged netlist of a drawn block."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from junction_sums import MOS, NetlistError, junction_sums, pair_nets, parse


def schematic(path, cell):
    """Ports of CELL in the schematic and its devices, flattened as signoff names them: net n of
    instance x1 becomes x1_n. Device sizes are left out."""
    try:
        text = re.sub(r"\n\+", " ", open(path).read())
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"\s\$[^\n]*", "", text)
    circuits = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        lines = [line.split() for line in match.group(3).split("\n")]
        circuits[match.group(1).lower()] = ([word for word in match.group(2).split() if "=" not in word],
                                            [words for words in lines if words and words[0][0] in "xX"])
    if cell not in circuits:
        raise NetlistError(f"{path} does not define {cell}")

    def expand(name, nets, prefix):
        for words in circuits[name][1]:
            names = [word for word in words[1:] if "=" not in word]
            model = names[-1].lower()
            terminals = [nets.get(net, prefix + net) for net in names[:-1]]
            if model in circuits:
                yield from expand(model, dict(zip(circuits[model][0], terminals)), f"{prefix}{words[0].lower()}_")
            else:
                yield (prefix + words[0], model, terminals, {})

    ports = circuits[cell][0]
    return ports, list(expand(cell, {port: port for port in ports}, ""))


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
        ports, reference = schematic(args.schematic or f"cells/{args.cell}.spice", args.cell)
        _, fingers, capacitors = parse(folder / f"{args.cell}.fingers.spice")
        _, merged, merged_capacitors = parse(folder / f"{args.cell}.magic.spice")
        devices = spread_junctions(fingers, merged)
    except NetlistError as error:
        sys.exit(f"error: {error}")

    # name the inner nets as the schematic does, where its structure tells them apart
    names = {}
    for ours, theirs in pair_nets((ports, devices), (ports, reference), sized=False):
        if len(ours) == 1 and len(theirs) == 1:
            names[ours[0]] = theirs[0]
    devices = [(name, model, [names.get(net, net) for net in nets], values) for name, model, nets, values in devices]
    merged_capacitors = [(name, names.get(a, a), names.get(b, b), value) for name, a, b, value in merged_capacitors]
    fingers = [(name, model, [names.get(net, net) for net in nets], values) for name, model, nets, values in fingers]

    # check the ports and that every net keeps its junctions
    nets = {net for _, _, terminals, _ in devices for net in terminals}
    nets |= {net for capacitor in merged_capacitors for net in capacitor[1:3]}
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
    # Magic lists the capacitors in an order that changes from run to run, and the order of the
    # matrix sums follows it, so the loop's decisions near a threshold did too: sort and renumber
    kept = sorted((min(a, b), max(a, b), value) for _, a, b, value in merged_capacitors if value != 0.0)
    lines += [f"C{index} {a} {b} {value:.6g}" for index, (a, b, value) in enumerate(kept)]
    lines.append(f".ends {args.cell}")
    output = folder / f"{args.cell}.spice"
    output.write_text("\n".join(lines) + "\n")
    count = sum(1 for device in fingers if MOS.match(device[1]))
    merged_count = sum(1 for device in devices if MOS.match(device[1]))
    total = sum(capacitor[2] for capacitor in kept)
    unnamed = sorted(net for net in nets if net not in names.values() and net not in ports)
    print(f"{args.cell}: {count} MOS merged into {merged_count}, {len(kept)} capacitors of {total * 1e12:.3f} pF, "
          f"{len(unnamed)} nets without a schematic name, wrote {output}")


if __name__ == "__main__":
    main()
