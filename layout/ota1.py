from draw import (METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, TIE_SPACE, TOPMETAL1, TOPVIA1, Box, Drawing, Row, Strip,
                  fingers, mim, read_schematic, shapes_on, snap)

ROW_SPACE = 0.42


def top_plate(drawing, tab, island):
    """A TopMetal1 tab from a MIM top plate out to a Metal5 island, with TopVia1 cuts between them."""
    drawing.rect(TOPMETAL1, tab)
    drawing.rect(METAL5, island)
    drawing.cuts(TOPVIA1, Box(island.x0, island.y0 + 1.1, island.x1, island.y1).grown(-0.45), size=0.42, space=0.42)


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

