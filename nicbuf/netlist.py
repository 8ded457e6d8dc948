"""Subcircuits read from SPICE text, and a parent rewritten with some instance ports moved to new nets."""

import dataclasses
import re
from pathlib import Path


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and inline comments dropped, case kept."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line comes first: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    body: list


def subcircuits(text):
    """{name: Subcircuit} of every .subckt in the text; nested definitions are refused."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return found


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    rest: tuple


def instance(line, known):
    """An X line split into its nodes and cell, using the port counts of the known cells."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        raise NetlistError(f"not a subcircuit instance: {line!r}")
    plain = [word for word in words[1:] if "=" not in word]
    for position, word in enumerate(plain):
        cell = word.lower()
        if cell in known and len(known[cell]) == position:
            return Instance(words[0].lower(), tuple(plain[:position]), cell, tuple(words[1 + position + 1:]))
    if plain and "=" not in plain[-1]:
        return Instance(words[0].lower(), tuple(plain[:-1]), plain[-1].lower(), tuple(words[1 + len(plain):]))
    raise NetlistError(f"no cell found in {line!r}")


def inline_includes(lines, folder):
    """The lines with each .include replaced by the included file's own lines."""
    result = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".include":
            path = Path(folder) / words[1].strip("'\"")
            if not path.exists():
                raise NetlistError(f"{path} is missing")
            result += inline_includes(logical_lines(path.read_text()), path.parent)
        else:
            result.append(line)
    return result


@dataclasses.dataclass(frozen=True)
class Cut:
    """One instance port moved from its net to a new net named net + suffix."""
    instance: str
    port: str
    suffix: str = "_cut"


def rewired(parent, leaf_ports, cuts, name, folder="."):
    """The parent's text as a new subcircuit, with every cut moved to its new net.

    Returns the text, its ports and {cut: the net that the port left}. The new subcircuit has the parent's ports followed, for each cut, by the original net (unless
    it is a port already) and the new one, so that a bench can join them through a probe. Every
    cut must name a port that exists on an instance that exists.
    """
    body = inline_includes(parent.body, folder)
    nets, extra = {}, []
    lines = []
    for line in body:
        if not line.lower().startswith("x"):
            lines.append(line)
            continue
        item = instance(line, leaf_ports)
        nodes = list(item.nodes)
        for cut in cuts:
            if cut.instance.lower() != item.name:
                continue
            ports = leaf_ports.get(item.cell)
            if ports is None or cut.port not in ports:
                raise NetlistError(f"{item.name} ({item.cell}) has no port {cut.port}")
            position = ports.index(cut.port)
            net = nodes[position]
            nodes[position] = net + cut.suffix
            extra += [net, net + cut.suffix]
            nets[cut] = net
        lines.append(" ".join([item.name, *nodes, item.cell, *item.rest]))
    missing = [cut for cut in cuts if cut not in nets]
    if missing:
        raise NetlistError(f"no instance for the cuts {missing}")
    ports = [*parent.ports, *(net for net in dict.fromkeys(extra) if net not in parent.ports)]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""]), ports, nets


def parent_of(path, name):
    text = Path(path).read_text()
    found = subcircuits(text).get(name.lower())
    if found is None:
        raise NetlistError(f"{path} has no .subckt {name}")
    return found


def leaf_ports(path):
    return {name: cell.ports for name, cell in subcircuits(Path(path).read_text()).items()}


def replace_once(text, pattern, replacement):
    """The text with the one line that the pattern matches replaced; none or several is an error."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} lines match {pattern!r}, not one")
    return re.sub(pattern, replacement, text, flags=re.M)
