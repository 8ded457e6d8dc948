import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nicbuf import netlist  # noqa: E402
from nicbuf.spice import run  # noqa: E402
from stab import channel  # noqa: E402

BLOCKS = ("xbias", "xcb", "xota1", "xota2", "xdcoc")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
BUFFER_BIAS = 600e-6
OFF_AMPS = 10e-9

# nets whose devices are switches or power-down logic, in triode or off by design
LOGIC_NETS = {"lo", "lob", "en", "enb", "sleep", "tb0", "tb1", "tb2", "tb3", "ltb0", "ltb1", "ltb2", "ltb3",
              "timer", "expired", "fast", "fast_b", "off_b", "fast_gate"}

# devices in triode by design, by cell, one channel net and the gate; an extracted netlist may swap drain and source
TRIODE = {
    ("nicbuf_cb", "replica_return", "nbias"): "enable switch of the shift replica",
}

# range switches whose on-resistance the review asks for, in the low range
SWITCHES = {
    "r3": "xrnet.xsr3p", "r2": "xrnet.xsr2p", "r4": "xrnet.xsr4p", "rcm": "xrnet.xsrcmp",
    "c1": "xc1p.xsl", "c2": "xc2p.xsl",
}

# first stages with a cross-coupled load pair: its two drains and the common-mode sense node
SHARES = {"xota1": ("firstp", "firstn", "firstcm"), "xota2": ("firstp", "firstn", "firstcm")}


def devices(cell):
    """(name, model, drain, gate, source) of each MOS in a leaf cell."""
    found = []
    for line in cell.body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) == 5 and plain[4].lower() in MOS:
            found.append((words[0].lower(), plain[4].lower(), *plain[:3]))
        elif len(plain) == 4 and plain[3].lower() == "rppd":
            continue
        elif any(word.lower() in MOS for word in plain):
            raise netlist.NetlistError(f"unexpected MOS line in {cell.name}: {line}")
    return found


def resistors(cell):
    return [(line.split()[0].lower(), *line.split()[1:3]) for line in cell.body
            if line.lower().startswith("x") and len(line.split()) > 4 and line.split()[4].lower() == "rppd"]


def saturated(cell, device):
    _, model, drain, gate, source = device
    if {drain, gate, source} & LOGIC_NETS:
        return False
    if (model == "sg13_lv_pmos" and gate == "vss") or (model == "sg13_lv_nmos" and gate == "vdd"):
        return False
    return not any((cell.name, channel, gate) in TRIODE for channel in (drain, source))


def path(instance, device):
    return f"@n.xdut.{instance}.{device[0]}.n{device[1]}"


def parse(output):
    values = {}
    for match in re.finditer(r"(?m)^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", output):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def deck(header, cells_path, channel_text, blocks):
    probes = []
    for instance, cell in blocks.items():
        for device in devices(cell):
            probes += [f"{path(instance, device)}[{quantity}]" for quantity in ("vds", "vdss", "ids", "gm", "gds")]
        for name, *_ in resistors(cell):
            probes.append(f"@n.xdut.{instance}.{name}.nr1[r0]")
    control = []
    for range_name, high in (("high", 1), ("low", 0)):
        control += [f"alterparam high={high}", "reset", "op", f"echo range {range_name}"]
        control += [f"print {probe}" for probe in probes]
        control += [f"print {vector}" for vector in ("i(vtiap)", "i(vtian)", "v(inp)", "v(inn)", "v(loop_vg1p)", "v(loop_vg1n)")]
        if range_name == "low":
            control += [f"print @n.xdut.{switch}.nsg13_lv_pmos[gds]" for switch in SWITCHES.values()]
    return "\n".join(["* nicbuf operating point of every block", header, f".include {cells_path}", channel_text,
                      "vtiap loop_vg1p_cut loop_vg1p 0", "vtian loop_vg1n_cut loop_vg1n 0",
                      ".control", *control, ".endc", ".end", ""])


def ranges(output):
    parts = re.split(r"(?m)^range (high|low)\s*$", output)
    if len(parts) != 5:
        raise SystemExit("error: the operating-point log does not hold both ranges")
    return {parts[1]: parse(parts[2]), parts[3]: parse(parts[4])}


def value(values, key):
    if key.lower() not in values:
        raise SystemExit(f"error: the operating point printed no {key}")
    return values[key.lower()]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells_path = Path(os.environ["SIGNOFF_NETLIST"])
    cells = netlist.subcircuits(cells_path.read_text())
    leaf = {name: cell.ports for name, cell in cells.items()}
    top = netlist.parent_of(ROOT / "circuits" / "nicbuf.sp", "nicbuf")
    instances = {item.name: item.cell for item in (netlist.instance(line, leaf) for line in top.body if line.lower().startswith("x"))}
    blocks = {name: cells[instances[name]] for name in BLOCKS}
    cuts = [netlist.Cut("xcb", "outp"), netlist.Cut("xcb", "outn")]
    parent_text, parent_ports, _ = netlist.rewired(top, leaf, cuts, "nicbuf_open", ROOT / "circuits")
    channel_text, _ = channel(parent_text, parent_ports)

    runs = ranges(run(folder, "oppoint", deck(header, cells_path, channel_text, blocks)))

    worst_all = None
    for instance, cell in blocks.items():
        worst = None
        for range_name, values in runs.items():
            for device in devices(cell):
                if not saturated(cell, device):
                    continue
                probe = path(instance, device)
                if abs(value(values, f"{probe}[ids]")) < OFF_AMPS:
                    continue
                margin = (abs(value(values, f"{probe}[vds]")) - abs(value(values, f"{probe}[vdss]"))) * 1e3
                if worst is None or margin < worst[0]:
                    worst = (margin, device, range_name)
        margin, device, range_name = worst
        block = instance[1:]
        print(f"margin_{block}_mv = {margin:.2f}")
        print(f"note: {block} is tightest at {device[0]} (drain {device[2]}, gate {device[3]}, source {device[4]}) in the {range_name} range")
        if worst_all is None or margin < worst_all:
            worst_all = margin
    print(f"margin_min_mv = {worst_all:.2f}")

    currents = [value(values, f"i(vtia{side})") for values in runs.values() for side in "pn"]
    for range_name, values in runs.items():
        for side in "pn":
            print(f"tia_in_{side}_{range_name}_ua = {value(values, f'i(vtia{side})') * 1e6:.3f}")
    print(f"tia_in_pct = {max(abs(current) for current in currents) / BUFFER_BIAS * 100:.4f}")

    high = runs["high"]
    for side in "pn":
        x = value(high, f"v(in{side})")
        print(f"x_{side}_mv = {x * 1e3:.2f}")
        print(f"vg1_minus_x_{side}_mv = {(value(high, f'v(loop_vg1{side})') - x) * 1e3:.2f}")

    for name, switch in SWITCHES.items():
        print(f"switch_{name}_ohm = {1 / value(runs['low'], f'@n.xdut.{switch}.nsg13_lv_pmos[gds]'):.4f}")

    for instance, (drain, gate, sense_node) in SHARES.items():
        cell = blocks[instance]
        share = 0.0
        for values in runs.values():
            for node, other in ((drain, gate), (gate, drain)):
                touching = [item for item in devices(cell) if node in (item[2], item[4])]
                pair = [item for item in touching if item[3] == other]
                sense = [item for item in resistors(cell) if {node, sense_node} == set(item[1:])]
                if not pair or len(pair) == len(touching) or not sense:
                    raise SystemExit(f"error: {instance} has no cross-coupled device, other device or sense resistor at {node}")
                load = sum(abs(value(values, f"{path(instance, item)}[gds]")) for item in touching)
                load += sum(1 / value(values, f"@n.xdut.{instance}.{item[0]}.nr1[r0]") for item in sense)
                gain = sum(abs(value(values, f"{path(instance, item)}[gm]")) for item in pair)
                share = max(share, gain / load)
        print(f"share_{instance[1:]} = {share:.4f}")


if __name__ == "__main__":
    try:
        main()
    except netlist.NetlistError as error:
        sys.exit(f"error: {error}")
