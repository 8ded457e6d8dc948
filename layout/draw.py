import dataclasses
import math
import os
import pathlib
import re
import sys

import gdstk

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

TIE_SPACE = 0.45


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
    """A square cap_cmim with its lower left MIM corner at (x, y); returns the kit cell."""
    cell = kit.cell("cmim", w=f"{side:.3f}u", l=f"{side:.3f}u")
    drawing.place(cell, x, y)
    return cell
