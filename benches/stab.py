import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nicbuf import measure, netlist, stability  # noqa: E402
from nicbuf.spice import run  # noqa: E402

# loop: the instance ports cut, whether the cut port drives or loads the loop, and the modes
LOOPS = {
    "cb": (("xcb", "gatep", "xcb", "gaten"), "load", ("dm", "cm")),
    "ota1": (("xota1", "outp", "xota1", "outn"), "drive", ("dm",)),
    "ota2": (("xota2", "outp", "xota2", "outn"), "drive", ("dm",)),
    "cm1": (("xota1", "cmi"), "load", ("single",)),
    "cm2": (("xota2", "cmi"), "load", ("single",)),
    "dcoc": (("xdcoc", "injp", "xdcoc", "injn"), "drive", ("dm",)),
    "cmdc": (("xdcoc", "cmi"), "load", ("single",)),
    "servo": (("xcb", "servo"), "drive", ("single",)),
}
RANGES = (("high", 1), ("low", 0))
SWEEP = "ac dec 20 1 30g"


def cuts_of(loop):
    names = LOOPS[loop][0]
    return [netlist.Cut(names[index], names[index + 1]) for index in range(0, len(names), 2)]


def probes(loop, nets, bench_node):
    """(probe name, node a on the driving side, node b on the loaded side) for each cut of a loop."""
    found = []
    for position, cut in enumerate(cuts_of(loop)):
        net = nets[cut]
        old, new = bench_node(net), bench_node(net + cut.suffix)
        driving, loaded = (new, old) if LOOPS[loop][1] == "drive" else (old, new)
        found.append((f"{loop}{position}", driving, loaded))
    return found


def channel(parent_text, parent_ports):
    """The channel bench with the rewired parent in place of nicbuf, and a map from its nets to bench nodes."""
    text = (ROOT / "benches" / "channel.inc").read_text()
    line = re.search(r"(?m)^xdut\s+(.*)\s+nicbuf\s*$", text)
    if line is None:
        raise netlist.NetlistError("channel.inc has no 'xdut ... nicbuf' line")
    nodes = line.group(1).split()
    original = netlist.parent_of(ROOT / "circuits" / "nicbuf.sp", "nicbuf").ports
    if len(nodes) != len(original):
        raise netlist.NetlistError("the xdut line and nicbuf's ports differ in number")
    outside = dict(zip(original, nodes))

    def bench_node(net):
        return outside.get(net, f"loop_{net}")

    text = netlist.replace_once(text, r"^\.include\s+\S*nicbuf\.sp\s*$", parent_text.replace("\\", "\\\\"))
    text = netlist.replace_once(text, r"^xdut\s+.*\s+nicbuf\s*$", "xdut " + " ".join(bench_node(net) for net in parent_ports) + " nicbuf_open")
    return text, bench_node


def deck(header, cells, parent_text, parent_ports, nets):
    text, bench_node = channel(parent_text, parent_ports)
    elements, control = [], ["set wr_singlescale", "set wr_vecnames"]
    every = [probe for loop in LOOPS for probe in probes(loop, nets, bench_node)]
    for name, driving, loaded in every:
        elements += [f"vprobe{name} {loaded} {driving} dc 0 ac 0", f"iprobe{name} 0 {loaded} dc 0 ac 0"]
    for range_name, high in RANGES:
        control += [f"alterparam high={high}", "reset"]
        for loop in LOOPS:
            own = probes(loop, nets, bench_node)
            for mode in LOOPS[loop][2]:
                for run in ("voltage", "current"):
                    for name, _, _ in every:
                        control += [f"alter @vprobe{name}[acmag] = 0", f"alter @iprobe{name}[acmag] = 0"]
                    vectors = []
                    for position, (name, driving, loaded) in enumerate(own):
                        source = f"vprobe{name}" if run == "voltage" else f"iprobe{name}"
                        phase = 180 if mode == "dm" and position == 1 else 0
                        control += [f"alter @{source}[acmag] = 1", f"alter @{source}[acphase] = {phase}"]
                        vectors += [f"va{position}", f"vb{position}", f"ix{position}"]
                        control += [f"save v({driving}) v({loaded}) i(vprobe{name})"]
                    control += [SWEEP]
                    for position, (name, driving, loaded) in enumerate(own):
                        control += [f"let va{position} = v({driving})", f"let vb{position} = v({loaded})",
                                    f"let ix{position} = -i(vprobe{name})"]
                    control += [f"wrdata {loop}_{mode}_{range_name}_{run}.dat {' '.join(vectors)}"]
    return "\n".join(["* nicbuf loop gains by double injection at each break point", header, cells, text,
                      *elements, ".control", *control, ".endc", ".end", ""])


def combined(data, mode, quantity):
    """The probe quantity of one run in the loop's mode: one cut, or half the sum or difference of two."""
    if mode == "single":
        return data[f"{quantity}0"]
    sign = -1 if mode == "dm" else 1
    return (data[f"{quantity}0"] + sign * data[f"{quantity}1"]) / 2


def loop_margins(folder, loop, mode, range_name):
    voltage = measure.read_wrdata(folder / f"{loop}_{mode}_{range_name}_voltage.dat")
    current = measure.read_wrdata(folder / f"{loop}_{mode}_{range_name}_current.dat")
    frequency = voltage["frequency"].real
    if not np.allclose(frequency, current["frequency"].real):
        raise stability.StabilityError(f"{loop} {mode} {range_name}: the two runs have different frequencies")
    gain = stability.loop_gain(combined(voltage, mode, "va"), combined(voltage, mode, "vb"), combined(current, mode, "ix"))
    return stability.margins(frequency, gain)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells_path = Path(os.environ["SIGNOFF_NETLIST"])
    leaf = netlist.leaf_ports(cells_path)
    parent = netlist.parent_of(ROOT / "circuits" / "nicbuf.sp", "nicbuf")
    cuts = [cut for loop in LOOPS for cut in cuts_of(loop)]
    parent_text, parent_ports, nets = netlist.rewired(parent, leaf, cuts, "nicbuf_open", ROOT / "circuits")

    run(folder, "stab", deck(header, f".include {cells_path}", parent_text, parent_ports, nets))

    for loop in LOOPS:
        results = {}
        for range_name, _ in RANGES:
            for mode in LOOPS[loop][2]:
                results[(range_name, mode)] = loop_margins(folder, loop, mode, range_name)
        for range_name, _ in RANGES:
            worst = min((value for (name, _), value in results.items() if name == range_name), key=lambda item: item.phase_deg)
            print(f"pm_{loop}_{range_name}_deg = {worst.phase_deg:.2f}")
        (where, mode), worst = min(results.items(), key=lambda item: item[1].phase_deg)
        print(f"pm_{loop}_deg = {worst.phase_deg:.2f}")
        print(f"fc_{loop}_mhz = {worst.crossover_hz / 1e6:.5g}")
        gains = [value for value in results.values() if value.gain_db is not None]
        if gains:
            print(f"gm_{loop}_db = {min(value.gain_db for value in gains):.2f}")
        missing = [f"{name} {kind}" for (name, kind), value in results.items() if value.gain_db is None]
        if missing:
            print(f"note: {loop} has no phase crossing above its crossover up to 30 GHz in {', '.join(missing)}")
        print(f"note: {loop} is worst in the {where} range ({mode})")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, netlist.NetlistError, stability.StabilityError) as error:
        sys.exit(f"error: {error}")
