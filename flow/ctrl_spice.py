"""Writes circuits/ctrl.sp from the routed netlist of nicbuf_ctrl and the kit's cell SPICE."""

import argparse
import os
import re
import sys
from pathlib import Path

PORTS = ("en range trim3 trim2 trim1 trim0 bias_en bias_enb lo lob "
         "tb3 tb2 tb1 tb0 ltb3 ltb2 ltb1 ltb0 vdd vss").split()
INPUTS = {"en", "range", "trim3", "trim2", "trim1", "trim0"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DEFAULT_NETLIST = "build/flow/results/ihp-sg13g2/nicbuf_ctrl/base/6_final.v"


class NetlistError(Exception):
    pass


def kit_cells(text):
    """Port order of every cell, and whether it holds any device."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"ports": words[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name:
            cells[name]["devices"] += 1
    return cells


def net_name(expression):
    """A Verilog net as a SPICE node: trim[0] becomes trim0."""
    expression = expression.strip()
    if expression.startswith("\\"):
        expression = expression[1:]
    if re.fullmatch(r"\d+'[bBhHdD]\w+", expression):
        raise NetlistError(f"constant {expression} on a cell pin, where a tie cell belongs")
    match = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[\s*(\d+)\s*\]", expression)
    if match:
        return f"{match.group(1)}{match.group(2)}"
    if not re.fullmatch(r"[A-Za-z_][\w$.]*", expression):
        raise NetlistError(f"unreadable net '{expression}'")
    return expression


def declared_ports(body):
    """Every port bit of the module with its direction."""
    ports = {}
    for direction, bus, names in re.findall(r"\b(input|output|inout)\b\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([^;]+);", body):
        for name in (word.strip() for word in names.split(",")):
            if bus:
                high, low = (int(number) for number in re.findall(r"\d+", bus))
                for bit in range(min(high, low), max(high, low) + 1):
                    ports[f"{name}{bit}"] = direction
            else:
                ports[name] = direction
    return ports


def instances(body):
    """(cell, instance, {pin: net}) for every statement left in the module's body."""
    found = []
    for statement in (text.strip() for text in body.split(";")):
        if not statement:
            continue
        match = re.fullmatch(r"(?s)([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", statement)
        if not match or match.group(1) == "assign":
            raise NetlistError(f"unreadable statement '{' '.join(statement.split())[:80]}'")
        cell, name, pins = match.groups()
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", pins):
            if pin in connections:
                raise NetlistError(f"pin {pin} of {name} is connected twice")
            connections[pin] = net_name(net) if net.strip() else None
        if re.sub(r"\.\w+\s*\([^()]*\)|[\s,]", "", pins):
            raise NetlistError(f"{name} has a connection that is not by pin name")
        found.append((cell, name.lstrip("\\"), connections))
    return found


def convert(verilog, cells, source):
    """The text of circuits/ctrl.sp."""
    verilog = re.sub(r"(?s)/\*.*?\*/", "", verilog)
    verilog = re.sub(r"//[^\n]*", "", verilog)
    module = re.search(r"(?s)\bmodule\s+nicbuf_ctrl\b\s*\((.*?)\)\s*;(.*?)\bendmodule\b", verilog)
    if not module:
        raise NetlistError("no module nicbuf_ctrl in the netlist")
    body = module.group(2)

    ports = declared_ports(body)
    expected = {name: "input" if name in INPUTS else "output" for name in PORTS if name not in ("vdd", "vss")}
    if ports != expected:
        missing = sorted(set(expected) - set(ports))
        extra = sorted(set(ports) - set(expected))
        turned = sorted(name for name in set(ports) & set(expected) if ports[name] != expected[name])
        raise NetlistError(f"ports differ from nicbuf_ctrl's: missing {missing}, extra {extra}, direction {turned}")

    lines = []
    for cell, name, connections in instances(re.sub(r"\b(input|output|inout|wire)\b[^;]*;", "", body)):
        if cell not in cells:
            raise NetlistError(f"{name} is a {cell}, which the kit's SPICE does not hold")
        if not cells[cell]["devices"]:
            continue
        nodes = []
        for pin in cells[cell]["ports"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin not in connections:
                raise NetlistError(f"pin {pin} of {name} ({cell}) is not in the netlist")
            else:
                # an open output pin still needs a node of its own
                nodes.append(connections[pin] or f"{name}_{pin}_open")
        unknown = set(connections) - set(cells[cell]["ports"])
        if unknown:
            raise NetlistError(f"{name} ({cell}) has no pin {sorted(unknown)[0]}")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")
    if not lines:
        raise NetlistError("the netlist holds no cell with devices")

    return "\n".join([f"* generated by flow/ctrl_spice.py from {source}, do not edit",
                      f".subckt nicbuf_ctrl {' '.join(PORTS)}", *lines, ".ends nicbuf_ctrl", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=DEFAULT_NETLIST, help="routed Verilog netlist (6_final.v)")
    parser.add_argument("--out", default="circuits/ctrl.sp")
    parser.add_argument("--cells", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE))
    arguments = parser.parse_args()
    try:
        text = convert(Path(arguments.netlist).read_text(), kit_cells(Path(arguments.cells).read_text()), arguments.netlist)
    except (OSError, NetlistError) as error:
        sys.exit(f"error: {error}")
    Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
