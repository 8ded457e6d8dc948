#!/usr/bin/env python3
import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
KLAYOUT_TECH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KLAYOUT_TECH / "python"), str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

GRID = 0.005

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [VIA1, VIA2, VIA3, VIA4]
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

# via1 to via4: cut, space, and the metal beyond a cut at its ends
VIA_SIZE = 0.19
VIA_SPACE = 0.22
VIA_END = 0.05


def snap(value):
    return round(value / GRID) * GRID


def up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


@dataclasses.dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


# schematic sizes

@dataclasses.dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict

    def length(self, key):
        value = self.params[key]
        scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
        return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


def read_schematic(path):
    """Instances of one subcircuit file, by name without the leading x."""
    instances = {}
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        instances[words[0][1:].lower()] = Instance(words[0][1:].lower(), plain[:-1], plain[-1], params)
    return instances


# kit pcells

class Kit:
    """Kit PCells drawn by KLayout, copied into gdstk cells."""

    def __init__(self, library):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.library = library
        self.cells = {}

    def cell(self, kind, **params):
        key = kind + "_" + "_".join(f"{name}{value}" for name, value in sorted(params.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        if key in self.cells:
            return self.cells[key]
        pcell = self.layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"no pcell {kind}")
        result = gdstk.Cell(key)
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            shapes = pcell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_box() or shape.is_polygon() or shape.is_path():
                    polygon = shape.polygon.transformed(shapes.trans())
                    points = [(point.x * 1e-3, point.y * 1e-3) for point in polygon.each_point_hull()]
                    result.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
                shapes.next()
        self.library.add(result)
        self.cells[key] = result
        return result


def shapes_on(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append(Box(x0, y0, x1, y1))
    return boxes


# drawing

class Drawing:
    """A top cell with its wiring, and the pieces of each net that wires can land on."""

    def __init__(self, name, library):
        self.cell = gdstk.Cell(name)
        library.add(self.cell)
        self.taps = {}
        self.owner = None
        self.owned = []

    def rect(self, layer, box):
        box = Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty shape on {layer}: {box}")
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=layer[1]))
        if self.owner is not None:
            self.owned.append((layer, box, self.owner))
        return box

    def place(self, child, x, y, mirror=False):
        """A reference at (x, y), or one mirrored about the y axis through x."""
        if mirror:
            self.cell.add(gdstk.Reference(child, (snap(x), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(child, (snap(x), snap(y))))

    def tap(self, net, layer, box):
        self.taps.setdefault(net, []).append((layer, box))

    def cuts(self, layer, box, size=VIA_SIZE, space=VIA_SPACE):
        """An array of cuts centred in the box."""
        columns = max(1, int((box.width - size) // (size + space)) + 1)
        rows = max(1, int((box.height - size) // (size + space)) + 1)
        x0 = snap(box.cx - (columns * size + (columns - 1) * space) / 2)
        y0 = snap(box.cy - (rows * size + (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * (size + space)
                y = y0 + j * (size + space)
                self.rect(layer, Box(x, y, x + size, y + size))

    def via(self, lower, box):
        """Cuts from lower metal to the next one up, over the box, with both metals around them."""
        level = METALS.index(lower)
        self.cuts(CUTS[level], box.grown(-VIA_END))
        for metal in METALS[level:level + 2]:
            least = 0.09 if metal == METAL1 else 0.144
            grow = max(0.0, up((least / box.width - box.height) / 2 + 0.01))
            self.rect(metal, box.grown(0, grow))

    def stack(self, lower, upper, box):
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.via(METALS[level], box)

    def label(self, net, layer, box):
        self.rect(PIN[layer], box)
        self.cell.add(gdstk.Label(net, (snap(box.cx), snap(box.cy)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def column(self, net, x, width, y0=None, y1=None, layer=METAL3):
        """A vertical wire on Metal3 that lands on every tap of its net that it crosses."""
        box = Box(x - width / 2, 0, x + width / 2, 0)
        hits = []
        for tap_layer, tap in self.taps.get(net, []):
            if tap.x0 <= box.x0 + 1e-6 and tap.x1 >= box.x1 - 1e-6 and tap_layer in METALS[:METALS.index(layer) + 1]:
                if (y0 is None or tap.y1 >= y0 - 1e-6) and (y1 is None or tap.y0 <= y1 + 1e-6):
                    hits.append((tap_layer, tap))
        if not hits:
            raise ValueError(f"column {net} at {x} lands on nothing")
        bottom = min(tap.y0 for _, tap in hits) if y0 is None else y0
        top = max(tap.y1 for _, tap in hits) if y1 is None else y1
        for tap_layer, tap in hits:
            if tap_layer != layer:
                self.stack(tap_layer, layer, Box(box.x0, tap.y0, box.x1, tap.y1))
        wire = self.rect(layer, Box(box.x0, bottom, box.x1, top))
        self.tap(net, layer, wire)
        return wire

    def bar(self, net, y, height, x0=None, x1=None, layer=METAL4):
        """A horizontal wire on Metal4 between the Metal3 taps of its net that it crosses between x0 and x1."""
        box = Box(0, y - height / 2, 0, y + height / 2)
        lower = METALS[METALS.index(layer) - 1]
        hits = [tap for tap_layer, tap in self.taps.get(net, []) if tap_layer == lower
                and tap.y0 <= box.y0 + 1e-6 and tap.y1 >= box.y1 - 1e-6
                and (x0 is None or tap.x0 >= x0 - 1e-6) and (x1 is None or tap.x1 <= x1 + 1e-6)]
        if len(hits) < 2:
            raise ValueError(f"bar {net} at {y} joins fewer than two wires")
        for tap in hits:
            self.via(lower, Box(tap.x0, box.y0, tap.x1, box.y1))
        wire = self.rect(layer, Box(min(tap.x0 for tap in hits), box.y0, max(tap.x1 for tap in hits), box.y1))
        self.tap(net, layer, wire)
        return wire


# transistor rows

@dataclasses.dataclass
class Finger:
    gate: str
    drain: str
    source: str
    side: str


class Row:
    """One kit MOS PCell of many fingers whose gates, sources and drains are wired finger by finger.

    Each stripe net gets a Metal2 band over the active area and each gate net a poly
    bar above or below it, which Metal3 columns reach later.
    """

    GATE_GAP = 0.18
    BAR = 0.40
    CONTACT = 0.16

    def __init__(self, drawing, kit, kind, width, length, fingers, x, y, bands, align="left", start=None,
                 gate_gap=GATE_GAP, tab=0.0):
        self.drawing = drawing
        self.gate_gap = gate_gap
        self.tab = tab
        self.width = width
        self.length = length
        self.fingers = fingers
        count = len(fingers)
        self.pcell = kit.cell(kind, w=f"{width * count:.3f}u", l=f"{length:.3f}u", ng=count)
        active = max(shapes_on(self.pcell, ACTIV), key=lambda box: box.width * box.height)
        x -= {"left": 0, "centre": active.width / 2, "right": active.width}[align]
        self.x = snap(x - active.x0)
        self.y = snap(y - active.y0)
        drawing.place(self.pcell, self.x, self.y)
        self.active = active.moved(self.x, self.y)
        stripes = {(box.x0, box.y0, box.x1, box.y1) for box in shapes_on(self.pcell, METAL1)}
        self.stripes = [Box(*box).moved(self.x, self.y) for box in sorted(stripes)]
        gates = sorted({(box.x0, box.x1) for box in shapes_on(self.pcell, GATPOLY)})
        self.gates = [(x0 + self.x, x1 + self.x) for x0, x1 in gates]
        if len(self.stripes) != count + 1 or len(self.gates) != count:
            raise RuntimeError(f"unexpected {kind} pcell: {len(self.stripes)} stripes, {len(self.gates)} gates")

        try:
            self.nets = self.stripe_nets(start)
        except ValueError:
            if start is not None:
                raise
            self.nets = self.stripe_nets(self.fingers[0].drain)
        self.bands = {}
        self.bars = {}
        if bands is not None:
            self.draw_bands(bands)
        self.draw_gates()

    def stripe_nets(self, start):
        left = start or self.fingers[0].source
        nets = [left]
        for finger in self.fingers:
            if left == finger.source:
                left = finger.drain
            elif left == finger.drain:
                left = finger.source
            else:
                raise ValueError(f"stripe {len(nets) - 1} is {left}, finger joins {finger.drain} and {finger.source}")
            nets.append(left)
        return nets

    def draw_bands(self, order):
        """Metal2 bands over the active area, from the bottom in the order given.

        Nets grouped in a tuple share one band, each over its own stretch of stripes.
        """
        count = len(order)
        gap = 0.30
        height = max(0.30, (self.active.height - 0.20 - (count - 1) * gap) / count)
        bottom = self.active.cy - (count * height + (count - 1) * gap) / 2
        for index, group in enumerate(order):
            group = (group,) if isinstance(group, str) else group
            y0 = snap(bottom + index * (height + gap))
            y1 = snap(y0 + height)
            pieces = []
            for stripe, net in zip(self.stripes, self.nets):
                if net not in group:
                    continue
                pad = Box(stripe.cx - 0.105, y0, stripe.cx + 0.105, y1)
                self.drawing.cuts(VIA1, pad.grown(0, -VIA_END))
                self.drawing.rect(METAL1, pad.grown(0, max(0.0, up((0.09 / pad.width - pad.height) / 2 + 0.005))))
                if pieces and pieces[-1][0] == net:
                    pieces[-1][2] = stripe.cx
                else:
                    pieces.append([net, stripe.cx, stripe.cx])
            for position, (net, x0, x1) in enumerate(pieces):
                grow = max(0.15, (0.8 - (x1 - x0)) / 2)
                low, high = x0 - grow, x1 + grow
                if position:
                    low = max(low, pieces[position - 1][2] + 0.36)
                if position + 1 < len(pieces):
                    high = min(high, pieces[position + 1][1] - 0.36)
                if low > x0 - 0.15 or high < x1 + 0.15:
                    raise ValueError(f"band pieces of {net} and its neighbours are too close")
                band = self.drawing.rect(METAL2, Box(low, y0, high, y1))
                self.drawing.tap(net, METAL2, band)
                self.bands.setdefault(net, []).append(band)
        missing = set(self.nets) - set(self.bands)
        if missing:
            raise ValueError(f"stripes without a band: {sorted(missing)}")

    def draw_gates(self):
        """Poly bars that join the fingers of each gate net, with contacts and Metal1 over them."""
        spans = {}
        for index, finger in enumerate(self.fingers):
            items = spans.setdefault(finger.side, [])
            if items and items[-1][2] == finger.gate:
                items[-1][3].append(index)
            else:
                items.append([None, None, finger.gate, [index]])
        for items in spans.values():
            for item in items:
                item[0] = self.gates[item[3][0]][0]
                item[1] = self.gates[item[3][-1]][1]
        for side, items in spans.items():
            items.sort()
            if self.tab:
                items[0][0] = min(items[0][0], self.active.x0) - self.tab
                items[-1][1] = max(items[-1][1], self.active.x1) + self.tab
            for item in items:
                item[0] -= max(0.0, 0.07 - (self.length - self.CONTACT) / 2)
                item[1] += max(0.0, 0.07 - (self.length - self.CONTACT) / 2)
                if item[1] - item[0] < 0.5:
                    item[0], item[1] = (item[0] + item[1]) / 2 - 0.25, (item[0] + item[1]) / 2 + 0.25
            for before, after in zip(items, items[1:]):
                if after[0] - before[1] < 0.2:
                    raise ValueError(f"gate bars {before[2]} and {after[2]} overlap on the {side}")
            for x0, x1, net, indices in items:
                if side == "top":
                    edge = self.active.y1 + self.gate_gap
                    bar = Box(x0, edge + self.gate_gap, x1, edge + self.gate_gap + self.BAR)
                    reach = [Box(self.gates[i][0], self.active.y1 + self.GATE_GAP - 0.01, self.gates[i][1], bar.y0) for i in indices]
                else:
                    edge = self.active.y0 - self.gate_gap
                    bar = Box(x0, edge - self.gate_gap - self.BAR, x1, edge - self.gate_gap)
                    reach = [Box(self.gates[i][0], bar.y1, self.gates[i][1], self.active.y0 - self.GATE_GAP + 0.01) for i in indices]
                self.drawing.rect(GATPOLY, bar)
                for box in reach:
                    self.drawing.rect(GATPOLY, box)
                for i in indices:
                    centre = (self.gates[i][0] + self.gates[i][1]) / 2
                    half = self.CONTACT / 2
                    self.drawing.rect(CONT, Box(centre - half, bar.cy - half, centre + half, bar.cy + half))
                metal = self.drawing.rect(METAL1, bar.grown(0, -0.05))
                self.drawing.tap(net, METAL1, metal)
                self.bars.setdefault(net, []).append(metal)


def fingers(pattern, devices):
    """Fingers from a pattern of device letters, each letter a (gate, drain, source, side)."""
    return [Finger(*devices[letter]) for letter in pattern]


class Strip:
    """A substrate or well tie along x, with a Metal2 strap over it."""

    def __init__(self, drawing, kit, kind, net, x0, x1, y0, height=1.0):
        cell = kit.cell(kind, w=f"{x1 - x0:.3f}u", l=f"{height:.3f}u")
        drawing.place(cell, x0, y0)
        metal = max(shapes_on(cell, METAL1), key=lambda box: box.width * box.height).moved(x0, y0)
        strap = Box(metal.x0, metal.y0, metal.x1, metal.y1)
        drawing.cuts(VIA1, strap.grown(-0.06, -VIA_END - 0.01), space=0.29)
        drawing.rect(METAL2, strap)
        drawing.tap(net, METAL2, strap)
        self.strap = strap


def mim(drawing, kit, side, x, y):
    """A square cap_cmim with its lower left MIM corner at (x, y)."""
    cell = kit.cell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u")
    drawing.place(cell, x, y)


def top_plate(drawing, tab, island):
    """A TopMetal1 tab from a MIM top plate out to a Metal5 island, with TopVia1 cuts between them."""
    drawing.rect(TOPMETAL1, tab)
    drawing.rect(METAL5, island)
    drawing.cuts(TOPVIA1, Box(island.x0, island.y0 + 1.1, island.x1, island.y1).grown(-0.45), size=0.42, space=0.42)


ROW_SPACE = 0.42
TIE_SPACE = 0.45


def row_height(width):
    """Active height plus both gate bars and the space to the next row."""
    return width + 2 * (Row.GATE_GAP * 2 + Row.BAR) + ROW_SPACE


def draw_ota1(kit, library, schematic):
    sizes = read_schematic(schematic)
    drawing = Drawing("nicbuf_ota1", library)

    def finger(name):
        device = sizes[name]
        return snap(device.length("w") / int(device.params["ng"])), device.length("l")

    def count(name):
        return int(sizes[name].params["ng"])

    left, right = -33.5, 33.5

    # substrate ties and the bias mirror rows
    y = 0.0
    ties = [Strip(drawing, kit, "ptap1", "vss", left, right, y)]
    y += 1.0 + TIE_SPACE + Row.GATE_GAP * 2 + Row.BAR

    width, length = finger("mtail")
    tail_units = count("mtail") // 4
    mirror = {}
    for name, middle in (("a", "nbias"), ("b", "sleep")):
        devices = {
            "d": ("vss", "vss", "vss", "bottom"),
            "c": ("nbias", "cmtailp", "vss", "top"),
            "e": ("nbias", "cmtailn", "vss", "top"),
            "t": ("nbias", "tail", "vss", "top"),
            "m": ("nbias", middle, "vss", "top"),
        }
        pattern = "d" + "c" * (count("mctp") // 2) + "t" * tail_units + "m" * 2 + "t" * tail_units + "e" * (count("mctn") // 2) + "d"
        mirror[name] = Row(drawing, kit, "nmos", width, length, fingers(pattern, devices), 0, y,
                           ["vss", ("cmtailp", "tail", middle, "cmtailn")], align="centre")
        y += row_height(width)

    # input pair, common centroid in two rows
    y += TIE_SPACE - ROW_SPACE
    ties.append(Strip(drawing, kit, "ptap1", "vss", left, right, y))
    y += 1.0 + TIE_SPACE + Row.GATE_GAP * 2 + Row.BAR
    width, length = finger("m1p")
    segment = count("m1p") // 4
    pair = []
    # the end dummies have gate, drain and source on tail, which lvs drops
    for order, dummy_side, bands in (("abba", "bottom", ["firstp", "tail", "firstn"]), ("baab", "top", ["firstn", "tail", "firstp"])):
        devices = {
            "a": ("inp", "firstp", "tail", "top"),
            "b": ("inn", "firstn", "tail", "bottom"),
            "d": ("tail", "tail", "tail", dummy_side),
        }
        pattern = "d" + "".join(letter * segment for letter in order) + "d"
        pair.append(Row(drawing, kit, "nmos", width, length, fingers(pattern, devices), 0, y, bands, align="centre"))
        y += row_height(width)

    # output sinks, cmfb pairs, cmo diode and its discharge
    # each side's sinks in two rows, one above the other
    sinks = {}
    for side, sign in (("p", -1), ("n", 1)):
        width, length = finger("mn" + side)
        devices = {"s": ("cmi", "out" + side, "vss", "top"), "d": ("vss", "vss", "vss", "bottom")}
        pattern = "d" + "s" * (count("mn" + side) // 2) + "d"
        sinks[side] = [Row(drawing, kit, "nmos", width, length, fingers(pattern, devices), sign * 17.0, y + level * row_height(width),
                           ["vss", "out" + side], align="right" if sign < 0 else "left") for level in range(2)]
    cmfb = {}
    for side, sign in (("p", -1), ("n", 1)):
        width, length = finger("mcs" + side)
        devices = {"s": ("out" + side, "cmsense", "cmtail" + side, "top"), "r": ("vcm", "cmref", "cmtail" + side, "bottom")}
        pattern = "s" * count("mcs" + side) + "r" * count("mcr" + side)
        cmfb[side] = Row(drawing, kit, "nmos", width, length, fingers(pattern if sign < 0 else pattern[::-1], devices),
                         sign * 7.0, y, ["cmtail" + side, ("cmsense", "cmref")], align="right" if sign < 0 else "left")
    width, length = finger("mncm")
    cmo_diode = Row(drawing, kit, "nmos", width, length, fingers("m" * count("mncm"), {"m": ("cmo", "cmo", "vss", "top")}),
                    -2.5, y, ["vss", "cmo"], align="right")
    width, length = finger("mdis")
    discharge = Row(drawing, kit, "nmos", width, length, fingers("m", {"m": ("sleep", "cmo", "vss", "bottom")}),
                    4.0, y, ["cmo", "vss"], start="cmo")
    y += row_height(sinks["p"][0].active.height) + row_height(max(row.active.height for row in (*sinks["p"], *cmfb.values())))
    y += TIE_SPACE - ROW_SPACE
    ties.append(Strip(drawing, kit, "ptap1", "vss", left, right, y))
    y += 1.0

    # pmos rows in one well
    well_bottom = y + 1.0
    y = well_bottom + 0.5
    ties.append(Strip(drawing, kit, "ntap1", "vdd", left, right, y))
    y += 1.0 + TIE_SPACE + Row.GATE_GAP * 2 + Row.BAR

    width, length = finger("mop")
    devices = {"o": ("firstp", "outp", "vdd", "top"), "n": ("firstn", "outn", "vdd", "top"), "d": ("vdd", "vdd", "vdd", "bottom")}
    # four rows, two of them with end dummies, give each side an even count of fingers
    quarter = count("mop") // 4
    outputs = []
    for pattern, start in 2 * (("o" * (quarter + 1) + "n" * (quarter + 1), "outp"), ("d" + "o" * quarter + "n" * quarter + "d", "vdd")):
        outputs.append(Row(drawing, kit, "pmos", width, length, fingers(pattern, devices), 0, y,
                           ["vdd", ("outp", "outn")], align="centre", start=start))
        y += row_height(width)
        if len(outputs) == 2:
            y += TIE_SPACE - ROW_SPACE
            Strip(drawing, kit, "ntap1", "vdd", left, right, y)
            y += 1.0 + TIE_SPACE + Row.GATE_GAP * 2 + Row.BAR

    width, length = finger("mlp")
    devices = {"a": ("firstcm", "firstp", "vdd", "top"), "b": ("firstcm", "firstn", "vdd", "top"), "d": ("vdd", "vdd", "vdd", "bottom")}
    units = count("mlp") // 8
    loads = []
    for index in range(4):
        order = "ab" if index % 2 == 0 else "ba"
        pattern = "d" + "".join(letter * 2 for letter in order * units) + "d"
        bands = ["vdd", *("first" + {"a": "p", "b": "n"}[letter] for letter in order)]
        loads.append(Row(drawing, kit, "pmos", width, length, fingers(pattern, devices), 0, y, bands, align="centre"))
        y += row_height(width)
        if index == 1:
            y += TIE_SPACE - ROW_SPACE
            ties.append(Strip(drawing, kit, "ntap1", "vdd", left, right, y))
            y += 1.0 + TIE_SPACE + Row.GATE_GAP * 2 + Row.BAR

    # cross-coupled pair and the bias diode
    width, length = finger("mxp")
    cross = {
        "p": Row(drawing, kit, "pmos", width, length, fingers("x" * count("mxp"), {"x": ("firstn", "firstp", "vdd", "top")}),
                 left + 2.0, y, ["vdd", "firstp"], start="vdd"),
        "n": Row(drawing, kit, "pmos", width, length, fingers("x" * count("mxn"), {"x": ("firstp", "firstn", "vdd", "top")}),
                 right - 2.0, y, ["vdd", "firstn"], align="right", start="firstn"),
    }
    width, length = finger("mpib")
    devices = {"i": ("ib", "ib", "vdd", "top"), "n": ("ib", "nbias", "vdd", "top"), "d": ("vdd", "vdd", "vdd", "bottom")}
    quarter = count("mpib") // 2
    bias = Row(drawing, kit, "pmos", width, length, fingers("d" + "i" * quarter + "n" * 2 * quarter + "i" * quarter + "d", devices),
               0, y, ["vdd", "ib", "nbias"], align="centre")
    y += row_height(max(cross["p"].active.height, bias.active.height))

    # cmfb loads and the wake-up source
    width, length = finger("mpcs")
    devices = {
        "s": ("cmsense", "cmsense", "vdd", "top"),
        "m": ("cmsense", "cmo", "vdd", "top"),
        "r": ("cmref", "cmref", "vdd", "bottom"),
        "d": ("vdd", "vdd", "vdd", "bottom"),
    }
    units = count("mpcs") // 4
    pattern = "d" + "".join(letter * 2 for letter in "sm" * units + "r" * 2 * units + "ms" * units) + "d"
    diodes = Row(drawing, kit, "pmos", width, length, fingers(pattern, devices), 0, y,
                 ["vdd", "cmsense", "cmo", "cmref"], align="centre")
    width, length = finger("mwake")
    wake = Row(drawing, kit, "pmos", width, length, fingers("w", {"w": ("vss", "sleep", "vdd", "top")}),
               diodes.active.x1 + 4.0, y + 2.0, [("vdd", "sleep")])
    y += row_height(diodes.active.height) + TIE_SPACE - ROW_SPACE
    ties.append(Strip(drawing, kit, "ntap1", "vdd", left, right, y))
    y += 1.0
    drawing.rect(NWELL, Box(left - 1.0, well_bottom, right + 1.0, y + 0.5))
    top = y + 0.5

    # wiring of the transistor rows, n side mirrored from p
    column = drawing.column
    # both cross-coupling jumpers span the axis on metal4, so firstn's runs higher
    jumper = {"p": cross["n"].bars["firstp"][0].cy, "n": cross["p"].bars["firstn"][0].cy + 0.66}
    for sign, side, other in ((-1, "p", "n"), (1, "n", "p")):
        for x in (20.5, 9.5):
            column("vss", sign * x, 0.5, y1=ties[1].strap.y1)
        column("vss", sign * 33.0, 0.5, y1=ties[2].strap.y1)
        column("tail", sign * 15.0, 0.5)
        column("tail", sign * 32.12, 0.4, y0=pair[0].active.y0 - 1.0)
        column("cmtail" + side, sign * 30.36, 0.5, y1=cmfb[side].bands["cmtail" + side][0].cy + 0.25)
        column("cmtail" + side, sign * 9.5, 0.5, y0=cmfb[side].active.y0)
        drawing.bar("cmtail" + side, cmfb[side].bands["cmtail" + side][0].cy, 0.5)
        column("first" + side, sign * 6.0, 0.5, y1=jumper[side] + 0.15)
        column("out" + side, sign * 19.2, 0.5, y1=top + 0.9)
        column("out" + side, sign * 10.25, 0.4, y0=cmfb[side].active.y1, y1=outputs[-1].active.y1)
        column("cmsense", sign * 9.6, 0.4)
        column("cmref", sign * 8.03, 0.4, y0=cmfb[side].bands["cmref"][0].y0, y1=diodes.bands["cmref"][0].cy + 0.25)
        column("cmref", sign * 2.0, 0.4, y0=diodes.active.y0 - 1.0)
        column("vcm", sign * 8.03, 0.4, y1=cmfb[side].active.y0)
        column("vdd", sign * 11.0, 0.4, y0=diodes.active.y0 - 1.0, y1=diodes.active.y1)
        column("cmi", sign * 24.0, 0.5)
        for x in (29.0, 21.0):
            column("vss", sign * x, 0.5, y0=sinks[side][0].active.y0 - 1.0, y1=ties[2].strap.y1)
        column("first" + side, sign * 25.8, 0.5, y0=cross[side].active.y0)
        column("first" + other, sign * 26.5, 0.5, y0=cross[side].active.y1, y1=jumper[other] + 0.15)
        column("vdd", sign * 28.0, 0.5, y0=ties[3].strap.y0)
        column("vdd", sign * 17.0, 0.5, y0=ties[3].strap.y0, y1=ties[4].strap.y1)
        column("vdd", sign * 4.8, 0.5, y0=ties[4].strap.y0, y1=ties[5].strap.y1)
    drawing.bar("cmref", diodes.bands["cmref"][0].cy, 0.5)
    drawing.bar("vcm", cmfb["p"].bars["vcm"][0].cy, 0.3)
    drawing.bar("cmi", sinks["p"][0].bars["cmi"][0].cy, 0.3)
    drawing.bar("firstp", cross["p"].bands["firstp"][0].cy, 0.5)
    drawing.bar("firstn", cross["n"].bands["firstn"][0].cy, 0.5)
    drawing.bar("firstp", jumper["p"], 0.3)
    drawing.bar("firstn", jumper["n"], 0.3)

    column("nbias", 0.0, 0.5, y1=mirror["a"].bars["nbias"][0].y1)
    column("nbias", -1.0, 0.5, y0=mirror["a"].bars["nbias"][0].y0)
    column("sleep", 0.0, 0.5, y0=mirror["b"].active.y0, y1=wake.bands["sleep"][0].y1)
    column("sleep", discharge.bars["sleep"][0].cx, 0.3, y0=pair[1].active.cy - 0.25)
    drawing.bar("sleep", pair[1].active.cy, 0.5, x0=-0.5)
    column("sleep", wake.bands["sleep"][0].cx, 0.5)
    drawing.bar("sleep", wake.bands["sleep"][0].cy, 0.3, x0=-0.5)
    column("cmo", -3.53, 0.5, y0=discharge.bands["cmo"][0].y0)
    column("cmo", discharge.bands["cmo"][0].cx - 0.2, 0.3, y1=discharge.active.y1)
    drawing.bar("cmo", discharge.bands["cmo"][0].cy, 0.3, x1=discharge.bands["cmo"][0].cx)
    column("vss", -4.3, 0.4, y0=cmo_diode.active.y0, y1=ties[2].strap.y1)
    column("vss", discharge.bands["vss"][0].cx + 0.2, 0.3, y0=discharge.active.y0, y1=ties[2].strap.y1)
    column("vss", 21.0, 0.5, y0=ties[2].strap.y0, y1=wake.bars["vss"][0].y1)
    column("vdd", wake.bands["vdd"][0].cx, 0.5, y0=wake.active.y0, y1=ties[5].strap.y1)
    column("ib", 2.5, 0.5)
    column("inp", -3.0, 0.5)
    column("inn", 3.0, 0.5)
    column("firstcm", 1.0, 0.5, y1=top + 0.5)

    # miller and sense capacitors, zero and sense resistors
    ccomp = sizes["ccompp"].length("w")
    csense = sizes["csensep"].length("w")
    cap_bottom = top + 2.0
    ccomp_plate = cap_bottom + ccomp + 0.6
    csense_bottom = ccomp_plate + 1.2
    csense_plate = csense_bottom + csense + 0.6
    rsense = sizes["rsensep"]
    rzero = sizes["rzerop"]
    sense_bottom = top + 1.6
    for sign, side in ((-1, "p"), (1, "n")):
        near = 1.2 if sign > 0 else -1.2 - ccomp
        mim(drawing, kit, ccomp, near, cap_bottom)
        tab = Box(sign * 19.2 - 0.5, top + 0.1, sign * 19.2 + 0.5, cap_bottom)
        drawing.rect(METAL5, tab)
        drawing.stack(METAL3, METAL5, Box(sign * 19.2 - 0.25, top + 0.2, sign * 19.2 + 0.25, top + 0.9))

        island = Box(sign * 18.5 - 1.5, ccomp_plate + 0.6, sign * 18.5 + 1.5, ccomp_plate + 3.6)
        top_plate(drawing, Box(island.x0, cap_bottom + ccomp - 2.0, island.x1, island.y1), island)
        drawing.stack(METAL3, METAL5, Box(island.cx - 0.25, island.y0 + 0.1, island.cx + 0.25, island.y0 + 0.9))
        rzero_cell = kit.cell("rppd", w=f"{rzero.length('w'):.3f}u", l=f"{rzero.length('l'):.3f}u", b=0)
        rzero_y = island.y1 + 1.5
        drawing.place(rzero_cell, sign * 18.5 - rzero.length("w") / 2, rzero_y)
        heads = sorted(shapes_on(rzero_cell, METAL1), key=lambda box: box.y0)
        lower = heads[0].moved(sign * 18.5 - rzero.length("w") / 2, rzero_y)
        upper = heads[-1].moved(sign * 18.5 - rzero.length("w") / 2, rzero_y)
        drawing.stack(METAL1, METAL3, Box(island.cx - 0.25, lower.y0, island.cx + 0.25, lower.y1))
        drawing.rect(METAL3, Box(island.cx - 0.25, island.y0 + 0.1, island.cx + 0.25, lower.y1))
        drawing.label("zero" + side, METAL3, Box(island.cx - 0.25, island.y1 - 0.5, island.cx + 0.25, island.y1))
        drawing.stack(METAL1, METAL4, Box(island.cx - 0.25, upper.y0, island.cx + 0.25, upper.y1))
        drawing.rect(METAL4, Box(min(island.cx - 0.25, sign * 6.0), upper.y0, max(island.cx + 0.25, sign * 6.0), upper.y1))
        drawing.stack(METAL3, METAL4, Box(sign * 6.0 - 0.25, upper.y0, sign * 6.0 + 0.25, upper.y1))

        near = 2.2 if sign > 0 else -2.2 - csense
        mim(drawing, kit, csense, near, csense_bottom)
        island = Box(sign * 6.0 - 1.5, csense_plate + 0.6, sign * 6.0 + 1.5, csense_plate + 3.6)
        top_plate(drawing, Box(island.x0, csense_bottom + csense - 2.0, island.x1, island.y1), island)
        drawing.stack(METAL3, METAL5, Box(island.cx - 0.25, island.y0 + 0.1, island.cx + 0.25, island.y0 + 0.9))
        column("first" + side, sign * 6.0, 0.5, y0=cross["p"].active.y1, y1=island.y0 + 0.9)
        middle = csense_bottom + csense / 2
        tab = Box(min(sign * 1.6, sign * 0.3), middle - 0.5, max(sign * 1.6, sign * 0.3), middle + 0.5)
        drawing.rect(METAL5, tab)
        drawing.stack(METAL4, METAL5, tab.grown(-0.1))

        rsense_cell = kit.cell("rppd", w=f"{rsense.length('w'):.3f}u", l=f"{rsense.length('l'):.3f}u", b=0)
        x = sign * (ccomp + 4.0) - rsense.length("w") / 2
        drawing.place(rsense_cell, x, sense_bottom)
        heads = sorted(shapes_on(rsense_cell, METAL1), key=lambda box: box.y0)
        lower = heads[0].moved(x, sense_bottom)
        upper = heads[-1].moved(x, sense_bottom)
        drawing.stack(METAL1, METAL4, lower)
        drawing.rect(METAL4, Box(min(lower.x0, sign * 6.0 - 0.25), lower.y0, max(lower.x1, sign * 6.0 + 0.25), lower.y1))
        drawing.stack(METAL3, METAL4, Box(sign * 6.0 - 0.25, lower.y0, sign * 6.0 + 0.25, lower.y1))
        drawing.stack(METAL1, METAL4, upper)
        drawing.rect(METAL4, Box(min(upper.x0, 0.0), upper.y0, max(upper.x1, 0.0), upper.y1))
        sense_head = upper

    drawing.rect(METAL4, Box(-1.3, middle - 0.4, 1.3, middle + 0.4))
    drawing.tap("firstcm", METAL3, drawing.rect(METAL3, Box(-0.25, top - 0.2, 0.25, sense_head.y1)))
    drawing.rect(METAL4, Box(-0.25, top - 0.2, 1.25, top + 0.5))
    drawing.stack(METAL3, METAL4, Box(0.75, top - 0.2, 1.25, top + 0.5))
    drawing.stack(METAL3, METAL4, Box(-0.25, top - 0.2, 0.25, top + 0.5))
    drawing.stack(METAL3, METAL4, Box(-0.25, middle - 0.4, 0.25, middle + 0.4))
    drawing.stack(METAL3, METAL4, Box(-0.25, sense_head.y0, 0.25, sense_head.y1))

    # ports in the order of the subcircuit, then the nets that benches probe
    def on_column(net, x, y):
        wires = [tap for layer, tap in drawing.taps[net] if layer == METAL3 and tap.x0 <= x <= tap.x1 and tap.y0 <= y <= tap.y1]
        wire = wires[0]
        drawing.label(net, METAL3, Box(wire.x0, max(wire.y0, y - 0.25), wire.x1, min(wire.y1, y + 0.25)))

    on_column("inp", -3.0, pair[1].active.cy)
    on_column("inn", 3.0, pair[0].active.cy)
    on_column("outp", -19.2, top)
    on_column("outn", 19.2, top)
    on_column("cmo", -3.53, 60.0)
    on_column("cmi", -24.0, sinks["p"][0].bars["cmi"][0].cy)
    on_column("ib", 2.5, bias.bars["ib"][0].cy)
    on_column("vcm", -8.03, cmfb["p"].bars["vcm"][0].cy)
    drawing.label("vdd", METAL2, Box(-1.0, ties[5].strap.y0, 1.0, ties[5].strap.y1))
    drawing.label("vss", METAL2, Box(-1.0, ties[0].strap.y0, 1.0, ties[0].strap.y1))
    on_column("firstp", -6.0, 50.0)
    on_column("firstn", 6.0, 50.0)
    on_column("firstcm", 0.0, top + 5.0)
    on_column("tail", -15.0, pair[0].bands["tail"][0].cy)
    on_column("nbias", -1.0, 60.0)
    on_column("cmsense", -9.6, 60.0)
    on_column("cmref", -8.03, 60.0)
    on_column("cmtailp", -30.36, 20.0)
    on_column("cmtailn", 30.36, 20.0)
    on_column("sleep", 0.0, 60.0)
    return drawing.cell


# placement and routing of the buffer and bias cells

STUB = 0.26
SPACE = 0.21
TRACK = 0.3
TRACK_PITCH = 1.0
TRUNK = 0.5
TRUNK_PITCH = 1.5
TAB = 1.0
SEGMENT_GAP = 2.6
MIM_MARGIN = 0.6


@dataclasses.dataclass
class Segment:
    kind: str
    width: float
    length: float
    pattern: str
    devices: dict
    start: str = None


@dataclasses.dataclass
class Pin:
    net: str
    layer: tuple
    box: Box
    fixed: bool


def distance(a, b):
    dx = max(0.0, b.x0 - a.x1, a.x0 - b.x1)
    dy = max(0.0, b.y0 - a.y1, a.y0 - b.y1)
    return math.hypot(dx, dy)


class Floor:
    """Rows of devices stacked upwards with channels between them, trunks at both sides, ties and wells.

    Every stripe, gate bar and resistor head rises on a Metal3 stub to its net's Metal4 track in the
    next channel, and each track runs out to its net's Metal3 trunk at the side of the cell. A local
    net stays in its channel and has no trunk.
    """

    def __init__(self, drawing, kit, sides):
        self.drawing = drawing
        self.kit = kit
        self.sides = sides
        self.y = 0.0
        self.reach = []
        self.straps = []
        self.ties = []
        self.wells = []
        self.extent = [0.0, 0.0]
        self.trunks = {}
        self.stubs = {}

    def side(self, net, x):
        return self.sides.get(net) or ("left" if x < 0 else "right")

    def widen(self, x0, x1):
        self.extent = [min(self.extent[0], x0), max(self.extent[1], x1)]

    def active_width(self, segment):
        count = len(segment.pattern)
        cell = self.kit.cell(segment.kind, w=f"{segment.width * count:.3f}u", l=f"{segment.length:.3f}u", ng=count)
        return max(shapes_on(cell, ACTIV), key=lambda box: box.width * box.height).width

    def tie(self, kind):
        self.y += TIE_SPACE
        self.ties.append((kind, "vss" if kind == "ptap1" else "vdd", self.y))
        self.y += 1.0 + TIE_SPACE

    def well(self, begin):
        if begin:
            self.wells.append([self.y, None])
        else:
            self.wells[-1][1] = self.y

    def strip(self, segments, gap=SEGMENT_GAP, channel=True):
        """Segments side by side, centred on the cell's axis, each a kit pcell; returns the rows."""
        gate_gaps = [0.5 if segment.width < 0.6 else Row.GATE_GAP for segment in segments]
        zone = max(2 * value + Row.BAR for value in gate_gaps) + 0.2
        middle = self.y + zone + max(segment.width for segment in segments) / 2
        widths = [self.active_width(segment) for segment in segments]
        x = -(sum(widths) + gap * (len(segments) - 1)) / 2
        rows = []
        for segment, width, gate_gap in zip(segments, widths, gate_gaps):
            rows.append(Row(self.drawing, self.kit, segment.kind, segment.width, segment.length,
                            fingers(segment.pattern, segment.devices), x, middle - segment.width / 2, None,
                            start=segment.start, gate_gap=gate_gap, tab=TAB))
            x += width + gap
        self.widen(rows[0].active.x0 - TAB - 1.0, rows[-1].active.x1 + TAB + 1.0)
        self.y = middle + max(segment.width for segment in segments) / 2 + zone
        if channel:
            self.channel(rows)
        return rows

    def channel(self, below=(), above=(), base=None, pins_below=(), pins_above=()):
        """Stubs from every stripe, gate bar and extra pin of the rows below and above to one
        metal4 track a net between them; returns the tracks."""
        def row_pins(rows, rising):
            pins = []
            for row in rows:
                banded = getattr(row, "banded", ())
                for stripe, net in zip(row.stripes, row.nets):
                    if net not in banded:
                        pins.append(Pin(net, METAL1, Box(stripe.cx - STUB / 2, stripe.cy - 0.15, stripe.cx + STUB / 2, stripe.cy + 0.15), True))
                for net in banded:
                    # one metal2 band along the channel's edge of the row, in place of a stub a stripe
                    y = row.active.y1 - 0.3 if rising else row.active.y0 + 0.3
                    xs = [stripe.cx for stripe, each in zip(row.stripes, row.nets) if each == net]
                    self.drawing.owner = net
                    for x in xs:
                        pad = Box(x - STUB / 2, y - 0.15, x + STUB / 2, y + 0.15)
                        self.drawing.rect(METAL1, pad.grown(0, 0.03))
                        self.drawing.cuts(VIA1, pad)
                    band = self.drawing.rect(METAL2, Box(min(xs) - STUB / 2, y - 0.15, max(xs) + STUB / 2, y + 0.15))
                    self.drawing.owner = None
                    pins.append(Pin(net, METAL2, band, False))
                for net, bars in row.bars.items():
                    pins += [Pin(net, METAL1, bar, False) for bar in bars]
            return pins

        pins = [(pin, True) for pin in row_pins(below, True) + list(pins_below)]
        pins += [(pin, False) for pin in row_pins(above, False) + list(pins_above)]
        if base is None:
            base = max(pin.box.y1 for pin, rising in pins if rising) + 0.6

        # nets reached only from below get the lowest tracks, then those reached from both sides,
        # then those reached only from above, so that stubs from opposite sides never overlap
        spans, rises = {}, {}
        for pin, rising in pins:
            span = spans.setdefault(pin.net, [pin.box.x0, pin.box.x1])
            span[0], span[1] = min(span[0], pin.box.x0), max(span[1], pin.box.x1)
            rises.setdefault(pin.net, set()).add(rising)
        track_of, count = {}, 0
        for category in ({True}, {True, False}, {False}):
            order = []
            for net, (x0, x1) in spans.items():
                if rises[net] != category:
                    continue
                side = self.side(net, (x0 + x1) / 2)
                low = -math.inf if side in ("left", "both") else x0
                high = math.inf if side in ("right", "both") else x1
                order.append((low, high, net))
            order.sort(key=lambda item: (item[0], item[1]))
            ends = []
            for low, high, net in order:
                for index, end in enumerate(ends):
                    if end + 1.0 < low:
                        ends[index] = high
                        track_of[net] = count + index
                        break
                else:
                    track_of[net] = count + len(ends)
                    ends.append(high)
            count += len(ends)

        def centre(net):
            return base + TRACK_PITCH * track_of[net] + TRACK / 2

        def reach(pin, x, rising):
            if rising:
                return Box(x - STUB / 2, pin.box.cy - 0.3, x + STUB / 2, centre(pin.net) + TRACK / 2)
            return Box(x - STUB / 2, centre(pin.net) - TRACK / 2, x + STUB / 2, pin.box.cy + 0.3)

        taken = []
        fillers = []

        def clear(net, box):
            """Whether a stub fits; a stub of the same net closer than the spacing gets a filler between them."""
            joins = []
            for other_net, other in taken:
                gap = distance(box, other)
                if gap >= SPACE - 1e-6 or (other_net == net and gap <= 1e-6):
                    continue
                if other_net != net:
                    return False
                y0, y1 = max(box.y0, other.y0), min(box.y1, other.y1)
                if y1 - y0 < 0.3:
                    return False
                joins.append(Box(min(box.x1, other.x1), y0, max(box.x0, other.x0), y1))
            for join in joins:
                if any(distance(join, other) < SPACE - 1e-6 for other_net, other in taken if other_net != net):
                    return False
            fillers.extend((net, join) for join in joins)
            return True

        stubs = []
        for pin, rising in sorted(pins, key=lambda item: not item[0].fixed):
            if pin.fixed:
                candidates = [pin.box.cx]
            else:
                low, high = pin.box.x0 + STUB / 2, pin.box.x1 - STUB / 2
                steps = int(round((high - low) / GRID))
                candidates = [snap(low + GRID * step) for step in range(steps + 1)]
                if self.side(pin.net, pin.box.cx) == "right":
                    candidates.reverse()
            for x in candidates:
                box = reach(pin, x, rising)
                if clear(pin.net, box):
                    taken.append((pin.net, box))
                    stubs.append((pin, x, rising))
                    break
            else:
                blockers = sorted({net for net, other in taken if net != pin.net and distance(reach(pin, candidates[0], rising), other) < SPACE})
                raise ValueError(f"no room for a stub of {pin.net} at {pin.box.cx:.2f}, {pin.box.cy:.2f}, blocked by {', '.join(blockers)}")
        taken.extend(fillers)
        for net, join in fillers:
            self.drawing.owner = net
            self.drawing.rect(METAL3, join)
            self.drawing.owner = None
        spans = {}
        for pin, x, _ in stubs:
            span = spans.setdefault(pin.net, [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)

        cuts = {}
        for pin, x, rising in stubs:
            net = pin.net
            self.drawing.owner = net
            pad = Box(x - STUB / 2, pin.box.cy - 0.15, x + STUB / 2, pin.box.cy + 0.15)
            if pin.layer == METAL1:
                self.drawing.rect(METAL1, pad.grown(0, 0.03))
                self.drawing.cuts(VIA1, pad)
                self.drawing.rect(METAL2, pad.grown(0, 0.13))
            self.drawing.cuts(VIA2, pad)
            if rising:
                stub = self.drawing.rect(METAL3, Box(pad.x0, pad.y0, pad.x1, centre(net) + TRACK / 2))
            else:
                stub = self.drawing.rect(METAL3, Box(pad.x0, centre(net) - TRACK / 2, pad.x1, pad.y1))
            # stubs joined by a filler share one cut
            if all(abs(x - other) >= VIA_SIZE + VIA_SPACE for other in cuts.setdefault(net, [])):
                self.drawing.cuts(VIA3, Box(pad.x0, centre(net) - TRACK / 2, pad.x1, centre(net) + TRACK / 2))
                cuts[net].append(x)
            self.drawing.owner = None
            self.stubs.setdefault(net, []).append(stub)
        tracks = {}
        for net, (x0, x1) in spans.items():
            box = Box(x0 - STUB / 2, centre(net) - TRACK / 2, x1 + STUB / 2, centre(net) + TRACK / 2)
            self.drawing.owner = net
            tracks[net] = self.drawing.rect(METAL4, box)
            self.drawing.owner = None
            if self.sides.get(net) != "local":
                self.lead(net, box)
        self.y = max(self.y, base + count * TRACK_PITCH + 0.3)
        return tracks

    def lead(self, net, box):
        """A metal4 piece that finish() extends to the net's trunk or trunks."""
        side = self.side(net, box.cx)
        for each in (("left", "right") if side == "both" else (side,)):
            self.reach.append((net, each, box))

    def resistor(self, resistor, x, y, mirror=False, flip=False):
        """A kit rppd whose outline starts at x, with its heads' row at y; returns the heads as pins, and the outline."""
        cell = self.kit.cell("rppd", w=f"{resistor.length('w'):.3f}u", l=f"{resistor.length('l'):.3f}u",
                             b=int(resistor.params.get("b", "0")))
        (x0, y0), (x1, y1) = cell.bounding_box()
        heads = sorted(shapes_on(cell, METAL1), key=lambda box: (box.y0, box.x0))[:2]
        if mirror:
            origin = x + x1
            heads = [Box(origin - head.x1, head.y0, origin - head.x0, head.y1) for head in heads]
        else:
            origin = x - x0
            heads = [head.moved(origin, 0) for head in heads]
        self.drawing.place(cell, origin, y, mirror=mirror)
        heads = sorted((head.moved(0, y) for head in heads), key=lambda box: box.x0)
        if mirror:
            heads.reverse()
        self.widen(x - 1.0, x + x1 - x0 + 1.0)
        nets = resistor.nets[:2][::-1] if flip else resistor.nets[:2]
        return [Pin(net, METAL1, head, False) for net, head in zip(nets, heads)], Box(x, y + y0, x + x1 - x0, y + y1)

    def capacitor(self, side, x, y, bottom):
        """A square cap_cmim with its MIM's lower left corner at (x, y); returns the Metal5 plate and the TopMetal1."""
        cell = self.kit.cell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u")
        self.drawing.place(cell, x, y)
        plate = Box(x - MIM_MARGIN, y - MIM_MARGIN, x + side + MIM_MARGIN, y + side + MIM_MARGIN)
        self.drawing.owned.append((METAL5, plate, bottom))
        self.widen(plate.x0, plate.x1)
        top = max(shapes_on(cell, TOPMETAL1), key=lambda box: box.width * box.height).moved(x, y)
        return plate, top

    def plate_pin(self, net, x, y):
        """Via4 from a bottom plate down to a metal4 pad at (x, y), led to the trunk."""
        box = Box(x - 0.5, y - 0.25, x + 0.5, y + 0.25)
        self.drawing.owner = net
        self.drawing.cuts(VIA4, box)
        self.drawing.rect(METAL4, box)
        self.drawing.owner = None
        self.lead(net, box)

    def island_beside(self, net, plate, top_metal, sign, y=None):
        """A top-plate island beside the plate, left of it for a negative sign, at height y (default the middle)."""
        y = top_metal.cy if y is None else y
        edge = plate.x0 - 0.8 if sign < 0 else plate.x1 + 0.8
        island = Box(min(edge, edge + sign * 3.0), y - 1.5, max(edge, edge + sign * 3.0), y + 1.5)
        if sign < 0:
            tab = Box(island.x0, island.y0 - 0.2, top_metal.x0 + 2.0, island.y1 + 0.2)
        else:
            tab = Box(top_metal.x1 - 2.0, island.y0 - 0.2, island.x1, island.y1 + 0.2)
        self.island(net, tab, island)

    def island(self, net, tab, island):
        """A TopMetal1 tab from a top plate to a Metal5 island, then down to a metal4 pad, led to the trunk."""
        self.drawing.rect(TOPMETAL1, tab)
        self.drawing.owner = net
        self.drawing.rect(METAL5, island)
        self.drawing.owner = None
        self.drawing.cuts(TOPVIA1, island.grown(-0.6), size=0.42, space=0.42)
        self.plate_pin(net, island.cx, island.cy)
        self.widen(min(tab.x0, island.x0), max(tab.x1, island.x1))

    def finish(self, labels):
        """Trunks at both sides, ties and wells across the cell, labels on the trunks, then a spacing check."""
        left_edge, right_edge = self.extent
        for kind, net, y in self.ties:
            self.straps.append((net, y))
        items = {}
        for net, side, box in self.reach:
            items.setdefault((net, side), []).append(box)
        for net, y in self.straps:
            for side in ("left", "right"):
                items.setdefault((net, side), []).append(Box(0, y, 0, y + 1.0))
        trunks = {}
        for side in ("left", "right"):
            sign = -1 if side == "left" else 1
            edge = left_edge if side == "left" else right_edge
            keys = sorted((key for key in items if key[1] == side and key[0] not in ("vdd", "vss")),
                          key=lambda key: min(box.y0 for box in items[key]))
            ends = []
            for key in keys:
                low = min(box.y0 for box in items[key])
                high = max(box.y1 for box in items[key])
                low = min(low, high - 1.0)
                for index, end in enumerate(ends):
                    if end + 1.0 < low:
                        ends[index] = high
                        break
                else:
                    index = len(ends)
                    ends.append(high)
                trunks[key] = (edge + sign * (1.0 + TRUNK_PITCH * index), min(low, high - 1.0), high, TRUNK)
            # power trunks are wider and run outside the others
            outer = edge + sign * TRUNK_PITCH * len(ends)
            for offset, net in ((1.0, "vss"), (2.5, "vdd")):
                if (net, side) in items:
                    boxes = items[(net, side)]
                    trunks[(net, side)] = (outer + sign * offset, min(box.y0 for box in boxes), max(box.y1 for box in boxes), 1.0)
        xs = [x for x, *_ in trunks.values()]
        cell_left, cell_right = min(xs + [left_edge]) - 2.0, max(xs + [right_edge]) + 2.0

        for (net, side), (x, low, high, width) in trunks.items():
            self.drawing.owner = net
            trunk = self.drawing.rect(METAL3, Box(x - width / 2, low, x + width / 2, high))
            for box in items[(net, side)]:
                if box.width == 0:
                    self.drawing.cuts(VIA2, Box(trunk.x0, box.y0 + 0.1, trunk.x1, box.y1 - 0.1))
                    continue
                bar = Box(min(box.x0, trunk.x0), box.y0, max(box.x1, trunk.x1), box.y1)
                self.drawing.rect(METAL4, bar)
                self.drawing.cuts(VIA3, Box(trunk.x0, box.y0, trunk.x1, box.y1).grown(-0.05, 0))
            self.drawing.owner = None
            self.trunks.setdefault(net, []).append(trunk)

        for kind, net, y in self.ties:
            self.drawing.owner = net
            Strip(self.drawing, self.kit, kind, net, cell_left, cell_right, y)
            self.drawing.owner = None
        for y0, y1 in self.wells:
            self.drawing.rect(NWELL, Box(cell_left - 1.0, y0, cell_right + 1.0, y1))

        for net in labels:
            wire = self.trunks[net][0] if net in self.trunks else max(self.stubs[net], key=lambda box: box.height)
            middle = snap(wire.cy)
            self.drawing.label(net, METAL3, Box(wire.x0, middle - 0.25, wire.x1, middle + 0.25))
        missing = set(self.trunks) - set(labels)
        if missing:
            raise ValueError(f"nets without a label: {sorted(missing)}")
        check(self.drawing.owned)


def check(owned):
    """Shorts and spacing between the wiring drawn here, before the kit's decks see it."""
    for layer in (METAL2, METAL3, METAL4, METAL5):
        shapes = sorted(((box, net) for shape_layer, box, net in owned if shape_layer == layer), key=lambda item: item[0].x0)
        for index, (box, net) in enumerate(shapes):
            for other, other_net in shapes[index + 1:]:
                if other.x0 > box.x1 + SPACE:
                    break
                gap = distance(box, other)
                if gap < SPACE - 1e-6 and (other_net != net or gap > 1e-6):
                    raise ValueError(f"layer {layer}: {net} at {box} and {other_net} at {other} are {gap:.3f} apart")


def draw_cb(kit, library, schematic):
    sizes = read_schematic(schematic)
    drawing = Drawing("nicbuf_cb", library)
    sides = {net: "local" for net in ("gatep", "gaten", "drivep", "driven")}
    sides.update({net: "both" for net in ("vdd", "vss", "nbias", "pbias", "sense", "replica", "fast_gate", "fast", "ib")})
    sides.update({net: "left" for net in ("inp", "outp", "shift_p", "sense_p", "fast_return_p",
                                         "servo", "servo_up", "servo_down", "servo_mirror", "servo_tail", "vcm",
                                         "timer", "expired", "en")})
    sides.update({net: "right" for net in ("inn", "outn", "shift_n", "sense_n", "fast_return_n",
                                          "replica_return", "fast_b", "off_b")})
    floor = Floor(drawing, kit, sides)

    def segment(name, pattern, devices, start=None):
        device = sizes[name]
        width = snap(device.length("w") / int(device.params["ng"]))
        return Segment("nmos" if device.model.endswith("nmos") else "pmos", width, device.length("l"), pattern, devices, start)

    def units(order):
        return "".join(letter * 2 for letter in order)

    def interleaved(rows, device, nets, tie):
        """Rows of the two halves' fingers in the given order, end dummies, neighbours at the sides, a tie after each."""
        for order, left, right in rows:
            parts = [segment(name, pattern, nets) for name, pattern in left]
            parts.append(segment(device, "d" + units(order) + "d", nets))
            parts += [segment(name, pattern, nets) for name, pattern in right]
            floor.strip(parts)
            floor.tie(tie)

    # shift resistors, their channel below
    resistors = [sizes[name] for name in ("rshiftp", "rfastp", "rreplica", "rfastn", "rshiftn")]
    cells = [kit.cell("rppd", w=f"{item.length('w'):.3f}u", l=f"{item.length('l'):.3f}u", b=int(item.params["b"])) for item in resistors]
    widths = [cell.bounding_box()[1][0] - cell.bounding_box()[0][0] for cell in cells]
    gap = 3.0
    x = -(sum(widths) + gap * (len(widths) - 1)) / 2
    heads = []
    top = 0.0
    nets = {net for resistor in resistors for net in resistor.nets[:2]}
    row = 0.6 + len(nets) * TRACK_PITCH + 1.5
    for index, (resistor, width) in enumerate(zip(resistors, widths)):
        pins, outline = floor.resistor(resistor, x, row, mirror=index > 2)
        heads += pins
        top = max(top, outline.y1)
        x += width + gap
    floor.channel(base=0.6, pins_above=heads)
    floor.y = top + 1.0

    # sinks of both halves interleaved in units of two fingers
    sink = {
        "a": ("nbias", "inp", "vss", "top"), "b": ("nbias", "inn", "vss", "top"), "d": ("vss", "vss", "vss", "bottom"),
        "s": ("nbias", "sense_p", "vss", "top"), "t": ("nbias", "sense_n", "vss", "top"),
        "n": ("nbias", "nbias", "vss", "top"), "i": ("nbias", "pbias", "vss", "top"), "e": ("nbias", "replica_return", "vss", "top"),
        "f": ("nbias", "drivep", "vss", "top"), "g": ("nbias", "driven", "vss", "top"),
    }
    floor.tie("ptap1")
    rows = (
        ("abba" * 4, [("msensesinkp", "ds")], [("msensesinkn", "td")]),
        ("baab" * 3 + "ba", [("mndiode", "dnn")], [("mtie", "iid")]),
        ("abba" * 3 + "ab", [("menable", "de")], []),
        ("baab" * 4, [], []),
    )
    interleaved(rows, "msinkp", sink, "ptap1")

    # servo amplifier and start-up logic
    small = {
        "f": ("fast", "fast_return_p", "inp", "top"), "g": ("fast", "fast_return_n", "inn", "top"),
        "t": ("nbias", "servo_tail", "vss", "top"),
        "p": ("sense", "servo_up", "servo_tail", "top"), "q": ("vcm", "servo_down", "servo_tail", "top"),
        "m": ("servo_mirror", "servo_mirror", "vss", "top"), "o": ("servo_mirror", "servo", "vss", "top"),
        "r": ("nbias", "timer", "vss", "top"), "e": ("timer", "expired", "vss", "top"),
        "a": ("expired", "fast", "vss", "top"), "b": ("fast", "fast_b", "vss", "top"), "c": ("fast_b", "off_b", "vss", "top"),
        "s": ("fast", "replica", "fast_gate", "top"),
    }
    floor.strip([segment("mfastswp", "ff", small, start="inp"), segment("mservotail", "ttt", small),
                 segment("mservop", "pq", small), segment("mservomirrord", "mo", small), segment("mtimer", "r", small),
                 segment("mexpiredn", "e", small), segment("mfastonn", "a", small), segment("mfastbn", "b", small),
                 segment("moffbn", "c", small), segment("mfastpassn", "s", small), segment("mfastswn", "gg", small, start="inn")])
    floor.tie("ptap1")

    # the buffer loop's rows share one channel, so that drive and gate stay short
    gates = {"c": ("gatep", "outp", "inp", "top"), "k": ("gaten", "outn", "inn", "top"),
             "x": ("gatep", "sense", "sense_p", "top"), "y": ("gaten", "sense", "sense_n", "top")}
    gates.update({key: sink[key] for key in "dfg"})
    loop = floor.strip([segment("msensecgp", "x", gates), segment("mcgp", "c" * 22, gates), segment("mfbsinkp", "d" + "f" * 13, gates),
                        segment("mfbsinkn", "g" * 13 + "d", gates), segment("mcgn", "k" * 22, gates), segment("msensecgn", "y", gates)],
                       channel=False)
    base = floor.y + 0.3
    floor.y = base + 16 * TRACK_PITCH + 1.0
    floor.well(True)
    feedback = {"f": ("shift_p", "drivep", "vdd", "top"), "g": ("shift_n", "driven", "vdd", "top"), "d": ("vdd", "vdd", "vdd", "bottom")}
    stages = floor.strip([segment("mfbp", "d" + "f" * 30 + "d", feedback), segment("mfbn", "d" + "g" * 30 + "d", feedback)],
                         channel=False)
    stages[0].banded, stages[1].banded = ("drivep",), ("driven",)
    tracks = floor.channel(below=loop, above=stages, base=base)
    floor.y = stages[0].active.y1 + 2.0
    floor.tie("ntap1")

    # compensation capacitors over the channel, each island on its gate's track
    comp_side = sizes["ccompp"].length("w")
    for sign, side in ((-1, "p"), (1, "n")):
        track = tracks["gate" + side]
        island = Box(track.cx - 1.5, track.cy - 1.5, track.cx + 1.5, track.cy + 1.5)
        outer = island.x0 - 0.8 if sign < 0 else island.x1 + 0.8
        x = outer - MIM_MARGIN - comp_side if sign < 0 else outer + MIM_MARGIN
        plate, top_metal = floor.capacitor(comp_side, x, track.cy - comp_side / 2, "vss")
        ground = tracks["vss"]
        if ground.y0 < plate.y0 + 0.5 or ground.y1 > plate.y1 - 0.5:
            strap = Box(plate.cx - 0.75, min(plate.y0, ground.y0 - 0.2), plate.cx + 0.75, max(plate.y1, ground.y1 + 0.2))
            drawing.owner = "vss"
            drawing.rect(METAL5, strap)
            drawing.owner = None
        if sign < 0:
            tab = Box(top_metal.x1 - 2.0, island.y0 - 0.2, island.x1, island.y1 + 0.2)
        else:
            tab = Box(island.x0, island.y0 - 0.2, top_metal.x0 + 2.0, island.y1 + 0.2)
        drawing.rect(TOPMETAL1, tab)
        drawing.owner = "gate" + side
        drawing.rect(METAL5, island)
        drawing.owner = None
        drawing.cuts(TOPVIA1, island.grown(-0.6), size=0.42, space=0.42)
        drawing.cuts(VIA4, Box(track.cx - 0.15, track.y0, track.cx + 0.15, track.y1))
        drawing.cuts(VIA4, Box(plate.cx - 0.5, ground.y0, plate.cx + 0.5, ground.y1))

    # sources interleaved, with the servo's copies and the source master beside them
    source = {
        "a": ("pbias", "outp", "vdd", "top"), "b": ("pbias", "outn", "vdd", "top"), "d": ("vdd", "vdd", "vdd", "bottom"),
        "s": ("pbias", "sense", "vdd", "top"), "m": ("pbias", "pbias", "vdd", "top"),
    }
    rows = (
        ("abba" * 5, [("msensesourcep", "ds")], [("msensesourcen", "sd")]),
        ("baab" * 5, [("mpmaster", "dmm")], [("msourcen", "dd")]),
        ("abba" * 5, [], []),
    )
    interleaved(rows, "msourcep", source, "ntap1")

    # shift mirror with the replica between the two shift sources
    shift = {
        "s": ("replica", "shift_p", "vdd", "top"), "t": ("replica", "shift_n", "vdd", "top"), "r": ("replica", "replica", "vdd", "top"),
        "x": ("fast_gate", "shift_p", "vdd", "top"), "y": ("fast_gate", "shift_n", "vdd", "top"),
    }
    floor.strip([segment("mreplica", "srrrrt", shift, start="shift_p")])
    for index in range(5):
        floor.strip([segment("mfastp", "xxxxyyyy", shift, start="vdd")])
        if index % 2 == 1:
            floor.tie("ntap1")
    floor.tie("ntap1")

    # servo mirrors, bias diode and start-up logic
    mirrors = {
        "u": ("servo_up", "servo_up", "vdd", "top"), "v": ("servo_up", "servo", "vdd", "top"),
        "w": ("servo_down", "servo_down", "vdd", "top"), "z": ("servo_down", "servo_mirror", "vdd", "top"),
        "d": ("vdd", "vdd", "vdd", "bottom"),
        "r": ("en", "timer", "vdd", "top"), "e": ("timer", "expired", "vdd", "top"),
        "a": ("expired", "fast", "vdd", "top"), "b": ("fast", "fast_b", "vdd", "top"), "c": ("fast_b", "off_b", "vdd", "top"),
        "p": ("fast_b", "replica", "fast_gate", "top"), "o": ("off_b", "fast_gate", "vdd", "top"),
        "i": ("ib", "ib", "vdd", "top"), "n": ("ib", "nbias", "vdd", "top"),
    }
    floor.strip([segment("mservoupd", "d" + "uuvvvvuu" + "d", mirrors), segment("mdiode", "d" + "iinnnnii" + "d", mirrors),
                 segment("mtimerreset", "r", mirrors),
                 segment("mexpiredp", "e", mirrors), segment("mfastonp", "a", mirrors), segment("mfastbp", "b", mirrors),
                 segment("moffbp", "c", mirrors), segment("mfastpassp", "p", mirrors), segment("mfastoff", "o", mirrors),
                 segment("mservodownd", "d" + "wwzzzzww" + "d", mirrors)])
    floor.tie("ntap1")
    floor.well(False)

    # shift capacitors in a column a side, servo and timer capacitors between
    shift_side = sizes["cshiftp1"].length("w")
    servo_side = sizes["cservo"].length("w")
    timer_side = sizes["ctimer"].length("w")
    column_gap = 7.0
    bottom = floor.y + 3.0
    step = shift_side + 2 * MIM_MARGIN + 3.0
    for sign, side in ((-1, "p"), (1, "n")):
        near = servo_side / 2 + MIM_MARGIN + column_gap
        x = sign * near - (shift_side if sign < 0 else 0)
        plates = []
        for index in range(3):
            plates.append(floor.capacitor(shift_side, x, bottom + index * step, "shift_" + side))
        for (plate, top_metal), (above, above_top) in zip(plates, plates[1:]):
            drawing.owner = "shift_" + side
            drawing.rect(METAL5, Box(plate.x0, plate.y1, plate.x1, above.y0))
            drawing.owner = None
            drawing.rect(TOPMETAL1, Box(top_metal.cx - 2.0, top_metal.y1 - 1.0, top_metal.cx + 2.0, above_top.y0 + 1.0))
        plate, top_metal = plates[1]
        floor.island_beside("in" + side, plate, top_metal, sign)
        outer = plate.x0 if sign < 0 else plate.x1
        floor.plate_pin("shift_" + side, outer - sign * 1.5, plates[0][0].y0 + 10.0)

    # middle column
    x = -servo_side / 2
    plate, top_metal = floor.capacitor(servo_side, x, bottom, "vss")
    floor.island_beside("sense", plate, top_metal, -1, top_metal.cy + 11.5)
    floor.plate_pin("vss", 0.0, plate.y0 + 5.0)
    y = plate.y1 + 3.0
    plate, top_metal = floor.capacitor(timer_side, -timer_side / 2, y + MIM_MARGIN, "vss")
    floor.island_beside("timer", plate, top_metal, -1)
    floor.plate_pin("vss", 0.0, plate.y0 + 3.0)

    ports = "inp inn outp outn drivep driven gatep gaten servo pbias ib vcm en vdd vss".split()
    inner = ["nbias", "sense", "sense_p", "sense_n", "servo_tail", "servo_up", "servo_down", "servo_mirror",
             "replica", "replica_return", "timer", "expired", "fast", "fast_b", "off_b", "fast_gate",
             "shift_p", "shift_n", "fast_return_p", "fast_return_n"]
    floor.finish(ports + inner)
    return drawing.cell


def draw_bias(kit, library, schematic):
    sizes = read_schematic(schematic)
    drawing = Drawing("nicbuf_bias", library)
    sides = {"vdd": "both", "vss": "both", "upper": "local", "lower": "local", "bottom": "local"}
    sides.update({net: "left" for net in ("ibias", "gate", "source", "top", "en", "enb", "vcm1", "tail_cb", "tail_ota1",
                                         "ib_cb", "ib_ota1")})
    sides.update({net: "right" for net in ("ib_ota2", "ib_dcoc", "tail_ota2", "tail_dcoc", "vcm2")})
    floor = Floor(drawing, kit, sides)

    def segment(name, pattern, devices, start=None):
        device = sizes[name]
        width = snap(device.length("w") / int(device.params["ng"]))
        return Segment("nmos" if device.model.endswith("nmos") else "pmos", width, device.length("l"), pattern, devices, start)

    # divider and cascode resistor, between a channel below for the lower heads and one above for the upper heads
    resistors = [sizes[name] for name in ("rcas", "rdiv1", "rdiv2", "rdiv3", "rdiv4", "rdiv5", "rdiv6")]
    nets = {net for resistor in resistors for net in resistor.nets[:2]}
    row = 0.6 + len(nets) * TRACK_PITCH + 1.5
    x = -30.0
    lower, upper = [], []
    field = Box(x, 0, x, 0)
    # the divider's bars alternate, so that neighbours share a head at the same end
    for index, resistor in enumerate(resistors):
        pins, outline = floor.resistor(resistor, x, row, flip=index in (2, 4, 6))
        for pin in pins:
            (upper if pin.box.y0 > outline.cy else lower).append(pin)
        x = outline.x1 + 3.0
        top = outline.y1
        field.x1 = outline.x1
    if int(resistors[0].params["b"]) % 2 == 0:
        raise ValueError("rcas must have both heads at its lower end")
    floor.channel(base=0.6, pins_above=lower)
    floor.channel(base=top + 0.6, pins_below=upper)

    # mirror outputs as finger counts of the master's unit, interleaved
    floor.tie("ptap1")
    mirror = {
        "g": ("gate", "gate", "vss", "top"), "r": ("gate", "source", "vss", "top"), "c": ("gate", "tail_cb", "vss", "top"),
        "o": ("gate", "tail_ota1", "vss", "top"), "t": ("gate", "tail_ota2", "vss", "top"), "e": ("gate", "tail_dcoc", "vss", "top"),
        "x": ("vss", "vss", "vss", "bottom"),
    }
    order = "cote" + "etoc" + "r" + "cote" + "r" + "etoc" + "cote"
    floor.strip([segment("mref", "g" + "".join(letter * 2 for letter in order) + "x", mirror, start="gate")])
    floor.tie("ptap1")

    # cascodes of the same unit, the master's cascode in the middle, and the power-down switch
    cascode = {
        "m": ("ibias", "ibias", "source", "top"), "c": ("ibias", "ib_cb", "tail_cb", "top"), "o": ("ibias", "ib_ota1", "tail_ota1", "top"),
        "t": ("ibias", "ib_ota2", "tail_ota2", "top"), "e": ("ibias", "ib_dcoc", "tail_dcoc", "top"), "s": ("enb", "ibias", "vss", "top"),
    }
    floor.strip([segment("mdis", "s", cascode), segment("mccb", "c" * 10, cascode, start="tail_cb"),
                 segment("mcota1", "o" * 10, cascode, start="tail_ota1"), segment("mrefc", "m" * 4, cascode, start="source"),
                 segment("mcota2", "t" * 10, cascode, start="tail_ota2"), segment("mcdcoc", "e" * 10, cascode, start="tail_dcoc")])
    floor.tie("ptap1")

    # divider switch
    floor.well(True)
    floor.tie("ntap1")
    floor.strip([segment("mdivsw", "ss", {"s": ("enb", "top", "vdd", "top")}, start="vdd")])
    floor.tie("ntap1")
    floor.well(False)

    # reference capacitors beside the divider
    side = sizes["cvcm1"].length("w")
    x = field.x1 + 4.0 + MIM_MARGIN
    for index, net in enumerate(("vcm1", "vcm2")):
        plate, top_metal = floor.capacitor(side, x, row + 2.0 + index * (side + 2 * MIM_MARGIN + 6.0), "vss")
        floor.island_beside(net, plate, top_metal, 1)
        floor.plate_pin("vss", plate.cx, plate.y0 + 2.0)

    # the schematic keeps en as a port that nothing inside uses
    drawing.owner = "en"
    floor.lead("en", drawing.rect(METAL4, Box(-2.0, floor.y, 0.0, floor.y + 0.3)))
    drawing.owner = None

    ports = "ibias en enb ib_cb ib_ota1 ib_ota2 ib_dcoc vcm1 vcm2 vdd vss".split()
    inner = ["source", "gate", "tail_cb", "tail_ota1", "tail_ota2", "tail_dcoc", "top", "upper", "lower", "bottom"]
    floor.finish(ports + inner)
    return drawing.cell


CELLS = {
    "nicbuf_ota1": (draw_ota1, "circuits/ota1.sp"),
    "nicbuf_cb": (draw_cb, "circuits/cb.sp"),
    "nicbuf_bias": (draw_bias, "circuits/bias.sp"),
}


def main():
    parser = argparse.ArgumentParser(description="Draws the analog core cells into GDS")
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to draw (default: all)")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    arguments = parser.parse_args()

    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        draw, schematic = CELLS[name]
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = draw(Kit(library), library, ROOT / schematic)
        library.write_gds(out / f"{name}.gds")
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {out / f'{name}.gds'}")


if __name__ == "__main__":
    main()
