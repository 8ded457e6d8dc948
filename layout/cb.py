from draw import METAL1, METAL2, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA4, Box, Drawing, read_schematic
from floor import MIM_MARGIN, STUB, TRACK_PITCH, Floor, Pin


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
    floor = Floor(drawing, kit, sizes, sides)
    segment = floor.segment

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

    def drain_band(row, net):
        """The row's pins, with the stripes of net joined on one metal2 band at the row's lower edge in place of a stub each."""
        y = row.active.y0 + 0.3
        xs = [stripe.cx for stripe, each in zip(row.stripes, row.nets) if each == net]
        drawing.owner = net
        for x in xs:
            pad = Box(x - STUB / 2, y - 0.15, x + STUB / 2, y + 0.15)
            drawing.rect(METAL1, pad.grown(0, 0.03))
            drawing.cuts(VIA1, pad)
        band = drawing.rect(METAL2, Box(min(xs) - STUB / 2, y - 0.15, max(xs) + STUB / 2, y + 0.15))
        drawing.owner = None
        pins = floor.row_pins(row)
        stripes = [pin for pin in pins if pin.fixed and pin.net != net]
        bars = [pin for pin in pins if not pin.fixed]
        return stripes + [Pin(net, METAL2, band, False)] + bars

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
    pins = drain_band(stages[0], "drivep") + drain_band(stages[1], "driven")
    tracks = floor.channel(below=loop, base=base, pins_above=pins)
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

