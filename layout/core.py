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

    def rect(self, layer, box):
        box = Box(snap(box.x0), snap(box.y0), snap(box.x1), snap(box.y1))
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"empty shape on {layer}: {box}")
        self.cell.add(gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1), layer=layer[0], datatype=layer[1]))
        return box

    def place(self, child, x, y):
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

    def __init__(self, drawing, kit, kind, width, length, fingers, x, y, bands, align="left", start=None):
        self.drawing = drawing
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

        self.nets = self.stripe_nets(start)
        self.bands = {}
        self.bars = {}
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
                    edge = self.active.y1 + self.GATE_GAP
                    bar = Box(x0, edge + self.GATE_GAP, x1, edge + self.GATE_GAP + self.BAR)
                    reach = [Box(self.gates[i][0], edge - 0.01, self.gates[i][1], bar.y0) for i in indices]
                else:
                    edge = self.active.y0 - self.GATE_GAP
                    bar = Box(x0, edge - self.GATE_GAP - self.BAR, x1, edge - self.GATE_GAP)
                    reach = [Box(self.gates[i][0], bar.y1, self.gates[i][1], edge + 0.01) for i in indices]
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


CELLS = {
    "nicbuf_ota1": (draw_ota1, "circuits/ota1.sp"),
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
