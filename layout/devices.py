# Drawing helpers for the integrator layouts

import os
import re
import sys

try:
    import klayout.db as db
except ImportError:
    sys.exit("layout: the klayout Python module is missing (pip install klayout)")

KIT = os.path.join(os.environ.get("PDK_ROOT", "(PDK_ROOT unset)"), "sky130A")
LAYER_TABLE = os.path.join(KIT, "libs.tech", "klayout", "tech", "sky130A.lyp")
GRID = 5


def um(value):
    """Micrometres to database units on the 5 nm grid."""
    return int(round(value * 1000 / GRID)) * GRID


def read_layers():
    """Layer numbers by name from the kit's KLayout layer table."""
    if not os.path.isfile(LAYER_TABLE):
        sys.exit(f"layout: the SKY130 kit is missing (no {LAYER_TABLE}); set PDK_ROOT")
    with open(LAYER_TABLE) as table:
        found = re.findall(r"<name>(\w+)\.(\w+) - (\d+)/(\d+)</name>", table.read())
    layers = {}
    for name, purpose, number, datatype in found:
        key = name if purpose == "drawing" else f"{name}.{purpose}"
        layers.setdefault(key, (int(number), int(datatype)))
    return layers


LAYERS = read_layers()

# cut sizes and spacings, and enclosures (least, and on one of two adjacent sides), from the kit's rules
CUTS = {
    "licon1": (170, 170),
    "mcon": (170, 190),
    "via": (150, 170),
    "via2": (200, 200),
    "via3": (200, 200),
}
LEVELS = ["li1", "met1", "met2", "met3", "met4"]
BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
ENCLOSURE = {
    "mcon": (30, 60),
    "via": (55, 85),
    "via2": (65, 85),
    "via3": (65, 90),
}


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def overlap(self, other):
        x1, y1, x2, y2 = max(self.x1, other.x1), max(self.y1, other.y1), min(self.x2, other.x2), min(self.y2, other.y2)
        return Box(x1, y1, x2, y2) if x1 < x2 and y1 < y2 else None

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) // 2 // GRID * GRID

    @property
    def cy(self):
        return (self.y1 + self.y2) // 2 // GRID * GRID


def row_of_cuts(length, size, space, margin):
    """Offsets of the cuts that fit in length with margin at both ends, centred on the grid."""
    count = (length - 2 * margin + space) // (size + space)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = (length - used) // 2 // GRID * GRID
    return [start + index * (size + space) for index in range(count)]


class Drawing:
    """A flat cell with net-tagged wires; vias are placed where like-named wires overlap."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wires = {level: [] for level in LEVELS}
        self.shapes = {level: [] for level in LEVELS}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, box, cell=None, net=None):
        (cell or self.cell).shapes(self.layer(name)).insert(db.Box(box.x1, box.y1, box.x2, box.y2))
        if name in self.shapes and cell is None:
            self.shapes[name].append((net, box))
        return box

    def wire(self, level, net, box):
        """A conductor that joins like-named conductors on the levels above and below."""
        self.box(level, box, net=net)
        self.wires[level].append((net, box))
        return box

    def clear(self, level, net, box, space):
        """True when box keeps space from every shape of another net on level (unnamed shapes count as other)."""
        grown, plate = box.grown(space), box.grown(1300)
        return not any(other != net and (plate if other is None else grown).overlap(shape)
                       for other, shape in self.shapes[level])

    def region(self, level, net):
        region = db.Region()
        for other, box in self.wires[level]:
            if other == net:
                region.insert(db.Box(box.x1, box.y1, box.x2, box.y2))
        return region.merged()

    def stack(self):
        """Join like-named wires two or more levels apart with patches on the levels between, where those are free."""
        blocked = []
        for low, high in ((1, 3), (2, 4), (1, 4)):
            nets = {net for net, _ in self.wires[LEVELS[low]]} & {net for net, _ in self.wires[LEVELS[high]]}
            between = LEVELS[low + 1:high]
            for net in sorted(nets):
                common = self.region(LEVELS[low], net) & self.region(LEVELS[high], net)
                for level in between:
                    common -= self.region(level, net)
                for polygon in common.each_merged():
                    box = polygon.bbox()
                    box = Box(box.left, box.bottom, box.right, box.top)
                    if min(box.width, box.height) < 330:
                        continue
                    if all(self.clear(level, net, box, 300) for level in between):
                        for level in between:
                            self.wire(level, net, box)
                    else:
                        blocked.append((net, LEVELS[low], LEVELS[high], box))
        return blocked

    def cuts(self, name, box, margin_x, margin_y, cell=None):
        size, space = CUTS[name]
        xs = row_of_cuts(box.width, size, space, margin_x)
        ys = row_of_cuts(box.height, size, space, margin_y)
        for x in xs:
            for y in ys:
                self.box(name, Box(box.x1 + x, box.y1 + y, box.x1 + x + size, box.y1 + y + size), cell)
        return len(xs) * len(ys)

    def via_array(self, name, box, cell=None):
        """Cuts in an overlap, with the larger enclosure on the longer side."""
        least, adjacent = ENCLOSURE[name]
        size = CUTS[name][0]
        if box.width >= size + 2 * adjacent and box.height >= size + 2 * adjacent:
            return self.cuts(name, box, adjacent, adjacent, cell)
        if box.width >= box.height:
            return self.cuts(name, box, adjacent, least, cell)
        return self.cuts(name, box, least, adjacent, cell)

    def label(self, level, net, x, y):
        number, _ = LAYERS[level]
        self.cell.shapes(self.layout.layer(number, 5)).insert(db.Text(net, x, y))

    def connect(self):
        """Place the vias where wires of one net overlap on adjacent levels."""
        missed = []
        for lower, upper in zip(LEVELS, LEVELS[1:]):
            name = BETWEEN[(lower, upper)]
            for net in {net for net, _ in self.wires[lower]} & {net for net, _ in self.wires[upper]}:
                common = self.region(lower, net) & self.region(upper, net)
                for polygon in common.each_merged():
                    for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                        box = part.bbox()
                        box = Box(box.left, box.bottom, box.right, box.top)
                        if self.via_array(name, box) == 0:
                            missed.append((net, lower, box))
        return missed


# Devices
KINDS = {
    "nfet": ("nsdm", False),
    "nfet_lvt": ("nsdm", True),
    "pfet_lvt": ("psdm", True),
}
SOURCE_DRAIN = 290
BAR = 550
ENDCAP = 150


class Row:
    def __init__(self):
        self.stripes = []
        self.bars = []
        self.diffusion = []

    def of(self, net):
        return [box for name, box in self.stripes if name == net]

    @property
    def bbox(self):
        boxes = self.diffusion + [box for _, _, box in self.bars]
        return Box(min(b.x1 for b in boxes), min(b.y1 for b in boxes), max(b.x2 for b in boxes), max(b.y2 for b in boxes))


def contact_column(drawing, region, net, low=None, high=None):
    """Licons, li1, mcons and a registered met1 stripe down a source or drain."""
    drawing.cuts("licon1", region, (region.width - 170) // 2 // GRID * GRID, 60)
    count = len(row_of_cuts(region.height, 170, 170, 60))
    first = region.y1 + row_of_cuts(region.height, 170, 170, 60)[0]
    top = first + count * 340 - 170
    li = Box(region.cx - 85, first - 80, region.cx + 85, top + 80)
    drawing.box("li1", li)
    drawing.cuts("mcon", Box(region.cx - 130, li.y1, region.cx + 130, li.y2), 45, 60)
    low = region.y1 if low is None else low
    high = region.y2 if high is None else high
    metal = Box(region.cx - 130, min(li.y1, low - 20), region.cx + 130, max(li.y2, high + 20))
    return drawing.wire("met1", net, metal)


def gate_bar(drawing, x1, x2, yc, net):
    """Poly bar with contacts, li1 and a registered met1 bar, centred at yc."""
    if x2 - x1 < 330:
        middle = (x1 + x2) // 2
        x1, x2 = middle - 165, middle + 165
    poly = drawing.box("poly", Box(x1, yc - 165, x2, yc + 165))
    xs = row_of_cuts(poly.width, 170, 170, 80)
    first, last = x1 + xs[0], x1 + xs[-1] + 170
    for x in xs:
        drawing.box("licon1", Box(x1 + x, yc - 85, x1 + x + 170, yc + 85))
    drawing.box("npc", Box(first - 100, yc - 185, last + 100, yc + 185))
    li = drawing.box("li1", Box(first - 100, yc - 85, last + 100, yc + 85))
    metal = Box(li.x1 - 60, yc - 145, li.x2 + 60, yc + 145)
    drawing.cuts("mcon", Box(li.x1, yc - 85, li.x2, yc + 85), 0, 0)
    return drawing.wire("met1", net, metal)


def row_width(length, islands, gap=600, sd=SOURCE_DRAIN):
    length = um(length)
    return sum(len(island["gates"]) * (length + sd) + sd + island.get("gap", gap) for island in islands) - \
        islands[0].get("gap", gap)


def mos(drawing, kind, x0, y0, length, islands, gap=600, sd=SOURCE_DRAIN, reach=0):
    """A row of diffusion islands on one baseline, each a list of source/drain nets and gate nets.

    A finger whose gate is the island's 'top' net joins a poly bar above the diffusion; every
    other finger joins a bar below, one bar for each net. An island may set its own kind of the
    same polarity and its own gap before it."""
    row = Row()
    length = um(length)
    x = um(x0)
    band = max([um(reach)] + [um(island["w"]) for island in islands])
    base = um(y0)
    runs = []
    for number, island in enumerate(islands):
        if number:
            x += island.get("gap", gap)
        width = um(island["w"])
        y0 = base + band - width if "top" in island else base
        nets, gates = island["nets"], island["gates"]
        assert len(nets) == len(gates) + 1
        pitch = length + sd
        end = x + len(gates) * pitch + sd
        diffusion = drawing.box("diff", Box(x, y0, end, y0 + width))
        row.diffusion.append(diffusion)
        low_vt = KINDS[island.get("kind", kind)][1]
        if low_vt and runs and runs[-1][0] == number - 1:
            runs[-1] = (number, Box(runs[-1][1].x1, min(runs[-1][1].y1, y0), end, max(runs[-1][1].y2, y0 + width)))
        elif low_vt:
            runs.append((number, diffusion))
        for index, net in enumerate(nets):
            region = Box(x + index * pitch, y0, x + index * pitch + sd, y0 + width)
            row.stripes.append((net, contact_column(drawing, region, net, base, base + band)))
        runs_of = {"top": [], "bottom": []}
        for index, gate in enumerate(gates):
            side = "top" if gate == island.get("top") else "bottom"
            left = x + sd + index * pitch
            low = y0 - BAR if side == "bottom" else y0 - ENDCAP
            high = y0 + width + BAR if side == "top" else y0 + width + ENDCAP
            drawing.box("poly", Box(left, low, left + length, high))
            if runs_of[side] and runs_of[side][-1][0] == gate:
                runs_of[side][-1][2] = left
            else:
                runs_of[side].append([gate, left, left])
        for side, spans in runs_of.items():
            yc = y0 - BAR if side == "bottom" else y0 + width + BAR
            for gate, first, last in spans:
                row.bars.append((gate, side, gate_bar(drawing, first, last + length, yc, gate)))
        x = end
    box = Box(row.diffusion[0].x1, min(d.y1 for d in row.diffusion), row.diffusion[-1].x2, max(d.y2 for d in row.diffusion))
    drawing.box(KINDS[kind][0], box.grown(125))
    for _, run in runs:
        drawing.box("lvtn", run.grown(180))
    return row


def tap(drawing, box, kind, net, full=False):
    """Substrate (p) or well (n) tap with contacts up to a registered met1 strip."""
    drawing.box("tap", box)
    drawing.box("psdm" if kind == "p" else "nsdm", box.grown(125))
    margin_x, margin_y = (120, 60) if box.width >= box.height else (60, 120)
    drawing.cuts("licon1", box, margin_x, margin_y)
    xs = row_of_cuts(box.width, 170, 170, margin_x)
    ys = row_of_cuts(box.height, 170, 170, margin_y)
    li = Box(box.x1 + xs[0] - 80, box.y1 + ys[0] - 80, box.x1 + xs[-1] + 250, box.y1 + ys[-1] + 250)
    li = box if full else li
    drawing.box("li1", li)
    metal = li.grown(-20) if min(li.width, li.height) > 330 and not full else li
    if full:
        drawing.cuts("mcon", metal, *((150, 60) if box.width >= box.height else (60, 150)))
    else:
        drawing.cuts("mcon", metal, 60, 60)
    return drawing.wire("met1", net, metal)


def ring(drawing, box, kind, net, width=500):
    """Guard ring of taps just inside box."""
    sides = [Box(box.x1, box.y1, box.x2, box.y1 + width), Box(box.x1, box.y2 - width, box.x2, box.y2),
             Box(box.x1, box.y1 + width, box.x1 + width, box.y2 - width),
             Box(box.x2 - width, box.y1 + width, box.x2, box.y2 - width)]
    return [tap(drawing, side, kind, net, full=True) for side in sides]


def poly_resistor(drawing, x, y, width, length, low, high):
    """sky130_fd_pr__res_high_po running up from (x, y): body of width x length um between two
    contact heads; returns the met1 pads of its low and high ends."""
    x, y, width, length = um(x), um(y), um(width), um(length)
    head = 2080
    poly = drawing.box("poly", Box(x, y - head, x + width, y + length + head))
    drawing.box("poly.res", Box(x, y, x + width, y + length))
    marker = poly.grown(200)
    if marker.width < 1270:
        marker = marker.grown((1270 - marker.width + 2 * GRID) // 2 // GRID * GRID, 0)
    drawing.box("rpm", marker)
    drawing.box("psdm", marker)
    drawing.box("npc", poly.grown(100))
    count = max((width - 330 + 180) // 360, 1)
    span = count * 190 + (count - 1) * 170
    start = x + (width - span) // 2 // GRID * GRID
    pads = []
    for y1, y2, net in ((y - 2000, y, low), (y + length, y + length + 2000, high)):
        for index in range(count):
            drawing.box("licon1", Box(start + index * 360, y1, start + index * 360 + 190, y2))
        li = drawing.box("li1", Box(start - 80, y1 - 80, start + span + 80, y2 + 80))
        metal = Box(li.x1 - 30, li.y1, li.x2 + 30, li.y2)
        drawing.cuts("mcon", Box(li.x1, li.y1, li.x2, li.y2), 30, 60)
        pads.append(drawing.wire("met1", net, metal))
    return pads


# Capacitors
def mim_cell(drawing, size):
    """A sky130_fd_pr__cap_mim_m3_1 of size x size um: capm on a met3 plate, via3 to met4.

    The top plate is contacted along two sides only, because Magic counts met4 over capm as
    met4-to-met3 overlap and fringe, which adds about 4% to a unit under a full met4 sheet."""
    name = f"mim_{size:.3f}".replace(".", "p")
    found = drawing.layout.cell(name)
    if found:
        return found
    cell = drawing.layout.create_cell(name)
    side = um(size)
    capm = drawing.box("capm", Box(0, 0, side, side), cell)
    drawing.box("met3", capm.grown(140), cell)
    for x in (140, side - 340):
        drawing.box("met4", Box(x - 65, 75, x + 265, side - 75), cell)
        drawing.cuts("via3", Box(x, 140, x + 200, side - 140), 0, 0, cell)
    return cell


def place(drawing, cell, x, y):
    drawing.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
    for level in ("met3", "met4"):
        for box in db.Region(cell.begin_shapes_rec(drawing.layer(level))).each_merged():
            box = box.bbox()
            drawing.shapes[level].append((None, Box(box.left + x, box.bottom + y, box.right + x, box.top + y)))


# Rows and wires
def mirror(islands, swap):
    """The other half of a differential row: islands in reverse order, nets swapped by swap and reversed."""
    flipped = []
    for island in reversed(islands):
        copy = dict(island, nets=[swap.get(net, net) for net in reversed(island["nets"])],
                    gates=[swap.get(gate, gate) for gate in reversed(island["gates"])])
        if "top" in island:
            copy["top"] = swap.get(island["top"], island["top"])
        copy.pop("gap", None)
        flipped.append(copy)
    return flipped


def on_top(islands):
    return [dict(island, top=island["gates"][0]) for island in islands]


def extent(row, net, extra=(), window=None):
    """x range over the stripes of net in row (inside window) and the extra x values."""
    xs = [x for box in row.of(net) for x in (box.x1, box.x2)
          if window is None or window[0] <= box.cx <= window[1]] + [um(x) if isinstance(x, float) else x for x in extra]
    return min(xs), max(xs)


def hline(drawing, net, xs, y, height, level="met2"):
    return drawing.wire(level, net, Box(xs[0], y, xs[1], y + height))


def trunk(drawing, net, x, y1, y2, width=1000, level="met4"):
    return drawing.wire(level, net, Box(x - width // 2, y1, x + width // 2, y2))


def gate_tracks(drawing, row, nets, y, step, xs):
    """Clock tracks beside a row (below for step < 0, above for step > 0), with a met1 jog from each bar."""
    tracks = {}
    for index, net in enumerate(nets):
        near = y + step * index
        box = Box(xs[0], near, xs[1], near + (500 if step > 0 else -500))
        tracks[net] = drawing.wire("met2", net, box)
    for net, side, bar in row.bars:
        track = tracks[net]
        if step < 0:
            drawing.wire("met1", net, Box(bar.cx - 130, track.y1, bar.cx + 130, bar.y1 + 10))
        else:
            drawing.wire("met1", net, Box(bar.cx - 130, bar.y2 - 10, bar.cx + 130, track.y2))
    return tracks


def interleaved(first, second, shared, count):
    """Regions of a row whose drains alternate first, second around shared sources, two fingers each."""
    nets = [shared]
    for index in range(count):
        nets += [first if index % 2 == 0 else second, shared]
    return nets


def pairs(sources, drains, count):
    """Islands of two fingers, source-drain-source, alternating between two devices."""
    return [dict(nets=[sources[index % 2], drains[index % 2], sources[index % 2]]) for index in range(count)]


def free_places(taken, wanted, start, step, width=1000, space=500):
    """Centres for wanted trunks from start outward by step, clear of the taken centres."""
    found, x = [], start
    while len(found) < len(wanted):
        if all(abs(x - other) >= width + space for other in taken + found):
            found.append(x)
        x += step
    return dict(zip(wanted, found))


def crowded(drawing, levels=("met3", "met4"), space=300):
    """Pairs of wires of different nets that come closer than space, for a quick look before DRC."""
    found = []
    for level in levels:
        wires = sorted(drawing.wires[level], key=lambda item: item[1].x1)
        for index, (net, box) in enumerate(wires):
            grown = box.grown(space)
            for other, shape in wires[index + 1:]:
                if shape.x1 >= grown.x2:
                    break
                if other != net and grown.overlap(shape):
                    found.append((level, net, other, shape))
    return found


def finish(drawing, output):
    """Report crowded wires, add the via stacks and vias, and write the GDS."""
    name = drawing.cell.name
    for level, net, other, box in crowded(drawing):
        print(f"{name}: {net} and {other} meet on {level} near {box.x1 / 1000:.3f}, {box.y1 / 1000:.3f}")
    blocked = drawing.stack()
    missed = drawing.connect()
    for net, low, high, box in blocked:
        print(f"{name}: no room for a via stack of {net} ({low} to {high}) at {box.x1 / 1000:.3f}, {box.y1 / 1000:.3f}")
    for net, level, box in missed:
        print(f"{name}: no via fits on {net} ({level}) at {box.x1 / 1000:.3f}, {box.y1 / 1000:.3f}")
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    drawing.layout.write(output)
    print(f"{name}: wrote {output}")


def tapped_width(length, segments, gap=2000, column=500):
    """Width of a tapped row, tap columns included."""
    return sum(row_width(length, islands) for islands in segments) + (len(segments) + 1) * column + \
        len(segments) * (gap - column)


def tapped(drawing, kind, x0, y0, length, segments, net, gap=2000, reach=0, column=500):
    """A row of segments, each a list of islands on one band, with a tap column at both ends and in
    every gap between segments, to keep tall diffusion within the latch-up distance of a tap.

    Returns one Row for all segments, whose bounding box takes in the columns."""
    band = max([reach] + [island["w"] for islands in segments for island in islands])
    side = (gap - column) // 2
    row = Row()
    x = um(x0)
    well = "p" if KINDS[kind][0] == "nsdm" else "n"
    for islands in segments + [None]:
        # stop short of the band's edges, so the implant keeps its spacing to a tap row beside the band
        strip = Box(x, um(y0) + 100, x + column, um(y0) + um(band) - 100)
        tap(drawing, strip, well, net)
        row.diffusion.append(strip)
        if islands is None:
            break
        x += column + side
        part = mos(drawing, kind, x / 1000, y0, length, islands, reach=band)
        row.stripes += part.stripes
        row.bars += part.bars
        row.diffusion += part.diffusion
        x += row_width(length, islands) + side
    return row

# Common-centroid capacitor arrays
RING_GAP = 1300
RING = 1500
BUS = 1000
BUS_PITCH = 1600


class Array:
    pass


def capacitor_array(drawing, x0, y0, top_buses, bottom_buses, unit_size, unit_pitch, pattern, plates, sides, dummy_tab):
    """Sampling and integrating capacitors of both sides as one common-centroid array of equal units
    inside a ring of dummies.

    unit_size and unit_pitch are the unit's plate side and pitch in um; pattern holds a row of
    letters for each row of units, plates the (top, bottom) nets of each letter, and sides, for
    each column, the side on which each letter's lines run ("AL BR": A left, B right); dummy_tab
    is the width in nm that a dummy unit's tabs to the ring leave out at each end.

    Each unit brings its bottom plate out on a met3 tab to a met2 line and its top plate on a met4
    tab to a met4 line, both in the channel on its own side; the lines end on met3 buses above and
    below the array."""
    unit = mim_cell(drawing, unit_size)
    plate = um(unit_size) + 280
    pitch = um(unit_pitch)
    columns, rows = len(pattern[0]) + 2, len(pattern) + 2
    x0, y0 = um(x0), um(y0)
    array = Array()
    array.box = Box(x0, y0, x0 + (columns - 1) * pitch + plate, y0 + (rows - 1) * pitch + plate)
    inner = array.box.grown(RING_GAP)
    outer = inner.grown(RING)
    for box in (Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
                Box(outer.x1, outer.y1, inner.x1, outer.y2), Box(inner.x2, outer.y1, outer.x2, outer.y2)):
        drawing.wire("met3", "vss", box)
    array.ring = outer

    # place the bus stacks above and below
    array.buses = {}
    for index, net in enumerate(top_buses):
        y = outer.y2 + 500 + index * BUS_PITCH
        array.buses[net] = Box(outer.x1, y, outer.x2, y + BUS)
    for index, net in enumerate(bottom_buses):
        y = outer.y1 - 500 - index * BUS_PITCH
        array.buses[net] = Box(outer.x1, y - BUS, outer.x2, y)
    spans = {}

    # place the units; each active one takes its plates out on tabs to its own channel
    for row in range(rows):
        for column in range(columns):
            x, y = x0 + column * pitch, y0 + row * pitch
            place(drawing, unit, x + 140, y + 140)
            if 0 < row < rows - 1 and 0 < column < columns - 1:
                letter = pattern[row - 1][column - 1]
                top, bottom = plates[letter]
                side = dict((entry[0], entry[1]) for entry in sides[column - 1].split())[letter]
                edge = x if side == "L" else x + plate
                outward = -1 if side == "L" else 1
                drawing.wire("met3", bottom, Box(edge - outward * 140, y + 2000, edge + outward * 500, y + 5000))
                drawing.wire("met4", top, Box(edge - outward * 1000, y + plate - 5000, edge + outward * 1800, y + plate - 2000))
                _, low, high = spans.get((column, side), (letter, y, y))
                spans[(column, side)] = (letter, min(low, y), max(high, y))
            else:
                dummy(drawing, x, y, plate, row, column, rows, columns, inner, outer, dummy_tab)

    # run the channel lines to the buses
    array.lines = []
    for (column, side), (letter, low, high) in spans.items():
        top, bottom = plates[letter]
        x = x0 + column * pitch
        edge = x if side == "L" else x + plate
        outward = -1 if side == "L" else 1
        xs2 = sorted((edge, edge + outward * 500))
        xs4 = sorted((edge + outward * 800, edge + outward * 1800))
        drawing.wire("met4", top, Box(xs4[0], low + plate - 5000, xs4[1], array.buses[top].y2))
        array.lines.append((top, "met4", xs4))
        if array.buses[bottom].y1 > array.box.y2:
            drawing.wire("met2", bottom, Box(xs2[0], low + 2000, xs2[1], array.buses[bottom].y2))
        else:
            drawing.wire("met2", bottom, Box(xs2[0], array.buses[bottom].y1, xs2[1], high + 5000))
        array.lines.append((bottom, "met2", xs2))

    # trim the buses to their lines
    for net, box in array.buses.items():
        xs = [x for name, _, pair in array.lines if name == net for x in pair]
        array.buses[net] = drawing.wire("met3", net, Box(min(xs) - 500, box.y1, max(xs) + 500, box.y2))
    return array


def dummy(drawing, x, y, plate, row, column, rows, columns, inner, outer, dummy_tab):
    """Tie a dummy unit's plates together and to the vss ring."""
    if row in (0, rows - 1):
        upward = row == rows - 1
        plate_edge = y + plate if upward else y
        tab3 = Box(x + dummy_tab, plate_edge, x + plate - dummy_tab, inner.y2 if upward else inner.y1)
        tab4 = Box(x + 140, plate_edge - (2000 if upward else -2000), x + plate - 140, outer.y2 if upward else outer.y1)
    else:
        rightward = column == columns - 1
        plate_edge = x + plate if rightward else x
        tab3 = Box(plate_edge, y + dummy_tab, inner.x2 if rightward else inner.x1, y + plate - dummy_tab)
        tab4 = Box(plate_edge - (2000 if rightward else -2000), y + dummy_tab, outer.x2 if rightward else outer.x1,
                   y + plate - dummy_tab)
    drawing.box("met3", tab3, net="vss")
    drawing.wire("met4", "vss", tab4)
