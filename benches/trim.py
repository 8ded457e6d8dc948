import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nicbuf import measure, trim  # noqa: E402
from nicbuf.spice import run as simulate  # noqa: E402

TRIM_VDD, TRIM_TEMP = 1.2, 27


def at_trim_point(header):
    """The header with the trim step's supply and temperature in place of the run's."""
    if not re.search(r"(?m)^\.temp\s", header) or not re.search(r"(?m)^\.param vdd=", header):
        raise SystemExit("error: the header has no .temp or .param vdd line to replace")
    header = re.sub(r"(?m)^\.temp\s.*$", f".temp {TRIM_TEMP}", header)
    return re.sub(r"(?m)^\.param vdd=.*$", f".param vdd={TRIM_VDD}", header)


def deck(header, netlist, steps):
    """One deck that sweeps the channel once for each (name, high, code)."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for name, high, code in steps:
        control += [f"alterparam high={high}", f"alterparam code={code}", "reset", "save v(outp) v(outn)",
                    "ac dec 100 1meg 60meg", "let zt = v(outp) - v(outn)", f"wrdata {name}.dat zt"]
    return "\n".join([
        "* nicbuf corner trim", header, netlist,
        f".include {ROOT / 'benches' / 'channel.inc'}",
        "iin inn inp dc 0 ac 1",
        ".control", *control, ".endc", ".end", ""])


def corner(folder, name):
    return measure.f3db_of(folder / f"{name}.dat")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"

    trim_header = at_trim_point(header)
    simulate(folder, "trim_step", deck(trim_header, netlist, [("mid_high", 1, trim.MID_CODE), ("mid_low", 0, trim.MID_CODE)]))
    found = trim.codes({"high": corner(folder, "mid_high"), "low": corner(folder, "mid_low")})
    for result in found.values():
        print(f"code_{result.range} = {result.code}")
        if result.clamped:
            print(f"note: {result}")

    simulate(folder, "trim_set", deck(trim_header, netlist, [("set_high", 1, found["high"].code), ("set_low", 0, found["low"].code)]))
    for result in found.values():
        print(f"f3db_set_{result.range}_mhz = {corner(folder, 'set_' + result.range) / 1e6:.5f}")
        print(f"predicted_{result.range}_mhz = {result.corner_hz / 1e6:.5f}")

    held = [("held_high", 1, found["high"].code), ("held_low", 0, found["low"].code),
            ("here_mid_high", 1, trim.MID_CODE), ("here_mid_low", 0, trim.MID_CODE)]
    simulate(folder, "held", deck(header, netlist, held))
    print(f"f3db_high_mhz = {corner(folder, 'held_high') / 1e6:.5f}")
    print(f"f3db_low_mhz = {corner(folder, 'held_low') / 1e6:.5f}")
    print(f"f3db_mid_high_mhz = {corner(folder, 'here_mid_high') / 1e6:.5f}")
    print(f"f3db_mid_low_mhz = {corner(folder, 'here_mid_low') / 1e6:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, trim.TrimError) as error:
        sys.exit(f"error: {error}")
