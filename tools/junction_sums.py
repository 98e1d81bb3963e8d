#!/usr/bin/env python3
"""Junction sums per net of two extracted netlists."""

import argparse
import re
import sys
from collections import defaultdict

MOS = re.compile(r"sky130_fd_pr__[np]fet")
JUNCTIONS = ("ad", "pd", "as", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    """Raised when a netlist cannot be read as one flat subcircuit."""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise NetlistError(f"{text} is not a number")
    try:
        return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)
    except ValueError:
        raise NetlistError(f"{text} is not a number") from None


def parse(path):
    """Ports, devices and capacitors of the one flat subcircuit in a SPICE file. A device is
    (name, model, nets, {parameter: value}), a capacitor (name, net, net, farads)."""
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    lines = [line.split() for line in text.split("\n")]
    lines = [words for words in lines if words and not words[0].startswith("*")]
    heads = [index for index, words in enumerate(lines) if words[0].lower() == ".subckt"]
    ends = [index for index, words in enumerate(lines) if words[0].lower() == ".ends"]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError(f"{path} does not hold exactly one subcircuit")

    # read devices and capacitors
    ports = lines[heads[0]][2:]
    devices, capacitors = [], []
    for words in lines[heads[0] + 1:ends[0]]:
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"{path}: capacitor {words[0]} has no value")
            capacitors.append((words[0], words[1], words[2], number(words[3])))
        elif kind == "x":
            names = [word for word in words[1:] if "=" not in word]
            if len(names) < 2:
                raise NetlistError(f"{path}: {words[0]} has no model")
            values = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    values[key.lower()] = number(value)
            model = names[-1].lower()
            if MOS.match(model):
                missing = [key for key in JUNCTIONS + ("w", "l") if key not in values]
                if len(names) != 5 or missing:
                    raise NetlistError(f"{path}: {words[0]} lacks {' '.join(missing) or 'a terminal'}")
            devices.append((words[0], model, names[:-1], values))
        else:
            raise NetlistError(f"{path}: cannot read {' '.join(words)}")
    return ports, devices, capacitors


def junction_sums(devices):
    """{net: [area um2, perimeter um]} of every MOS drain and source, times m."""
    sums = defaultdict(lambda: [0.0, 0.0])
    for _, model, nets, values in devices:
        if not MOS.match(model):
            continue
        count = values.get("m", 1.0)
        for net, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
            sums[net][0] += values[area] * count
            sums[net][1] += values[perimeter] * count
    return sums


def signature(model, nets, values, colour, sized):
    """A device as its kind, size and terminal colours; drain and source are interchangeable, and
    so are a resistor's ends. Without sizes, a schematic and its layout look alike."""
    terminals = [colour[net] for net in nets]
    if MOS.match(model):
        terminals = [tuple(sorted((terminals[0], terminals[2]))), terminals[1], terminals[3]]
    elif "res" in model:
        terminals = [tuple(sorted(terminals[:2]))] + terminals[2:]
    if not sized:
        kind = "cap_mim" if "cap_mim" in model else "res" if "res" in model else model
        return (kind, tuple(terminals))
    size = tuple(sorted((key, round(value, 6)) for key, value in values.items() if key in ("w", "l")))
    return (model, size, tuple(terminals))


def pair_nets(first, second, sized=True):
    """Groups of nets that the two netlists' structure cannot tell apart, as (nets of the first,
    nets of the second). Ports keep their names. Parallel copies of a device count once, so a
    merged device and its fingers look alike, and parasitic capacitors and dummies with every
    terminal on one net are left out."""
    colours = []
    for ports, devices, *_ in (first, second):
        nets = {net for _, _, terminals, _ in devices for net in terminals} | set(ports)
        colours.append({net: ("port", net) if net in ports else ("net",) for net in nets})
    netlists = [(ports, [device for device in devices if len(set(device[2])) > 1]) for ports, devices, *_ in (first, second)]

    # refine both colourings together until the classes stop splitting
    codes = {}
    classes = None
    while True:
        touching = []
        for (_, devices), colour in zip(netlists, colours):
            seen = defaultdict(set)
            for _, model, nets, values in devices:
                mark = signature(model, nets, values, colour, sized)
                for place, net in enumerate(nets):
                    role = "ds" if MOS.match(model) and place in (0, 2) else "ends" if "res" in model and place < 2 else place
                    seen[net].add((role, mark))
            touching.append(seen)
        for colour, seen in zip(colours, touching):
            for net in colour:
                key = (colour[net], frozenset(seen[net]))
                colour[net] = codes.setdefault(key, len(codes))
        count = len(set(colours[0].values()) | set(colours[1].values()))
        if count == classes:
            break
        classes = count

    # gather the classes
    groups = defaultdict(lambda: ([], []))
    for side, colour in enumerate(colours):
        for net, code in colour.items():
            groups[code][side].append(net)
    return [(sorted(a), sorted(b)) for a, b in groups.values()]


def compare(first, second):
    """Rows (first's nets, second's nets, area and perimeter in each) for every group of nets with a
    junction, and the groups found in one netlist only."""
    sums = [junction_sums(first[1]), junction_sums(second[1])]
    rows, unpaired = [], []
    for nets_a, nets_b in pair_nets(first, second):
        if len(nets_a) != len(nets_b):
            unpaired.append((nets_a, nets_b))
            continue
        totals = [[sum(side[net][index] for net in nets if net in side) for index in (0, 1)]
                  for side, nets in zip(sums, (nets_a, nets_b))]
        if any(totals[0] + totals[1]):
            rows.append((nets_a, nets_b, totals[0], totals[1]))
    return rows, unpaired


def largest(rows):
    """The row with the largest area or perimeter difference, and that difference."""
    worst, size = None, -1.0
    for row in rows:
        difference = max(abs(row[2][0] - row[3][0]), abs(row[2][1] - row[3][1]))
        if difference > size:
            worst, size = row, difference
    return worst, size


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extraction to check, such as the merged one")
    parser.add_argument("reference", help="extraction with every finger a device")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="largest difference allowed, um2 or um")
    args = parser.parse_args()
    try:
        first, second = parse(args.netlist), parse(args.reference)
    except NetlistError as error:
        sys.exit(f"error: {error}")

    # pair the nets and sum their junctions
    print(f"comparing {args.netlist} against {args.reference}")
    rows, unpaired = compare(first, second)
    for nets_a, nets_b in unpaired:
        print(f"unpaired: {' '.join(nets_a) or '-'} against {' '.join(nets_b) or '-'}")
    if not rows:
        sys.exit("error: no net carries a junction")

    # print the table, then the largest difference
    print(f"{'net':<24} {'net (reference)':<24} {'area':>10} {'reference':>10} {'perimeter':>10} {'reference':>10}")
    for nets_a, nets_b, mine, theirs in sorted(rows, key=lambda row: row[1]):
        print(f"{'|'.join(nets_a):<24} {'|'.join(nets_b):<24} {mine[0]:10.3f} {theirs[0]:10.3f} {mine[1]:10.3f} {theirs[1]:10.3f}")
    worst, size = largest(rows)
    print(f"nets with a junction: {len(rows)}, largest difference {size:.4f} on {'|'.join(worst[1])}")
    if unpaired or size > args.tolerance:
        sys.exit(1)


if __name__ == "__main__":
    main()
