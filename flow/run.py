"""Runs the stock OpenROAD flow on nicbuf_ctrl, reads the routed result and checks circuits/ctrl.sp against it."""

import difflib
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flow"))

import ctrl_spice  # noqa: E402
from nicbuf.spice import run as simulate  # noqa: E402

WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "nicbuf_ctrl" / "base"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
COUNTS = ("antenna", "unrouted", "max_slew", "max_cap")
SLACKS = tuple(f"{check}_{corner}" for corner in LIBERTY for check in ("setup", "hold"))
STEP_NS = 100

REPORT_TCL = """
define_corners slow fast
foreach corner {slow fast} {
  read_liberty -corner $corner $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$::env(LIBERTY_[string toupper $corner])
}
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS)/6_final.spef
}

# routing
file delete -force $::env(DRC_REPORT)
drt::check_drc -output_file $::env(DRC_REPORT)
puts "result antenna [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] == "NULL"} { incr unrouted }
}
puts "result unrouted $unrouted"

# cells
set micron [[ord::get_db_block] getDbUnitsPerMicron]
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  puts "cell [$master getName] [expr {double([$master getWidth]) * [$master getHeight] / $micron / $micron}]"
}

# timing with a 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -fields {slew capacitance}
  report_checks -path_delay min -scenes $corner
  puts "result setup_$corner [sta::worst_slack -max -scene $corner]"
  puts "result hold_$corner [sta::worst_slack -min -scene $corner]"
}
report_check_types -max_slew -max_capacitance -violators
puts "result max_slew [sta::max_slew_violation_count]"
puts "result max_cap [sta::max_capacitance_violation_count]"
"""


class ReportError(Exception):
    pass


def parse_report(text):
    """Counts, slacks and placed cells from the OpenROAD log."""
    results, cells = {}, []
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "result":
            if words[1] in results:
                raise ReportError(f"{words[1]} is reported twice")
            results[words[1]] = words[2]
        elif len(words) == 3 and words[0] == "cell":
            try:
                cells.append((words[1], float(words[2])))
            except ValueError:
                raise ReportError(f"unreadable cell line '{line}'") from None

    figures = {}
    for name in COUNTS:
        if not re.fullmatch(r"\d+", results.get(name, "")):
            raise ReportError(f"no count for {name} in the report")
        figures[name] = int(results[name])
    for name in SLACKS:
        try:
            value = float(results[name])
        except (KeyError, ValueError):
            raise ReportError(f"no slack for {name} in the report") from None
        # sta gives an infinite slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ReportError(f"{name} slack of {results[name]} ns, so no path was timed")
        figures[name] = value
    if not cells:
        raise ReportError("no placed cell in the report")
    return figures, cells


def count_drc(text):
    """Violations in a report of drt::check_drc, which is empty when the layout is clean."""
    count = len(re.findall(r"(?m)^\s*violation type", text))
    if text.strip() and not count:
        raise ReportError("the DRC report holds no violation the script can read")
    return count


def subcircuit(text, name="nicbuf_ctrl"):
    """The lines of one .subckt, without comments and with single spaces."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            inside = True
        if inside:
            lines.append(" ".join(words))
            if words[0].lower() == ".ends":
                return lines
    raise ReportError(f"no complete .subckt {name}")


def differing_lines(generated, committed):
    return sum(1 for line in difflib.ndiff(generated, committed) if line[:2] in ("+ ", "- "))


def expected_outputs(code):
    en, high = code >> 5 & 1, code >> 4 & 1
    trim = [code >> bit & 1 for bit in (3, 2, 1, 0)]
    low = en & (1 - high)
    outputs = {"bias_en": en, "bias_enb": 1 - en, "lo": low, "lob": 1 - low}
    for bit, value in zip((3, 2, 1, 0), trim):
        outputs[f"tb{bit}"] = 1 - (en & value)
        outputs[f"ltb{bit}"] = 1 - (low & value)
    return outputs


def loads(sdc):
    """Output loads in pF from the set_load lines of the SDC."""
    found = {}
    for value, port in re.findall(r"(?m)^set_load\s+([\d.]+)\s+\[get_ports\s+\{?([\w\[\]]+)\}?\]", sdc):
        found[ctrl_spice.net_name(port)] = float(value)
    return found


def decode_deck(header, netlist, capacitances):
    inputs = ctrl_spice.PORTS[:6]
    lines = ["* nicbuf_ctrl through every input code", header, f".include {netlist}", "vsupply vdd 0 {vdd}"]
    for index, name in enumerate(inputs):
        bit = 5 - index
        points = []
        for code in range(64):
            level = "{vdd}" if code >> bit & 1 else "0"
            points += [f"{code * STEP_NS}n {level}", f"{(code + 1) * STEP_NS - 0.5}n {level}"]
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    lines.append(f"xdut {' '.join(ctrl_spice.PORTS[:-1])} 0 nicbuf_ctrl")
    lines += [f"cload_{name} {name} 0 {value}p" for name, value in capacitances.items()]
    outputs = " ".join(f"v({name})" for name in ctrl_spice.PORTS[6:-2])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1n {64 * STEP_NS}n",
              "linearize", f"wrdata decode.dat {outputs}", ".endc", ".end", ""]
    return "\n".join(lines)


def decode_errors(table, vdd):
    """Outputs that miss their level, or sit between the rails, 5 ns before each code ends."""
    rows = [line.split() for line in table.splitlines()]
    names = [name[2:-1] for name in rows[0][1:]]
    samples = [[float(value) for value in row] for row in rows[1:] if row]
    errors = []
    for code in range(64):
        time = ((code + 1) * STEP_NS - 5) * 1e-9
        row = min(samples, key=lambda sample: abs(sample[0] - time))
        for name, value in zip(names, row[1:]):
            level = 1 if value > 0.9 * vdd else 0 if value < 0.1 * vdd else None
            if level != expected_outputs(code)[name]:
                errors.append(f"code {code:06b}: {name} at {value:.3f} V")
    if len(names) != 12 or len(samples) < 64:
        raise ReportError("decode.dat lacks outputs or time points")
    return errors


def run_flow(results):
    for folder in ("results", "logs", "objects", "reports"):
        shutil.rmtree(WORK / folder / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", "NUM_CORES=2", "finish"]
    with open(WORK / "make.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (results / "6_final.odb").exists():
        raise ReportError(f"the flow failed; see {WORK / 'make.log'}")


def report(results, folder):
    script = folder / "report.tcl"
    script.write_text(REPORT_TCL)
    environment = dict(os.environ, RESULTS=str(results), DRC_REPORT=str(folder / "drc.rpt"),
                       **{f"LIBERTY_{corner.upper()}": name for corner, name in LIBERTY.items()})
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          env=environment, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "report.log").write_text(text)
    if done.returncode != 0:
        raise ReportError(f"openroad failed; see {folder / 'report.log'}")
    figures, cells = parse_report(text)
    drc = folder / "drc.rpt"
    if not drc.exists():
        raise ReportError("check_drc wrote no report")
    figures["drc"] = count_drc(drc.read_text())
    return figures, cells


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    results = WORK / "results" / DESIGN

    run_flow(results)
    figures, cells = report(results, folder)

    kit = ctrl_spice.kit_cells(Path(os.environ["PDK_ROOT"], ctrl_spice.KIT_SPICE).read_text())
    source = (results / "6_final.v").relative_to(ROOT)
    generated = ctrl_spice.convert((results / "6_final.v").read_text(), kit, source)
    (folder / "ctrl.sp").write_text(generated)
    generated_lines = subcircuit(generated)
    logic = [(name, area) for name, area in cells if kit.get(name, {}).get("devices")]
    if len(logic) != len(generated_lines) - 2:
        raise ReportError(f"{len(logic)} cells with devices are placed, but ctrl.sp holds {len(generated_lines) - 2}")

    match = re.search(r"(?m)^\.param vdd=\s*([\d.]+)", header)
    if not match:
        raise ReportError("the header has no .param vdd")
    simulate(folder, "decode", decode_deck(header, netlist, loads((ROOT / "flow" / "nicbuf_ctrl.sdc").read_text())))
    errors = decode_errors((folder / "decode.dat").read_text(), float(match.group(1)))
    for error in errors[:10]:
        print(f"note: {error}")

    print(f"violations = {figures['drc'] + figures['antenna'] + figures['unrouted']}")
    for name in ("drc", "antenna", "unrouted"):
        print(f"{name}_violations = {figures[name]}")
    print(f"setup_slack_ns = {min(figures['setup_slow'], figures['setup_fast']):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slow'], figures['hold_fast']):.4f}")
    for name in SLACKS:
        print(f"{name}_ns = {figures[name]:.4f}")
    print(f"max_slew_violations = {figures['max_slew']}")
    print(f"max_cap_violations = {figures['max_cap']}")
    print(f"cells = {len(logic)}")
    print(f"cell_area_um2 = {sum(area for _, area in logic):.2f}")
    print(f"ctrl_differing_lines = {differing_lines(generated_lines, subcircuit(netlist.read_text()))}")
    print(f"decode_errors = {len(errors)}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ReportError, ctrl_spice.NetlistError) as error:
        sys.exit(f"error: {error}")
