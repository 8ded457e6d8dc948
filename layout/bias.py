from draw import METAL4, Box, Drawing, read_schematic
from floor import MIM_MARGIN, TRACK_PITCH, Floor


def draw_bias(kit, library, schematic):
    sizes = read_schematic(schematic)
    drawing = Drawing("nicbuf_bias", library)
    sides = {"vdd": "both", "vss": "both", "upper": "local", "lower": "local", "bottom": "local"}
    sides.update({net: "left" for net in ("ibias", "gate", "source", "top", "en", "enb", "vcm1", "tail_cb", "tail_ota1",
                                         "ib_cb", "ib_ota1")})
    sides.update({net: "right" for net in ("ib_ota2", "ib_dcoc", "tail_ota2", "tail_dcoc", "vcm2")})
    floor = Floor(drawing, kit, sizes, sides)
    segment = floor.segment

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

