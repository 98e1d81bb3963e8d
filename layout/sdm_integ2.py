# Second integrator layout

import os
import sys

from devices import (Box, capacitor_array, Drawing, GRID, db, extent, finish, free_places, gate_tracks, hline, mim_cell, mirror,
                     mos, on_top, place, ring, row_width, tap, trunk, um)


# Capacitor array
UNIT = 11.075
PITCH = 15.75
PATTERN = ["ACDB", "BDCA"]
PLATES = {"A": ("topp", "botp"), "B": ("topn", "botn"), "C": ("sumn", "x2p"), "D": ("sump", "x2n")}
SIDES = ["AL BR", "DL CR", "DL CR", "AL BR"]
DUMMY_TAB = 3000


# Switch rows
SWAP = {}
for pair in ("topp topn", "sumn sump", "x1p x1n", "x2p x2n", "botp botn", "holdp holdn", "ctp ctn", "cbp cbn"):
    first, second = pair.split()
    SWAP[first], SWAP[second] = second, first

N_BAND = 10000
P_BAND = 16000
N_LEVEL = [200 + 900 * k for k in range(11)]
P_LEVEL = [400 + 1400 * k for k in range(11)]
CENTER_GAP = 9000


def switch_block_levels(y0, n_band, p_band, tracks):
    """Heights in a block of an n-row with its clock tracks below and a p-row with its tracks above."""
    yp = y0 + n_band + 3000
    return dict(ptap=y0 + n_band + 600, ntap=y0 + n_band + 1900, yp=yp, ptracks=yp + p_band + 1100,
                ntap2=yp + p_band + 1100 + 1000 * tracks, top=yp + p_band + 1500 + 1000 * tracks)


def wells(drawing, span, levels):
    """A substrate tap above the n-rows, and one n-well with taps under and over the p-rows, across span."""
    x1, x2 = span
    ptap = tap(drawing, Box(x1, levels["ptap"], x2, levels["ptap"] + 500), "p", "vss")
    ntap = tap(drawing, Box(x1, levels["ntap"], x2, levels["ntap"] + 500), "n", "vdd")
    tap(drawing, Box(x1, levels["ntap2"], x2, levels["ntap2"] + 500), "n", "vdd")
    drawing.box("nwell", Box(x1 - 400, levels["ntap"] - 400, x2 + 400, levels["ntap2"] + 900))
    return ptap, ntap


def top_switch_rows():
    """Top-plate, summing-node and reset switches in two halves, and the hold and CMFB switches."""
    n_half = [
        dict(w=8, nets=["x2p", "vcm"], gates=["reset"]),
        dict(w=4, nets=["vcm", "topp"], gates=["p1"]),
        dict(w=4, nets=["topp", "sumn"], gates=["p2"]),
        dict(w=2, nets=["sumn", "vcm"], gates=["reset"]),
    ]
    p_half = [
        dict(w=16, nets=["x2p", "vcm"], gates=["resetb"]),
        dict(w=8, nets=["vcm", "topp"], gates=["p1b"]),
        dict(w=8, nets=["topp", "sumn"], gates=["p2b"]),
        dict(w=4, nets=["sumn", "vcm"], gates=["resetb"]),
    ]
    n_cmfb = [
        dict(w=2, nets=["x2p", "holdp"], gates=["p1"]),
        dict(w=2, nets=["holdn", "x2n"], gates=["p1"]),
        dict(w=1, nets=["vcm", "ctp"], gates=["p1"]),
        dict(w=1, nets=["ctp", "x2p"], gates=["p2"]),
        dict(w=1, nets=["x2n", "ctn"], gates=["p2"]),
        dict(w=1, nets=["ctn", "vcm"], gates=["p1"]),
        dict(w=1, nets=["nbias", "cbp"], gates=["p1"]),
        dict(w=1, nets=["cbp", "cmc", "cbn"], gates=["p2", "p2"]),
        dict(w=1, nets=["cbn", "nbias"], gates=["p1"]),
        dict(w=2, nets=["cmc", "nbias"], gates=["reset"]),
    ]
    p_cmfb = [
        dict(w=4, nets=["x2p", "holdp"], gates=["p1b"]),
        dict(w=4, nets=["holdn", "x2n"], gates=["p1b"]),
        dict(w=2, nets=["vcm", "ctp"], gates=["p1b"]),
        dict(w=2, nets=["ctp", "x2p"], gates=["p2b"]),
        dict(w=2, nets=["x2n", "ctn"], gates=["p2b"]),
        dict(w=2, nets=["ctn", "vcm"], gates=["p1b"]),
    ]
    n_right = mirror(n_half, SWAP)
    p_right = mirror(p_half, SWAP)
    n_right[0]["gap"] = CENTER_GAP
    p_right[0]["gap"] = CENTER_GAP
    return n_half + n_right, n_cmfb, p_half + p_right, p_cmfb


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
    """Switch rows above the array, the hold and CMFB switches beside them, and their capacitors below."""
    main_n, n_cmfb, main_p, p_cmfb = top_switch_rows()
    xc, y0 = um(xc), um(y0)
    levels = switch_block_levels(y0, N_BAND, P_BAND, 3)
    yp = levels["yp"]
    half = len(main_n) // 2
    n_start = xc - row_width(0.15, main_n[:half]) - CENTER_GAP // 2
    p_start = xc - row_width(0.35, main_p[:half]) - CENTER_GAP // 2
    n_row = mos(drawing, "nfet_lvt", n_start / 1000, y0 / 1000, 0.15, main_n, reach=N_BAND / 1000)
    p_row = mos(drawing, "pfet_lvt", p_start / 1000, yp / 1000, 0.35, on_top(main_p), reach=P_BAND / 1000)
    right = max(n_row.bbox.x2, p_row.bbox.x2)
    left = min(n_row.bbox.x1, p_row.bbox.x1)
    cmfb_x = right + 6000
    n_cmfb = mos(drawing, "nfet_lvt", cmfb_x / 1000, y0 / 1000, 0.15, n_cmfb, reach=N_BAND / 1000)
    p_cmfb = mos(drawing, "pfet_lvt", cmfb_x / 1000, yp / 1000, 0.35, on_top(p_cmfb), reach=P_BAND / 1000)
    far_right = max(n_cmfb.bbox.x2, p_cmfb.bbox.x2)

    # place the capacitors between their trunks
    cap_top = y0 - 5600
    x = {"sumn": xc - 900, "sump": xc + 900, "topp": xc - 3300, "topn": xc + 3300,
         "vcm": left - 1500, "x2p": left - 3500, "vcm_r": right + 1500, "x2n": right + 3500}
    supply = {"vss": left - 5500, "vdd": left - 7500}
    x.update(cap_band(drawing, right + 4500, cap_top, [
        "holdp", (6.92, "holdp", "holdn"), "holdn", "x2p_r", (9.85, "x2p", "cmc"), "cmc",
        (9.85, "x2n", "cmc"), "x2n_r", "ctp", (5.62, "ctp", "cbp"), "cbp", "cbn", (5.62, "ctn", "cbn"), "ctn"]))
    join_cap(drawing, x[("holdp", "holdn")], x, "holdp", "holdn", "holdp", "holdn")
    join_cap(drawing, x[("x2p", "cmc")], x, "x2p", "cmc", "x2p_r", "cmc")
    join_cap(drawing, x[("x2n", "cmc")], x, "x2n", "cmc", "x2n_r", "cmc")
    join_cap(drawing, x[("ctp", "cbp")], x, "ctp", "cbp", "ctp", "cbp")
    join_cap(drawing, x[("ctn", "cbn")], x, "ctn", "cbn", "ctn", "cbn")
    cap_bottom = min(box.y1 for key, box in x.items() if isinstance(key, tuple))
    band_top = yp + P_BAND
    for name, position in list(x.items()):
        if isinstance(name, str):
            trunk(drawing, name.split("_")[0], position, cap_bottom, band_top)

    # leave room for the bias line, which the OTA's tail track picks up
    x.update(free_places([v for v in x.values() if isinstance(v, int)], ["nbias"], far_right + 1500, 500))

    # draw the source and drain tracks
    def tracks(row, levels_of, base, height, entries):
        for level, net, reach, window in entries:
            ends = [x.get(name, name) for name in reach]
            hline(drawing, net, extent(row, net, ends, window), base + levels_of[level], height)

    left_half, right_half = (left - 30000, xc), (xc, right)
    symmetric = [
        (0, "sumn", ["sumn"], left_half), (0, "sump", ["sump"], right_half),
        (1, "topp", ["topp"], left_half), (1, "topn", ["topn"], right_half),
        (2, "vcm", ["vcm", "vcm_r"], None),
        (3, "x2p", ["x2p"], left_half), (3, "x2n", ["x2n"], right_half)]
    tracks(n_row, N_LEVEL, y0, 500, symmetric)
    tracks(p_row, P_LEVEL, yp, 800, symmetric)
    cmfb = [(0, "ctp", ["ctp"], None), (1, "cbp", ["cbp"], None), (2, "vcm", ["vcm_r"], None),
            (3, "x2p", ["x2p_r"], None), (4, "x2n", ["x2n_r"], None), (5, "holdp", ["holdp"], None),
            (6, "holdn", ["holdn"], None), (7, "ctn", ["ctn"], None), (8, "cbn", ["cbn"], None),
            (9, "nbias", ["nbias"], None), (10, "cmc", ["cmc"], None)]
    tracks(n_cmfb, N_LEVEL, y0, 500, cmfb)
    tracks(p_cmfb, P_LEVEL, yp, 800, [entry for entry in cmfb if p_cmfb.of(entry[1])])
    trunk(drawing, "nbias", x["nbias"], y0, band_top)

    # add taps, wells and clock tracks
    gate_left = supply["vdd"] - 1500
    gate_right = far_right + 1000
    ptap, ntap = wells(drawing, (gate_left, gate_right), levels)
    clocks = {}
    for row, nets, base, step in ((n_row, ["p2", "p1", "reset"], y0 - 1100, -1000),
                                  (n_cmfb, ["p2", "p1", "reset"], y0 - 1100, -1000),
                                  (p_row, ["p2b", "p1b", "resetb"], levels["ptracks"], 1000),
                                  (p_cmfb, ["p2b", "p1b"], levels["ptracks"], 1000)):
        clocks.update(gate_tracks(drawing, row, nets, base, step, (gate_left, gate_right)))
    return dict(trunks=x, supply=supply, clocks=clocks, top=levels["top"], bottom=cap_bottom, ptap=ptap,
                ntap=ntap, band_top=band_top, x=xc, y0=y0)


def bottom_block(drawing, xc, y_top):
    """Sampling and bottom-plate switches on Cs2, below the array."""
    n_half = [dict(w=4, nets=["x1p", "botp"], gates=["p1d"]), dict(w=4, nets=["botp", "vcm"], gates=["p2d"])]
    p_half = [dict(w=8, nets=["x1p", "botp"], gates=["p1db"]), dict(w=8, nets=["botp", "vcm"], gates=["p2db"])]
    n_right, p_right = mirror(n_half, SWAP), mirror(p_half, SWAP)
    n_right[0]["gap"] = p_right[0]["gap"] = CENTER_GAP
    n_band, p_band = 4000, 8000
    xc = um(xc)
    y0 = um(y_top) - switch_block_levels(0, n_band, p_band, 2)["top"]
    levels = switch_block_levels(y0, n_band, p_band, 2)
    yp = levels["yp"]
    n_row = mos(drawing, "nfet_lvt", (xc - row_width(0.15, n_half) - CENTER_GAP // 2) / 1000, y0 / 1000, 0.15,
                n_half + n_right, reach=n_band / 1000)
    p_row = mos(drawing, "pfet_lvt", (xc - row_width(0.35, p_half) - CENTER_GAP // 2) / 1000, yp / 1000, 0.35,
                on_top(p_half + p_right), reach=p_band / 1000)
    left = min(n_row.bbox.x1, p_row.bbox.x1)
    right = max(n_row.bbox.x2, p_row.bbox.x2)
    x = {"botp": xc - 1500, "botn": xc + 1500, "vcm": left - 1500, "x1p": left - 3500,
         "vcm_r": right + 1500, "x1n": right + 3500}
    supply = {"vss": left - 5500, "vdd": right + 5500}
    for name, position in x.items():
        trunk(drawing, name.split("_")[0], position, y0, yp + p_band)
    for row, levels_of, base, height in ((n_row, N_LEVEL, y0, 500), (p_row, P_LEVEL, yp, 800)):
        entries = [(0, "botp", ["botp"], (left - 30000, xc)), (0, "botn", ["botn"], (xc, right + 30000)),
                   (1, "vcm", ["vcm", "vcm_r"], None),
                   (2, "x1p", ["x1p"], (left - 30000, xc)), (2, "x1n", ["x1n"], (xc, right + 30000))]
        for level, net, reach, window in entries:
            hline(drawing, net, extent(row, net, [x[name] for name in reach], window), base + levels_of[level], height)
    span = (supply["vss"] - 1500, supply["vdd"] + 1500)
    ptap, ntap = wells(drawing, span, levels)
    clocks = {}
    clocks.update(gate_tracks(drawing, n_row, ["p1d", "p2d"], y0 - 1100, -1000, span))
    clocks.update(gate_tracks(drawing, p_row, ["p1db", "p2db"], levels["ptracks"], 1000, span))
    return dict(trunks=x, supply=supply, clocks=clocks, bottom=y0 - 3100, top=levels["top"], ptap=ptap, ntap=ntap,
                x=xc)


def tie(drawing, row, net, strip):
    """Run every stripe of net in row on met1 into a tap strip beside the row."""
    for box in row.of(net):
        if strip.y1 > box.y2:
            drawing.wire("met1", net, Box(box.x1, box.y2 - 10, box.x2, strip.y1 + 10))
        else:
            drawing.wire("met1", net, Box(box.x1, strip.y2 - 10, box.x2, box.y1 + 10))


def ota_block(drawing, xc, y0, through):
    """Folded-cascode OTA: input pair in its guard ring with the enable switch and tail beside it,
    then the sinks, the NMOS cascodes, and the PMOS cascodes and sources in one well.

    through holds the trunks that come up from the switch block."""
    xc, y0 = um(xc), um(y0)
    x = dict(through)

    # draw the input pair, fingers A B B A between dummies
    dummy = dict(w=15, nets=["vss", "vss"], gates=["vss"])
    pair_islands = [dummy, dict(w=15, nets=["foldn", "common", "foldp", "common", "foldn"],
                                gates=["sump", "sumn", "sumn", "sump"], top="sumn", gap=300), dict(dummy, gap=300)]
    pair = mos(drawing, "nfet_lvt", (xc - row_width(0.5, pair_islands) // 2) / 1000, y0 / 1000, 0.5, pair_islands)
    guard = pair.bbox.grown(1100)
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

    # place the enable switch and the tail beside the guard ring
    enable = mos(drawing, "nfet", (x["sinkp"] + 2000) / 1000, y0 / 1000, 0.15,
                 [dict(w=10, nets=["common", "tail"], gates=["awake"])])
    tail = mos(drawing, "nfet", (enable.bbox.x2 + 1500) / 1000, y0 / 1000, 4,
               [dict(w=10, nets=["tail", "vss"] * 4, gates=["nbias"] * 7)])
    low_x = min(x["vss"], x["vdd"]) - 1500
    tail_tap = tap(drawing, Box(enable.bbox.x1, y0 + 10600, tail.bbox.x2, y0 + 11100), "p", "vss")
    tie(drawing, tail, "vss", tail_tap)
    rows = {"tail": [enable, tail], "vss": [pair, tail], "common": [pair, enable], "foldn": [pair], "foldp": [pair]}
    for net, level in (("tail", 500), ("vss", 2500), ("common", 4500), ("foldn", 6500), ("foldp", 8500)):
        xs = [edge for row in rows[net] for box in row.of(net) for edge in (box.x1, box.x2)]
        xs += [x[net]] if net in x else []
        hline(drawing, net, (min(xs) - 500, max(xs) + 500), y0 + level, 1000)
    right_x = max(tail.bbox.x2, x["nbias"] + 500, x["cmc"] + 500)
    low = gate_tracks(drawing, tail, ["nbias"], y0 - 2600, -1000, (low_x, right_x))
    low.update(gate_tracks(drawing, enable, ["awake"], y0 - 3600, -1000, (low_x, enable.bbox.x2)))

    # draw the sinks, halves interleaved
    y = guard.y2 + 2600
    nets = ["sinkn", "vss", "sinkp", "vss", "sinkn", "vss", "sinkp", "vss", "sinkn"]
    sinks = mos(drawing, "nfet", (xc - row_width(4, [dict(nets=nets, gates=["cmc"] * 8)]) // 2) / 1000, y / 1000, 4,
                [dict(w=10, nets=nets, gates=["cmc"] * 8)])
    sink_tap = tap(drawing, Box(low_x, y + 10600, sinks.bbox.x2, y + 11100), "p", "vss")
    tie(drawing, sinks, "vss", sink_tap)
    low.update(gate_tracks(drawing, sinks, ["cmc"], y - 1100, -1000, (low_x, right_x)))
    for net, level in (("sinkn", 300), ("sinkp", 1900), ("vss", 3500)):
        hline(drawing, net, extent(sinks, net, [x[net]]), y + level, 1000)
    y_sinks = y

    # draw the NMOS cascodes, drains A B B A
    y += 13200
    islands = [dict(w=15, nets=["sinkn", "x2n"], gates=["ncas"]),
               dict(w=15, nets=["x2p", "sinkp", "x2p"], gates=["ncas"] * 2),
               dict(w=15, nets=["x2n", "sinkn"], gates=["ncas"])]
    cascodes = mos(drawing, "nfet", (xc - row_width(1, islands) // 2) / 1000, y / 1000, 1, islands)
    tap(drawing, Box(low_x, y + 15600, cascodes.bbox.x2, y + 16100), "p", "vss")
    low.update(gate_tracks(drawing, cascodes, ["ncas"], y - 1100, -1000, (low_x, cascodes.bbox.x2)))
    for net, level in (("sinkn", 1000), ("sinkp", 4500), ("x2n", 8000), ("x2p", 11500)):
        hline(drawing, net, extent(cascodes, net, [x[net]]), y + level, 1000)
    top_nmos = y + 16100

    # draw the PMOS cascodes, drains A B B A
    y = top_nmos + 2200
    islands = [dict(w=30, nets=["foldn", "x2n"], gates=["pcas"]),
               dict(w=30, nets=["x2p", "foldp", "x2p"], gates=["pcas"] * 2),
               dict(w=30, nets=["x2n", "foldn"], gates=["pcas"])]
    pcascodes = mos(drawing, "pfet_lvt", (xc - row_width(1, islands) // 2) / 1000, y / 1000, 1, on_top(islands))
    for net, level in (("foldn", 1000), ("foldp", 6000), ("x2n", 11000), ("x2p", 16000)):
        hline(drawing, net, extent(pcascodes, net, [x[net]]), y + level, 1000)
    y_tap = y + 32100

    # draw the PMOS sources, interleaved around shared vdd
    y += 33300
    nets = ["foldn"]
    for index in range(8):
        nets += ["vdd", "foldp" if index % 2 == 0 else "foldn"]
    islands = [dict(w=20, nets=nets, gates=["pbias"] * 16)]
    sources = mos(drawing, "pfet_lvt", (xc - row_width(4, islands) // 2) / 1000, y / 1000, 4, on_top(islands))
    for net, level in (("foldn", 2000), ("foldp", 6000), ("vdd", 10000)):
        hline(drawing, net, extent(sources, net, [x[net]]), y + level, 1000)
    well_left = min(low_x, sources.bbox.x1, pcascodes.bbox.x1)
    well_right = max(sources.bbox.x2, pcascodes.bbox.x2)
    high = gate_tracks(drawing, pcascodes, ["pcas"], y - 2200, 1000, (well_left, pcascodes.bbox.x2))
    high.update(gate_tracks(drawing, sources, ["pbias"], y + 21100, 1000, (well_left, sources.bbox.x2)))
    for y1 in (top_nmos + 800, y_tap, y + 22100):
        tap(drawing, Box(well_left, y1, well_right, y1 + 500), "n", "vdd")

    # add well taps at the ends of the cascode row, whose 30 um fingers reach past the latch-up distance
    for x1 in (pcascodes.bbox.x1 - 1500, pcascodes.bbox.x2 + 1000):
        tap(drawing, Box(x1, top_nmos + 1700, x1 + 500, y_tap - 400), "n", "vdd")
        drawing.wire("met1", "vdd", Box(x1 + 85, top_nmos + 885, x1 + 415, y_tap + 415))
        drawing.box("nsdm", Box(x1 - 125, top_nmos + 675, x1 + 625, y_tap + 625))
    drawing.box("nwell", Box(well_left - 400, top_nmos + 400, well_right + 400, y + 23000))

    # join the rows with trunks
    reach = {"foldn": (y0, y + 20000), "foldp": (y0, y + 20000), "sinkn": (y_sinks, top_nmos),
             "sinkp": (y_sinks, top_nmos)}
    for net, (y1, y2) in reach.items():
        trunk(drawing, net, x[net], y1, y2)
    ends = {"vss": top_nmos, "vdd": y + 22600, "x2p": y - 3000, "x2n": y - 3000, "sump": pads["sump"].y2,
            "sumn": pads["sumn"].y2, "cmc": y_sinks - 1000, "nbias": y0 - 2600}
    return dict(x=x, ends=ends, low=low, high=high, bottom=y0 - 4100, top=y + 23000)


TOP_BUSES = ["sumn", "topp", "topn", "sump", "x2p", "x2n"]
BOTTOM_BUSES = ["botp", "botn"]


def draw(drawing):
    array = capacitor_array(drawing, 0, 0, TOP_BUSES, BOTTOM_BUSES, UNIT, PITCH, PATTERN, PLATES, SIDES, DUMMY_TAB)
    ring = array.ring
    xc = array.box.cx

    # place the top block over the middle channel, so the summing-node trunks run on down its lines
    bus_top = max(box.y2 for net, box in array.buses.items() if net in TOP_BUSES)
    top = top_block(drawing, xc / 1000, (bus_top + 24000) / 1000)
    for name in ("sumn", "sump", "topp", "topn", "x2p", "x2n", "x2p_r", "x2n_r"):
        net, x = name.split("_")[0], top["trunks"][name]
        bus = array.buses[net]
        trunk(drawing, net, x, bus.y1, top["bottom"] + 1000)
        hline(drawing, net, (min(bus.x1, x - 500), max(bus.x2, x + 500)), bus.y1, bus.height, "met3")

    # place the bottom block under the middle of the array
    bus_bottom = min(box.y1 for net, box in array.buses.items() if net in BOTTOM_BUSES)
    bottom = bottom_block(drawing, xc / 1000, (bus_bottom - 6000) / 1000)
    for net in ("botp", "botn"):
        trunk(drawing, net, bottom["trunks"][net], bottom["bottom"] + 3000, array.buses[net].y2)

    # place the OTA above the top block and continue its trunks up into it
    names = {"sumn": "sumn", "sump": "sump", "x2p": "x2p", "x2n": "x2n", "cmc": "cmc", "nbias": "nbias"}
    through = {net: top["trunks"][name] for net, name in names.items()}
    through.update(top["supply"])
    ota = ota_block(drawing, xc / 1000, (top["top"] + 5000) / 1000, through)
    for net, y2 in ota["ends"].items():
        trunk(drawing, net, through[net], top["band_top"] - 1000, y2)

    # run supply and vcm lanes above and below the array, joined down the left side
    upper = {net: bus_top + 1500 + index * 1500 for index, net in enumerate(("vss", "vdd", "vcm"))}
    lower = {net: bus_bottom - 2300 - index * 1500 for index, net in enumerate(("vdd", "vcm"))}
    side = {"vss": ring.x1 + 750, "vdd": ring.x1 - 2000, "vcm": ring.x1 - 4000}
    trunk(drawing, "vss", side["vss"], ring.y1, upper["vss"] + 800)
    for net in ("vdd", "vcm"):
        trunk(drawing, net, side[net], lower[net], upper[net] + 800)
    top_supply = dict(top["supply"], vcm=top["trunks"]["vcm"])
    for net, y in upper.items():
        hline(drawing, net, (side[net] - 500, top_supply[net] + 500), y, 800, "met3")
        trunk(drawing, net, top_supply[net], y, top["band_top"])
    bottom_supply = {"vdd": bottom["supply"]["vdd"], "vcm": bottom["trunks"]["vcm"]}
    for net, y in lower.items():
        hline(drawing, net, (side[net] - 500, bottom_supply[net] + 500), y, 800, "met3")
        trunk(drawing, net, bottom_supply[net], bottom["bottom"], y + 800)
    trunk(drawing, "vss", bottom["supply"]["vss"], bottom["bottom"], ring.y1 + 1000)

    # label the ports
    for block in (top, bottom):
        for net, track in block["clocks"].items():
            drawing.label("met2", net, track.x1 + 200, track.cy)
    for net in ("x2p", "x2n"):
        drawing.label("met4", net, top["trunks"][net], top["ntap"].y1)
    for net in ("x1p", "x1n"):
        drawing.label("met4", net, bottom["trunks"][net], bottom["ntap"].y1)
    for net in ("vss", "vdd", "vcm"):
        drawing.label("met4", net, side[net], upper[net] + 400)
    for net, track in list(ota["low"].items()) + list(ota["high"].items()):
        if net != "cmc":
            drawing.label("met2", net, track.x1 + 200, track.cy)
    return dict(array=array, top=top, bottom=bottom, ota=ota)


def main(argv):
    output = argv[1] if len(argv) > 1 else os.path.join("build", "gds", "sdm_integ2.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    drawing = Drawing(layout, "sdm_integ2")
    parts = draw(drawing)
    finish(drawing, output)
    return parts


if __name__ == "__main__":
    main(sys.argv)
