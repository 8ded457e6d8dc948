import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nicbuf import measure  # noqa: E402
from nicbuf.measure import MeasureError  # noqa: E402
from nicbuf.spice import run as simulate  # noqa: E402

RTL = ROOT / "rtl" / "nicbuf_ctrl.sv"
MODEL = ROOT / "model" / "nicbuf.va"
TOOLS = ("iverilog", "vvp", "openvaf", "ngspice")

# every input combination, once rising and once falling
VECTORS = 128

# co-simulation, one pin setting a step
TONES = (1e6, 13e6)
CURRENT = 10e-6
SETTLE = 1e-6
WINDOW = 2e-6
EDGE = 0.2e-9

# checks
ZT_DB = {"high": 66.0, "low": 53.0}
ZT_TOLERANCE_DB = 1.0
DROP_DB = 3.0
DROP_TOLERANCE_DB = 1.0
SILENT_OHM = 1.0
ORDER_MARGIN_DB = 0.5
SPAN_RATIO = 2.0


@dataclass(frozen=True)
class Step:
    name: str
    enable: int
    high: int
    code: int


STEPS = (
    Step("off_high", 0, 1, 8),
    Step("high_8", 1, 1, 8),
    Step("high_15", 1, 1, 15),
    Step("high_0", 1, 1, 0),
    Step("low_8", 1, 0, 8),
    Step("low_15", 1, 0, 15),
    Step("low_0", 1, 0, 0),
    Step("off_low", 0, 0, 15),
)


@dataclass(frozen=True)
class Check:
    name: str
    passed: bool
    detail: str


def step_length():
    return SETTLE + WINDOW


def pins(step):
    """Pin levels of one step, as 0 or 1: en, range, trim3 to trim0."""
    return {"en": step.enable, "range": step.high, **{f"trim{bit}": (step.code >> bit) & 1 for bit in range(3, -1, -1)}}


def pin_source(name, steps):
    """A PWL source at the supply's levels that moves the pin at the start of each step."""
    level = ["{vdd}" if pins(step)[name] else "0" for step in steps]
    points = [f"0 {level[0]}"]
    for index in range(1, len(steps)):
        if level[index] != level[index - 1]:
            start = index * step_length()
            points += [f"{start:.6g} {level[index - 1]}", f"{start + EDGE:.6g} {level[index]}"]
    return f"v{name} {name}_pin 0 pwl({' '.join(points)})"


def deck(header, netlist, steps, rtl_name="ctrl", model_file="nicbuf.osdi", data_file="cosim.dat"):
    names = list(pins(steps[0]))
    gates = ["bias_en", "lob", "tb3", "tb2", "tb1", "tb0", "ltb3", "ltb2", "ltb1", "ltb0"]
    outputs = ["bias_en", "bias_enb", "lo", "lob", "tb3", "tb2", "tb1", "tb0", "ltb3", "ltb2", "ltb1", "ltb0"]
    stop = len(steps) * step_length()
    return "\n".join([
        "* nicbuf control logic driving the channel model",
        f".include {header}",
        f".include {netlist}",
        "",
        "vsupply vdd 0 {vdd}",
        "",
        "* pins",
        *(pin_source(name, steps) for name in names),
        f"apins [{' '.join(name + '_pin' for name in names)}] [{' '.join(names)}] pin_level",
        ".model pin_level adc_bridge in_low={vdd/2} in_high={vdd/2}",
        "",
        "* rtl in icarus, ports in declaration order with the msb first",
        f"actrl [{' '.join(names)}] [{' '.join(name + '_d' for name in outputs)}] ctrl_rtl",
        f'.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["{rtl_name}"]',
        "",
        "* switch gates",
        f"agates [{' '.join(name + '_d' for name in gates)}] [{' '.join(gates)}] gate_drive",
        f".model gate_drive dac_bridge out_low=0 out_high={{vdd}} t_rise={EDGE:g} t_fall={EDGE:g}",
        "",
        f"ndut inp inn outp outn {' '.join(gates)} vdd 0 channel",
        ".model channel nicbuf_model",
        "",
        "* norton source",
        *(f"iin{index} inn inp dc 0 sin(0 {CURRENT:g} {tone:g})" for index, tone in enumerate(TONES)),
        "rsource inp inn 1k",
        "csource inp inn 0.3p",
        "",
        "* adc load",
        "cloadp outp 0 1p",
        "cloadn outn 0 1p",
        "",
        ".control",
        f"pre_osdi {model_file}",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(outp) v(outn)",
        f"tran 0.5n {stop:.6g}",
        "let vout = v(outp) - v(outn)",
        f"wrdata {data_file} vout",
        ".endc",
        ".end",
        "",
    ])


def transimpedances(time, vout, steps):
    """{step name: [transimpedance in Ohm at each tone]} from the window at the end of each step."""
    found = {}
    for index, step in enumerate(steps):
        start = index * step_length() + SETTLE
        found[step.name] = [amplitude / CURRENT for amplitude in measure.fit_tones(time, vout, TONES, start, start + WINDOW)]
    return found


def db(ohms):
    """The level in dBOhm, minus infinity for a silent output, so that a dead channel fails its checks."""
    if not ohms >= 0:
        raise MeasureError(f"a transimpedance of {ohms:g} Ohm has no level in dB")
    return 20 * math.log10(ohms) if ohms > 0 else -math.inf


def corner_from_drop(drop_db, frequency):
    """The -3 dB corner of a Butterworth biquad that lies drop_db lower at frequency than in its passband."""
    if not drop_db > 0:
        raise MeasureError(f"a drop of {drop_db:g} dB gives no corner")
    return frequency / (10 ** (drop_db / 10) - 1) ** 0.25


def judge(zt):
    """Every check of the co-simulation on {step name: [Ohm at 1 MHz, Ohm at 13 MHz]}."""
    missing = [step.name for step in STEPS if step.name not in zt]
    if missing:
        raise MeasureError(f"no transimpedance for {', '.join(missing)}")
    checks = []

    def level(name, tone=0):
        return db(zt[name][tone])

    def drop(name):
        return level(name, 0) - level(name, 1)

    for name in ("off_high", "off_low"):
        loudest = max(zt[name])
        checks.append(Check(f"{name}_silent", loudest < SILENT_OHM, f"{loudest:.3g} Ohm with en low"))

    spans = {}
    for band in ("high", "low"):
        middle = level(f"{band}_8")
        checks.append(Check(f"{band}_zt", abs(middle - ZT_DB[band]) <= ZT_TOLERANCE_DB, f"{middle:.2f} dBOhm at 1 MHz"))
        drops = {code: drop(f"{band}_{code}") for code in (0, 8, 15)}
        checks.append(Check(f"{band}_drop", abs(drops[8] - DROP_DB) <= DROP_TOLERANCE_DB, f"{drops[8]:.2f} dB lower at 13 MHz, code 8"))
        checks.append(Check(f"{band}_code_15_lower", drops[15] >= drops[8] + ORDER_MARGIN_DB, f"{drops[15]:.2f} dB at code 15 against {drops[8]:.2f}"))
        checks.append(Check(f"{band}_code_0_higher", drops[0] <= drops[8] - ORDER_MARGIN_DB, f"{drops[0]:.2f} dB at code 0 against {drops[8]:.2f}"))
        try:
            spans[band] = corner_from_drop(drops[0], TONES[1]) / corner_from_drop(drops[15], TONES[1])
        except MeasureError:
            spans[band] = math.nan

    # the low range's own trim units scale the bank by k with the range, so both ranges span about the same
    # corners. the estimate from the drop at 13 MHz assumes a butterworth shape, which the low range's slower
    # amplifiers bend at code 0, so only a factor of 2 in log span is asked. without its own units the low
    # range would span about 0.3 of the high range's log span.
    share = math.log(spans["low"]) / math.log(spans["high"]) if spans["high"] > 1 and spans["low"] > 0 else math.nan
    checks.append(Check("low_trim_follows", 1 / SPAN_RATIO <= share <= SPAN_RATIO,
                        f"corner span from code 0 to 15 of {spans['low']:.3f} in the low range against {spans['high']:.3f}"))
    return checks


def figures(text, names):
    """{name: int} from the 'name = N' lines of a testbench; a name that is missing or repeated fails."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (-?\d+)\s*$", text)
        if len(values) != 1:
            raise MeasureError(f"the testbench printed {name} {len(values)} times")
        found[name] = int(values[0])
    return found


def icarus(folder, name, sources, names):
    """Compiles and runs one testbench, and returns its figures; its other lines go to stderr."""
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", name, *map(str, sources)], cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise SystemExit(f"error: iverilog failed on {name}; see {log}")
    done = subprocess.run(["vvp", "-n", name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SystemExit(f"error: vvp failed on {name}; see {log}")
    for line in done.stdout.splitlines():
        if line.startswith(("mismatch:", "unknown:")):
            print(line, file=sys.stderr)
    return figures(done.stdout, names)


def cosimulate(folder, header, netlist):
    """The RTL driving the model through one transient; returns {step name: [Ohm at each tone]}."""
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "ctrl", str(RTL)], cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise SystemExit(f"error: iverilog failed on the RTL: {compiled.stderr.strip()}")
    built = subprocess.run(["openvaf", str(MODEL), "-o", str(folder / "nicbuf.osdi")], capture_output=True, text=True)
    if built.returncode != 0 or not (folder / "nicbuf.osdi").exists():
        raise SystemExit(f"error: openvaf failed on the model: {(built.stdout + built.stderr).strip()}")
    output = simulate(folder, "cosim", deck(header, netlist, STEPS))
    # d_cosim carries on with its outputs at 0 when Icarus can't start, so its complaints must stop the bench
    trouble = re.findall(r"(?im)^.*\b(?:unable to open|icarus|vvp|time reversal)\b.*$", output)
    if trouble:
        raise SystemExit(f"error: the RTL did not run in ngspice: {trouble[0].strip()}")
    data = measure.read_wrdata(folder / "cosim.dat")
    if "time" not in data or "vout" not in data:
        raise MeasureError("cosim.dat holds no time or vout column")
    return transimpedances(data["time"].real, data["vout"].real, STEPS)


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise SystemExit(f"error: {', '.join(missing)} not found")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    bench = icarus(folder, "ctrl_tb", [RTL, ROOT / "rtl" / "nicbuf_ctrl_tb.sv"], ("vectors", "checks", "failures"))
    if bench["vectors"] != VECTORS:
        raise MeasureError(f"the self-checking bench applied {bench['vectors']} vectors, not {VECTORS}")
    reset = icarus(folder, "ctrl_reset_tb", [RTL, ROOT / "rtl" / "nicbuf_ctrl_reset_tb.sv"], ("cases", "unknown_after_reset"))

    zt = cosimulate(folder, header, netlist)
    failed = [check for check in judge(zt) if not check.passed]
    for check in failed:
        print(f"failed: {check.name}, {check.detail}", file=sys.stderr)

    for step in STEPS:
        for tone, ohms in zip(TONES, zt[step.name]):
            print(f"zt_{step.name}_{tone / 1e6:g}mhz_ohm = {ohms:.6g}")
    print(f"rtl_failures = {bench['failures']}")
    print(f"cosim_failures = {len(failed)}")
    print(f"failures = {bench['failures'] + len(failed)}")
    print(f"unknown_after_reset = {reset['unknown_after_reset']}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"error: {error}")
