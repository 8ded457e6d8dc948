import dataclasses
import math

from draw import (ACTIV, GRID, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TIE_SPACE, TOPMETAL1, TOPVIA1, VIA1, VIA2,
                  VIA3, VIA4, VIA_SIZE, VIA_SPACE, Box, Row, Strip, fingers, mim, shapes_on, snap)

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

    def __init__(self, drawing, kit, sizes, sides):
        self.drawing = drawing
        self.kit = kit
        self.sizes = sizes
        self.sides = sides
        self.y = 0.0
        self.reach = []
        self.straps = []
        self.ties = []
        self.wells = []
        self.extent = [0.0, 0.0]
        self.trunks = {}
        self.stubs = {}

    def segment(self, name, pattern, devices, start=None):
        """A segment of the schematic device's finger width and length."""
        device = self.sizes[name]
        width = snap(device.length("w") / int(device.params["ng"]))
        return Segment("nmos" if device.model.endswith("nmos") else "pmos", width, device.length("l"), pattern, devices, start)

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

    def row_pins(self, row):
        """A fixed pin on every stripe, then one on each gate bar."""
        pins = [Pin(net, METAL1, Box(stripe.cx - STUB / 2, stripe.cy - 0.15, stripe.cx + STUB / 2, stripe.cy + 0.15), True)
                for stripe, net in zip(row.stripes, row.nets)]
        for net, bars in row.bars.items():
            pins += [Pin(net, METAL1, bar, False) for bar in bars]
        return pins

    def channel(self, below=(), base=None, pins_below=(), pins_above=()):
        """Stubs from every stripe and gate bar of the rows below, and from the extra pins below and
        above, to one metal4 track a net between them; returns the tracks."""
        pins = [(pin, True) for row in below for pin in self.row_pins(row)]
        pins += [(pin, True) for pin in pins_below]
        pins += [(pin, False) for pin in pins_above]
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
        cell = mim(self.drawing, self.kit, side, x, y)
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

