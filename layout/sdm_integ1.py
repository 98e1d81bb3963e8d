# First integrator layout

import os
import sys

from devices import (Box, capacitor_array, Drawing, GRID, db, extent, finish, free_places, gate_tracks, hline, mim_cell, mirror,
                     mos, on_top, pairs, place, poly_resistor, ring, row_width, tap, tapped, tapped_width, trunk, um)


# Capacitor array
UNIT = 24.925
PITCH = 29.6
PATTERN = ["CDABCD", "DCBADC", "CDABCD", "DCBADC"]
PLATES = {"A": ("topp", "botp"), "B": ("topn", "botn"), "C": ("sumn", "x1p"), "D": ("sump", "x1n")}
SIDES = ["CL DR", "DL CR", "AL BR", "AL BR", "DL CR", "CL DR"]
DUMMY_TAB = 8000


# Switch rows
SWAP = {}
for pair in ("topp topn", "sumn sump", "x1p x1n", "leftp leftn", "x2n x2p", "botp botn", "inp inn",
             "dhi dlo", "dhib dlob", "holdp holdn"):
    first, second = pair.split()
    SWAP[first], SWAP[second] = second, first


N_LEVEL = [400 + 1800 * k for k in range(11)]
P_LEVEL = [800 + 3600 * k for k in range(11)]
N_GATES = ["p2", "p1", "reset", "p1g", "p2g"]
P_GATES = ["p2b", "p1b", "resetb", "p1gb", "p2gb"]
CENTER_GAP = 9000


def top_switch_rows():
    """Top-plate, summing-node, reset and resonator switches, and the CMFB switches."""
    topsum = ["topp", "sumn"] * 2 + ["topp"]
    n_half = [
        dict(w=1, nets=["leftn", "x2p"], gates=["p1g"]),
        dict(w=1, nets=["vcm", "leftn"], gates=["p2g"]),
        dict(w=1, nets=["x2n", "leftp"], gates=["p1g"]),
        dict(w=1, nets=["leftp", "vcm"], gates=["p2g"]),
        dict(w=20, nets=["vcm", "x1p"], gates=["reset"], gap=3000),
        dict(w=20, nets=["vcm", "topp"], gates=["p1"]),
        dict(w=4, nets=["vcm", "sumn"], gates=["reset"]),
        dict(w=20, nets=topsum, gates=["p2"] * 4),
    ]
    p_half = [
        dict(w=2, nets=["leftn", "x2p"], gates=["p1gb"]),
        dict(w=2, nets=["vcm", "leftn"], gates=["p2gb"]),
        dict(w=2, nets=["x2n", "leftp"], gates=["p1gb"]),
        dict(w=2, nets=["leftp", "vcm"], gates=["p2gb"]),
        dict(w=40, nets=["vcm", "x1p"], gates=["resetb"], gap=3000),
        dict(w=40, nets=["vcm", "topp"], gates=["p1b"]),
        dict(w=8, nets=["vcm", "sumn"], gates=["resetb"]),
        dict(w=40, nets=topsum, gates=["p2b"] * 4),
    ]
    n_cmfb = [
        dict(w=4, nets=["x1p", "holdp"], gates=["p1"]),
        dict(w=4, nets=["holdn", "x1n"], gates=["p1"]),
        dict(w=1, nets=["vcm", "ctp"], gates=["p1"]),
        dict(w=1, nets=["ctp", "x1p"], gates=["p2"]),
        dict(w=1, nets=["cmref", "cbp"], gates=["p1"]),
        dict(w=1, nets=["cbp", "cmc"], gates=["p2"]),
        dict(w=2, nets=["cmref", "cmc"], gates=["reset"]),
        dict(w=1, nets=["cmc", "cbn"], gates=["p2"]),
        dict(w=1, nets=["cbn", "cmref"], gates=["p1"]),
        dict(w=1, nets=["x1n", "ctn"], gates=["p2"]),
        dict(w=1, nets=["ctn", "vcm"], gates=["p1"]),
    ]
    p_cmfb = [
        dict(w=8, nets=["x1p", "holdp"], gates=["p1b"]),
        dict(w=8, nets=["holdn", "x1n"], gates=["p1b"]),
        dict(w=2, nets=["vcm", "ctp"], gates=["p1b"]),
        dict(w=2, nets=["ctp", "x1p"], gates=["p2b"]),
        dict(w=2, nets=["cmref", "cbp"], gates=["p1b"]),
        dict(w=2, nets=["cbp", "cmc"], gates=["p2b"]),
        dict(w=4, nets=["cmref", "cmc"], gates=["resetb"]),
        dict(w=2, nets=["cmc", "cbn"], gates=["p2b"]),
        dict(w=2, nets=["cbn", "cmref"], gates=["p1b"]),
        dict(w=2, nets=["x1n", "ctn"], gates=["p2b"]),
        dict(w=2, nets=["ctn", "vcm"], gates=["p1b"]),
    ]
    n_right = mirror(n_half[4:], SWAP)
    p_right = mirror(p_half[4:], SWAP)
    return n_half, n_right, n_cmfb, p_half, p_right, p_cmfb


def wells(drawing, n_rows, p_rows, y_ptap, y_ntap, y_ntap2):
    """A substrate tap above the n-rows, and one n-well with taps under and over the p-rows."""
    nb = [row.bbox for row in n_rows]
    pb = [row.bbox for row in p_rows]
    ptap = tap(drawing, Box(min(b.x1 for b in nb), y_ptap, max(b.x2 for b in nb), y_ptap + 500), "p", "vss")
    ntap = tap(drawing, Box(min(b.x1 for b in pb), y_ntap, max(b.x2 for b in pb), y_ntap + 500), "n", "vdd")
    tap(drawing, Box(min(b.x1 for b in pb), y_ntap2, max(b.x2 for b in pb), y_ntap2 + 500), "n", "vdd")
    drawing.box("nwell", Box(min(b.x1 for b in pb + nb) - 400, y_ntap - 400, max(b.x2 for b in pb + nb) + 400, y_ntap2 + 900))
    return ptap, ntap


def cap_band(drawing, x, y_top, items, step=1):
    """Trunks and capacitors in a line from x (to the right for step 1, left for -1), tops at y_top.

    An item is a trunk net, or (size, top net, bottom net) for a capacitor whose plates take the
    trunks on either side; returns the x of every trunk."""
    trunks = {}
    for item in items:
        if isinstance(item, str):
            x += step * 500
            trunks[item] = x
            x += step * 1500
            continue
        size, top, bottom = item
        cell = mim_cell(drawing, size)
        plate = um(size) + 280
        x += step * 700
        x1 = x if step > 0 else x - plate
        y1 = y_top - plate
        place(drawing, cell, x1 + 140, y1 + 140)
        x += step * (plate + 1200)
        trunks[(top, bottom)] = Box(x1, y1, x1 + plate, y_top)
    return trunks


def join_cap(drawing, plate, trunks, top, bottom, top_trunk, bottom_trunk):
    """Tabs from a capacitor's plates to the trunks beside it: met4 from the top plate, met3 from the bottom."""
    middle = plate.cy
    for net, trunk_net, level in ((top, top_trunk, "met4"), (bottom, bottom_trunk, "met3")):
        x = trunks[trunk_net]
        if x < plate.x1:
            box = Box(x - 500, middle - 1000, plate.x1 + (500 if level == "met4" else 140), middle + 1000)
        else:
            box = Box(plate.x2 - (500 if level == "met4" else 140), middle - 1000, x + 500, middle + 1000)
        drawing.wire(level, net, box)


def top_block(drawing, xc, y0):
    """Switch rows above the array, the CMFB and the capacitors beside them."""
    n_half, n_right, n_cmfb, p_half, p_right, p_cmfb = top_switch_rows()
    xc, y0 = um(xc), um(y0)
    yp = y0 + 23000
    n_start = xc - row_width(0.15, n_half) - CENTER_GAP - 250
    p_start = xc - row_width(0.35, p_half) - CENTER_GAP - 250
    n_row = tapped(drawing, "nfet_lvt", n_start / 1000, y0 / 1000, 0.15, [n_half, n_right], "vss", CENTER_GAP, 20)
    p_row = tapped(drawing, "pfet_lvt", p_start / 1000, yp / 1000, 0.35, [on_top(p_half), on_top(p_right)], "vdd",
                   CENTER_GAP, 40)
    right = max(n_row.bbox.x2, p_row.bbox.x2)
    left = min(n_row.bbox.x1, p_row.bbox.x1)
    cmfb_x = right + 6000
    n_cmfb = tapped(drawing, "nfet_lvt", cmfb_x / 1000, y0 / 1000, 0.15, [n_cmfb], "vss", reach=20)
    p_cmfb = mos(drawing, "pfet_lvt", cmfb_x / 1000, yp / 1000, 0.35, on_top(p_cmfb), reach=40)
    far_right = max(n_cmfb.bbox.x2, p_cmfb.bbox.x2)

    # place the capacitors between their trunks
    cap_top = y0 - 7600
    x = {"sumn": xc - 1500, "sump": xc + 1500, "topp": xc - 3300, "topn": xc + 3300,
         "vcm": left - 1500, "x1p": left - 3500, "vcm_r": right + 1500, "x1n": right + 3500}
    x.update(cap_band(drawing, left - 4500, cap_top, [
        "leftp", (3.59, "topp", "leftp"), "topp_l", "leftn", (3.59, "topn", "leftn"), "topn_l", "x2n", "x2p"], -1))
    x.update(cap_band(drawing, right + 4500, cap_top, [
        "holdp", (15.66, "holdp", "holdn"), "holdn", "x1p_r", (15.66, "x1p", "cmc"), "cmc",
        (15.66, "x1n", "cmc"), "x1n_r", "ctp", (9.85, "ctp", "cbp"), "cbp", "cbn", (9.85, "ctn", "cbn"), "ctn"]))
    join_cap(drawing, x[("topp", "leftp")], x, "topp", "leftp", "topp_l", "leftp")
    join_cap(drawing, x[("topn", "leftn")], x, "topn", "leftn", "topn_l", "leftn")
    join_cap(drawing, x[("holdp", "holdn")], x, "holdp", "holdn", "holdp", "holdn")
    join_cap(drawing, x[("x1p", "cmc")], x, "x1p", "cmc", "x1p_r", "cmc")
    join_cap(drawing, x[("x1n", "cmc")], x, "x1n", "cmc", "x1n_r", "cmc")
    join_cap(drawing, x[("ctp", "cbp")], x, "ctp", "cbp", "ctp", "cbp")
    join_cap(drawing, x[("ctn", "cbn")], x, "ctn", "cbn", "ctn", "cbn")
    cap_bottom = min(box.y1 for key, box in x.items() if isinstance(key, tuple))
    band_top = yp + 40000
    for name, position in list(x.items()):
        if isinstance(name, str):
            net = name.split("_")[0]
            trunk(drawing, net, position, cap_bottom, band_top)

    # leave room for the reference line, which the OTA carries up from the CMFB rows
    x.update(free_places([v for v in x.values() if isinstance(v, int)], ["cmref"], far_right + 1500, 500))

    # draw the source and drain tracks
    def tracks(row, levels, base, height, entries):
        for level, net, reach, window in entries:
            ends = [x.get(name, name) for name in reach]
            hline(drawing, net, extent(row, net, ends, window), base + levels[level], height)

    middle = (xc - 100, xc + 100)
    left_half, right_half = (left - 30000, xc), (xc, right)
    symmetric = [
        (0, "sumn", ["sumn"], left_half), (0, "sump", ["sump"], right_half),
        (1, "topp", ["topp", "topp_l"], left_half), (1, "topn", ["topn"], right_half),
        (2, "vcm", ["vcm", "vcm_r"], None),
        (3, "x1p", ["x1p"], left_half), (3, "x1n", ["x1n"], right_half),
        (4, "leftp", ["leftp"], None), (5, "leftn", ["leftn"], None),
        (6, "x2n", ["x2n"], None), (7, "x2p", ["x2p"], None)]
    tracks(n_row, N_LEVEL, y0, 1000, symmetric + [(8, "topn", ["topn", "topn_l"], None)])
    tracks(p_row, P_LEVEL, yp, 1600, symmetric)
    cmfb = [(0, "ctp", ["ctp"], None), (1, "cbp", ["cbp"], None), (2, "vcm", ["vcm_r"], None),
            (3, "x1p", ["x1p_r"], None), (4, "x1n", ["x1n_r"], None), (5, "holdp", ["holdp"], None),
            (6, "holdn", ["holdn"], None), (7, "ctn", ["ctn"], None), (8, "cbn", ["cbn"], None),
            (9, "cmref", ["cmref"], None), (10, "cmc", ["cmc"], None)]
    tracks(n_cmfb, N_LEVEL, y0, 1000, cmfb)
    tracks(p_cmfb, P_LEVEL, yp, 1600, [entry for entry in cmfb if p_cmfb.of(entry[1])])

    # add taps, wells and clock tracks
    gate_left = x["x2p"] - 3000
    gate_right = far_right + 1000
    ptap, ntap = wells(drawing, [n_row, n_cmfb], [p_row, p_cmfb], y0 + 20600, y0 + 21900, yp + 46100)
    clocks = {}
    for row, nets, base, step in ((n_row, N_GATES, y0 - 1100, -1000), (n_cmfb, N_GATES[:3], y0 - 1100, -1000),
                                  (p_row, P_GATES, yp + 41100, 1000), (p_cmfb, P_GATES[:3], yp + 41100, 1000)):
        clocks.update(gate_tracks(drawing, row, nets, base, step, (gate_left, gate_right)))
    return dict(trunks=x, clocks=clocks, left=gate_left, right=gate_right, top=yp + 47000, bottom=cap_bottom,
                cmref=(x["cmref"], y0 + N_LEVEL[9]), ptap=ptap, ntap=ntap, band_top=band_top, x=xc, y0=y0)


def bottom_block(drawing, xc, y_top):
    """Input sampling and DAC switches on the bottom plates of Cs1, below the array."""
    n_half = [
        dict(w=20, nets=["vrefn", "botp"], gates=["dlo"], kind="nfet"),
        dict(w=20, nets=["inp", "botp"], gates=["p1d"], gap=1200),
        dict(w=4, nets=["vcm", "botp"], gates=["dmid"]),
        dict(w=20, nets=["botp", "botn"], gates=["dmid"]),
    ]
    p_half = [
        dict(w=40, nets=["vrefp", "botp"], gates=["dhib"]),
        dict(w=40, nets=["inp", "botp"], gates=["p1db"]),
        dict(w=8, nets=["vcm", "botp"], gates=["dmidb"]),
        dict(w=40, nets=["botp", "botn"], gates=["dmidb"]),
    ]
    n_right, p_right = mirror(n_half, SWAP), mirror(p_half, SWAP)
    n_right[-1]["gap"] = 1200
    xc = um(xc)
    y0 = um(y_top) - 69000
    yp = y0 + 23000
    n_row = tapped(drawing, "nfet_lvt", (xc - row_width(0.15, n_half) - CENTER_GAP - 250) / 1000, y0 / 1000, 0.15,
                   [n_half, n_right], "vss", CENTER_GAP, 20)
    p_row = tapped(drawing, "pfet_lvt", (xc - row_width(0.35, p_half) - CENTER_GAP - 250) / 1000, yp / 1000, 0.35,
                   [on_top(p_half), on_top(p_right)], "vdd", CENTER_GAP, 40)
    left = min(n_row.bbox.x1, p_row.bbox.x1)
    right = max(n_row.bbox.x2, p_row.bbox.x2)
    x = {"botp": xc - 1500, "botn": xc + 1500, "vcm": left - 1500, "inp": left - 3500,
         "vcm_r": right + 1500, "inn": right + 3500}
    for name, position in x.items():
        trunk(drawing, name.split("_")[0], position, y0, yp + 40000)
    for row, levels, base, height in ((n_row, N_LEVEL, y0, 1000), (p_row, P_LEVEL, yp, 1600)):
        reference = "vrefn" if row is n_row else "vrefp"
        entries = [(0, "botp", ["botp"], None), (1, "botn", ["botn"], None), (2, "vcm", ["vcm", "vcm_r"], None),
                   (3, "inp", ["inp"], (left - 30000, xc)), (3, "inn", ["inn"], (xc, right + 30000)),
                   (4, reference, [left - 6000, right + 6000], None)]
        for level, net, reach, window in entries:
            hline(drawing, net, extent(row, net, [x[name] if name in x else name for name in reach], window),
                  base + levels[level], height)
    ptap, ntap = wells(drawing, [n_row], [p_row], y0 + 20600, y0 + 21900, yp + 45100)
    clocks = {}
    xs = (left - 6000, right + 6000)
    clocks.update(gate_tracks(drawing, n_row, ["p1d", "dmid", "dlo", "dhi"], y0 - 1100, -1000, xs))
    clocks.update(gate_tracks(drawing, p_row, ["p1db", "dmidb", "dhib", "dlob"], yp + 41100, 1000, xs))
    return dict(trunks=x, clocks=clocks, left=xs[0], right=xs[1], bottom=y0 - 5100, top=yp + 46000, ptap=ptap, ntap=ntap, x=xc,
                references={"vrefn": (xs[0], y0 + N_LEVEL[4]), "vrefp": (xs[0], yp + P_LEVEL[4])})


def ota_block(drawing, xc, y0, through):
    """Folded-cascode OTA: input pair in its guard ring with the tail and degeneration beside it,
    then the sinks, the NMOS cascodes, and the PMOS cascodes and sources in one well.

    through holds the trunks that come up from the switch block."""
    xc, y0 = um(xc), um(y0)
    x = dict(through)

    # draw the input pair, drains A B B A around the common source, dummies at both ends
    nets, gates = ["common"], []
    for letter in "ABBA" * 4:
        nets += ["foldn" if letter == "A" else "foldp", "common"]
        gates += ["sump" if letter == "A" else "sumn"] * 2
    dummy = dict(w=40, nets=["vss", "vss"], gates=["vss"])
    pair_island = [dummy, dict(w=40, nets=nets, gates=gates, top="sumn", gap=300), dict(dummy, gap=300)]
    pair = mos(drawing, "nfet_lvt", (xc - row_width(0.5, pair_island) // 2) / 1000, y0 / 1000, 0.5, pair_island)
    guard = pair.bbox.grown(1000, 1100)
    ring(drawing, guard, "p", "vss")
    pads = {}
    for net, side, bar in pair.bars:
        if net == "vss":
            drawing.wire("met1", "vss", Box(bar.cx - 130, guard.y1, bar.cx + 130, bar.y2))
        elif net == "sump":
            pads[net] = drawing.wire("met1", "sump", Box(x["sump"] - 500, bar.y1 - 400, x["sump"] + 500, bar.y2))
        else:
            pads[net] = drawing.wire("met1", "sumn", Box(x["sumn"] - 500, bar.y1, x["sumn"] + 500, bar.y2 + 400))
    taken = list(x.values())
    x.update(free_places(taken, ["foldn", "sinkn"], guard.x1 - 1500, -500))
    x.update(free_places(taken, ["foldp", "sinkp"], guard.x2 + 1500, 500))

    # place the enable switch and the tail halves beside the guard ring
    tail = [[dict(w=20, nets=["vss", "tail"] * 3, gates=["nbias"] * 5)],
            [dict(w=20, nets=["tail", "vss"] * 3, gates=["nbias"] * 5)]]
    enable = [dict(w=26.5, nets=["tail", "common", "tail"], gates=["awake"] * 2)]
    switch = mos(drawing, "nfet", (x["sinkp"] + 2000) / 1000, y0 / 1000, 0.15, enable, reach=40)
    right_tail = tapped(drawing, "nfet", (switch.bbox.x2 + 1500) / 1000, y0 / 1000, 4, tail, "vss")
    left_tail = tapped(drawing, "nfet", (x["sinkn"] - 2000 - tapped_width(4, tail)) / 1000, y0 / 1000, 4, tail, "vss")
    for row in (left_tail, right_tail):
        tap(drawing, Box(row.bbox.x1, y0 + 20600, row.bbox.x2, y0 + 21100), "p", "vss")

    # place the degeneration and reference resistors, dummies at both ends
    order = ["vss"] + ["degn", "degp"] * 4 + ["ref1", "ref2", "ref3", "vss"]
    ends = {"vss": ("vss", "vss"), "degn": ("vss", "degn"), "degp": ("vss", "degp"),
            "ref1": ("refdeg1", "refdeg0"), "ref2": ("refdeg1", "refdeg2"), "ref3": ("vss", "refdeg2")}
    body, resistors = 5000, []
    for index, name in enumerate(order):
        rx = right_tail.bbox.x2 + 3000 + index * 2410
        resistors.append(poly_resistor(drawing, rx / 1000, (y0 + 5280) / 1000, 1.41, body / 1000, *ends[name]))
    for index in range(len(order) - 1):
        for side in (0, 1):
            net = ends[order[index]][side]
            if net in ("refdeg1", "refdeg2") and ends[order[index + 1]][side] == net:
                pad, other = resistors[index][side], resistors[index + 1][side]
                drawing.wire("met1", net, Box(pad.x2 - 10, pad.y1, other.x1 + 10, pad.y1 + 500))
    block = Box(resistors[0][0].x1, resistors[0][0].y1, resistors[-1][1].x2, resistors[-1][1].y2)
    first = right_tail.bbox.x2 + 3000
    marker = Box(first, y0 + 5280 - 2080, first + (len(order) - 1) * 2410 + 1410, y0 + 5280 + body + 2080).grown(200)
    drawing.box("rpm", marker)
    drawing.box("psdm", marker)
    substrate = tap(drawing, Box(block.x1, block.y1 - 1400, block.x2, block.y1 - 900), "p", "vss")
    for low, high in (resistors[0], resistors[-1]):
        drawing.wire("met1", "vss", Box(high.x1, substrate.y1, high.x1 + 300, high.y2))
    x.update(free_places(list(x.values()), ["degn", "degp", "refdeg0"], block.x1 - 1500, -500))

    # draw the tracks of the bottom rows
    span = (left_tail.bbox.x1, block.x2)
    rows = {"tail": [left_tail, switch, right_tail], "vss": [left_tail, right_tail, pair], "foldn": [pair],
            "foldp": [pair], "common": [pair, switch]}
    for net, level, reach in (("tail", 1000, ()), ("vss", 4000, span + (x["vss"],)),
                              ("foldn", 16000, (x["foldn"],)), ("foldp", 24000, (x["foldp"],)),
                              ("common", 32000, ())):
        xs = [edge for row in rows[net] for box in row.of(net) for edge in (box.x1, box.x2)] + list(reach)
        hline(drawing, net, (min(xs) - 500, max(xs) + 500), y0 + level, 2000)
    for net, level in (("degn", 10500), ("degp", 11000), ("refdeg0", 11500)):
        pads_of = [box for n, box in drawing.wires["met1"] if n == net and box.x1 >= block.x1]
        hline(drawing, net, (min([b.x1 for b in pads_of] + [x[net] - 500]), max(b.x2 for b in pads_of)), y0 + level, 360)
    low = {}
    low.update(gate_tracks(drawing, left_tail, ["nbias"], y0 - 2600, -1000, (span[0] - 3000, right_tail.bbox.x2)))
    low.update(gate_tracks(drawing, right_tail, ["nbias"], y0 - 2600, -1000, (span[0] - 3000, right_tail.bbox.x2)))
    low.update(gate_tracks(drawing, switch, ["awake"], y0 - 3600, -1000, (span[0] - 3000, switch.bbox.x2)))
    top = guard.y2

    # draw the sinks and the reference sink, halves alternating by pairs of fingers
    y = top + 3600
    islands = [dict(island, w=20, gates=["cmc"] * 2) for island in pairs(("degn", "degp"), ("sinkn", "sinkp"), 12)]
    segments = [islands[index:index + 2] for index in range(0, 12, 2)]
    segments.append([dict(w=20, nets=["refdeg0", "cmref"], gates=["cmref"])])
    sinks = tapped(drawing, "nfet", (xc - tapped_width(4, segments[:-1]) // 2) / 1000, y / 1000, 4, segments, "vss")
    tap(drawing, Box(sinks.bbox.x1, y + 20600, sinks.bbox.x2, y + 21100), "p", "vss")
    low.update(gate_tracks(drawing, sinks, ["cmc", "cmref"], y - 1100, -1000,
                           (sinks.bbox.x1 - 3000, max(x["cmc"] + 500, x["cmref"] + 500, sinks.bbox.x2))))
    for net, level in (("sinkn", 600), ("sinkp", 3800), ("degn", 7000), ("degp", 10200), ("cmref", 13400),
                       ("refdeg0", 16600)):
        hline(drawing, net, extent(sinks, net, [x[net]]), y + level, 2000)
    y_sinks = y

    # draw the NMOS cascodes
    y += 25200
    islands = [dict(island, w=10, gates=["ncas"] * 2) for island in pairs(("sinkn", "sinkp"), ("x1n", "x1p"), 12)]
    cascodes = mos(drawing, "nfet", (xc - row_width(0.5, islands) // 2) / 1000, y / 1000, 0.5, islands, reach=10)
    tap(drawing, Box(cascodes.bbox.x1, y + 10600, cascodes.bbox.x2, y + 11100), "p", "vss")
    low.update(gate_tracks(drawing, cascodes, ["ncas"], y - 1100, -1000, (cascodes.bbox.x1 - 3000, cascodes.bbox.x2)))
    for net, level in (("sinkn", 1000), ("sinkp", 3400), ("x1n", 5800), ("x1p", 8200)):
        hline(drawing, net, extent(cascodes, net, [x[net]]), y + level, 1000)
    top_nmos = y + 11100

    # draw the PMOS cascodes and the reference cascode
    y = top_nmos + 2200
    islands = [dict(island, w=40, gates=["pcas"] * 2) for island in pairs(("foldn", "foldp"), ("x1n", "x1p"), 12)]
    segments = [on_top(islands[index:index + 6]) for index in range(0, 12, 6)]
    segments.append(on_top([dict(w=22, nets=["refdrain", "cmref"], gates=["pcas"])]))
    pcascodes = tapped(drawing, "pfet_lvt", (xc - tapped_width(1, segments[:-1]) // 2) / 1000, y / 1000, 1, segments,
                       "vdd")
    x.update(free_places(list(x.values()), ["refdrain"], pcascodes.bbox.x2 + 1500, 500))
    for net, level in (("foldn", 1600), ("foldp", 8000), ("x1n", 14400), ("x1p", 20800), ("cmref", 27200),
                       ("refdrain", 33600)):
        hline(drawing, net, extent(pcascodes, net, [x[net]]), y + level, 2000)
    high = gate_tracks(drawing, pcascodes, ["pcas"], y + 41100, 1000, (pcascodes.bbox.x1 - 3000, pcascodes.bbox.x2))
    y_tap = y + 42100

    # draw the PMOS sources in A B B A groups between well taps, and the reference source
    y += 43300
    unit = dict(w=40, nets=["foldn", "vdd", "foldp", "vdd", "foldn"], gates=["pbias"] * 4)
    segments = [on_top([unit]) for _ in range(11)] + [on_top([dict(w=40, nets=["vdd", "refdrain"], gates=["pbias"])])]
    sources = tapped(drawing, "pfet_lvt", (xc - tapped_width(4, segments[:-1]) // 2) / 1000, y / 1000, 4, segments,
                     "vdd")
    for net, level in (("foldn", 4000), ("foldp", 12000), ("vdd", 20000), ("refdrain", 28000)):
        hline(drawing, net, extent(sources, net, [x[net]]), y + level, 2000)
    high.update(gate_tracks(drawing, sources, ["pbias"], y + 41100, 1000, (sources.bbox.x1 - 3000, sources.bbox.x2)))
    left, right = sources.bbox.x1, sources.bbox.x2
    tap(drawing, Box(pcascodes.bbox.x1, top_nmos + 800, pcascodes.bbox.x2, top_nmos + 1300), "n", "vdd")
    for y1 in (y_tap, y + 42100):
        tap(drawing, Box(left, y1, right, y1 + 500), "n", "vdd")
    drawing.box("nwell", Box(left - 400, y_tap - 400, right + 400, y + 43000))
    drawing.box("nwell", Box(pcascodes.bbox.x1 - 400, top_nmos + 400, pcascodes.bbox.x2 + 400, y_tap + 900))

    # join the rows with trunks
    reach = {"foldn": (y0, y + 40000), "foldp": (y0, y + 40000), "sinkn": (y_sinks, top_nmos),
             "sinkp": (y_sinks, top_nmos), "degn": (y0 + 10300, y_sinks + 12200), "degp": (y0 + 10300, y_sinks + 12200),
             "refdeg0": (y0 + 10300, y_sinks + 18600), "refdrain": (top_nmos, y + 40000)}
    for net, (y1, y2) in reach.items():
        trunk(drawing, net, x[net], y1, y2)
    ends = {"vss": top_nmos, "vdd": y + 42600, "x1p": y - 3000, "x1n": y - 3000, "sump": pads["sump"].y2,
            "sumn": pads["sumn"].y2, "cmc": y_sinks - 1000, "cmref": y - 3000}
    return dict(x=x, ends=ends, low=low, high=high, bottom=y0 - 4100, top=y + 43000)


TOP_BUSES = ["sumn", "topp", "topn", "sump", "x1p", "x1n"]
BOTTOM_BUSES = ["botp", "botn"]


def draw(drawing):
    array = capacitor_array(drawing, 0, 0, TOP_BUSES, BOTTOM_BUSES, UNIT, PITCH, PATTERN, PLATES, SIDES, DUMMY_TAB)
    pitch, plate = um(PITCH), um(UNIT) + 280

    ring = array.ring

    # centre the top block over the third column, so its trunks cross the bus stack clear of
    # the channel lines
    top_x = (3 * pitch + plate // 2) // GRID * GRID
    bus_top = max(box.y2 for net, box in array.buses.items() if net in TOP_BUSES)
    top = top_block(drawing, top_x / 1000, (bus_top + 32000) / 1000)
    for name in ("sumn", "sump", "topp", "topn", "x1p", "x1n", "x1p_r", "x1n_r"):
        net, x = name.split("_")[0], top["trunks"][name]
        bus = array.buses[net]
        trunk(drawing, net, x, bus.y1, top["bottom"] + 1000)
        hline(drawing, net, (min(bus.x1, x - 500), max(bus.x2, x + 500)), bus.y1, bus.height, "met3")

    # place the bottom block under the middle of the array
    bus_bottom = min(box.y1 for net, box in array.buses.items() if net in BOTTOM_BUSES)
    bottom = bottom_block(drawing, array.box.cx / 1000, (bus_bottom - 8000) / 1000)
    for net in ("botp", "botn"):
        trunk(drawing, net, bottom["trunks"][net], bottom["bottom"] + 5000, array.buses[net].y2)

    # place the OTA above the top block and continue its trunks down into it
    through = {"sumn": top["trunks"]["sumn"], "sump": top["trunks"]["sump"], "x1p": top["trunks"]["x1p"],
               "x1n": top["trunks"]["x1n"], "vss": top_x - 8000, "vdd": top_x + 8000, "cmc": top["trunks"]["cmc"],
               "cmref": top["cmref"][0]}
    ota = ota_block(drawing, top_x / 1000, (top["top"] + 5000) / 1000, through)
    starts = dict.fromkeys(through, top["band_top"] - 1000)
    starts["cmref"] = top["cmref"][1]
    for net, y2 in ota["ends"].items():
        trunk(drawing, net, through[net], starts[net], y2)

    # run supply and vcm lanes above and below the array, joined down the left side
    upper = {net: bus_top + 1500 + index * 1500 for index, net in enumerate(("vss", "vdd", "vcm"))}
    lower = {net: bus_bottom - 2300 - index * 1500 for index, net in enumerate(("vdd", "vcm"))}
    side = {"vss": ring.x1 + 750, "vdd": ring.x1 - 2000, "vcm": ring.x1 - 4000}
    trunk(drawing, "vss", side["vss"], ring.y1, upper["vss"] + 800)
    for net in ("vdd", "vcm"):
        trunk(drawing, net, side[net], lower[net], upper[net] + 800)
    top_supply = {"vss": top["x"] - 8000, "vdd": top["x"] + 8000, "vcm": top["trunks"]["vcm"]}
    for net, y in upper.items():
        hline(drawing, net, (side[net] - 500, top_supply[net] + 500), y, 800, "met3")
        trunk(drawing, net, top_supply[net], y, top["band_top"])
    bottom_supply = {"vdd": bottom["x"] + 8000, "vcm": bottom["trunks"]["vcm"]}
    for net, y in lower.items():
        hline(drawing, net, (side[net] - 500, bottom_supply[net] + 500), y, 800, "met3")
        trunk(drawing, net, bottom_supply[net], bottom["bottom"], y + 800)
    trunk(drawing, "vss", bottom["x"] - 8000, bottom["bottom"], ring.y1 + 1000)

    # label the ports
    for block in (top, bottom):
        for net, track in block["clocks"].items():
            drawing.label("met2", net, track.x1 + 200, track.cy)
    for net in ("x2n", "x2p"):
        drawing.label("met4", net, top["trunks"][net], top["ntap"].y1)
    drawing.label("met4", "x1p", top["trunks"]["x1p"], top["ntap"].y1)
    drawing.label("met4", "x1n", top["trunks"]["x1n"], top["ntap"].y1)
    for net in ("inp", "inn"):
        drawing.label("met4", net, bottom["trunks"][net], bottom["ntap"].y1)
    for net, (x, y) in bottom["references"].items():
        drawing.label("met2", net, x + 200, y + 250)
    for net in ("vss", "vdd", "vcm"):
        drawing.label("met4", net, side[net], upper[net] + 400)
    for net, track in ota["low"].items():
        drawing.label("met2", net, track.x1 + 200, track.cy)
    for net, track in ota["high"].items():
        drawing.label("met2", net, track.x1 + 200, track.cy)
    return dict(array=array, top=top, bottom=bottom, ota=ota)


def main(argv):
    output = argv[1] if len(argv) > 1 else os.path.join("build", "gds", "sdm_integ1.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, "sdm_integ1")
    parts = draw(drawing)
    finish(drawing, output)
    return parts


if __name__ == "__main__":
    main(sys.argv)
