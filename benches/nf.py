import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nicbuf import frontend, measure  # noqa: E402
from nicbuf.spice import run as simulate  # noqa: E402

LO, OFFSET = 2.6e9, 3e6

# the mixer's time average as the gm stage sees it at the carrier: per side a switch of 35 ohm in
# series with half the buffers' 35 ohm, to the buffers' input level
LOAD_OHMS = 2 * (35 + 17.5)
INPUT_LEVEL = 0.4


def stage_deck(header, netlist, name, noisy):
    """Noise of the gm stage's output current into the mixer's time average, with or without the source's."""
    return "\n".join([
        "* nicbuf_gm output noise at the carrier, time-averaged mixer load", header, netlist,
        "vsupply vdd 0 {vdd}",
        "iref vdd ref 10u",
        "ven en 0 {vdd}",
        "vrfp rf_sourcep 0 dc 0 ac 0.5",
        "vrfn rf_sourcen 0 dc 0 ac 0.5 180",
        f"rrfp rf_sourcep rfp 50 noisy={noisy}",
        f"rrfn rf_sourcen rfn 50 noisy={noisy}",
        "xgm rfp rfn outp outn ref en vdd 0 nicbuf_gm",
        f"vlevel level 0 {INPUT_LEVEL}",
        f"rloadp outp level {LOAD_OHMS / 2} noisy=0",
        f"rloadn outn level {LOAD_OHMS / 2} noisy=0",
        ".control", "set wr_singlescale", "set wr_vecnames",
        # the first noise run of a deck leaves its spectra in noise1
        f"noise v(outp,outn) vrfp lin 1 {LO:g} {LO:g}", "setplot noise1",
        "let density = onoise_spectrum", f"wrdata noise_{name}.dat density",
        ".endc", ".end", ""])


def channel_deck(header, netlist):
    """The channel's input noise current at the offset, high range, source resistor noiseless."""
    return "\n".join([
        "* nicbuf input noise current at the offset", header, netlist,
        f".include {ROOT / 'benches' / 'channel.inc'}",
        "iin inn inp dc 0 ac 1",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"noise v(outp,outn) iin lin 1 {OFFSET:g} {OFFSET:g}", "setplot noise1",
        "let density = inoise_spectrum", "wrdata noise_channel.dat density",
        ".endc", ".end", ""])


def density(folder, name):
    data = measure.read_wrdata(folder / f"noise_{name}.dat")
    if "density" not in data or len(data["density"]) != 1:
        raise measure.MeasureError(f"noise_{name}.dat holds no single noise density")
    return float(data["density"].real[0])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(simulate, folder, "all", stage_deck(header, netlist, "all", 1)),
                pool.submit(simulate, folder, "stage", stage_deck(header, netlist, "stage", 0)),
                pool.submit(simulate, folder, "channel", channel_deck(header, netlist))]
        for job in jobs:
            job.result()

    # output voltages across the load turned into the load's current
    total = (density(folder, "all") / LOAD_OHMS) ** 2
    stage = (density(folder, "stage") / LOAD_OHMS) ** 2
    channel = density(folder, "channel") ** 2
    if not total > stage:
        raise measure.MeasureError("the source adds no noise at the gm stage's output")
    print(f"stage_source_pa = {math.sqrt(total - stage) * 1e12:.3f}")
    print(f"stage_own_pa = {math.sqrt(stage) * 1e12:.3f}")
    print(f"channel_pa = {math.sqrt(channel) * 1e12:.3f}")
    print(f"nf_db = {frontend.noise_figure_db(total - stage, stage, channel):.3f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
