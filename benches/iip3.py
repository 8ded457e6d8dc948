import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nicbuf import frontend, measure, model  # noqa: E402
from nicbuf.spice import run as simulate  # noqa: E402

LO = 2.6e9
FIRST, SECOND = 61.5e6, 120e6
PRODUCT = 2 * FIRST - SECOND
SMALL = 3e6
SETTLE = 0.2e-6
WINDOW = 1 / 1.5e6
TONE_DBM = -20.0

# the mixer's time average as the gm stage sees it, as in the nf bench
LOAD_OHMS = 2 * (35 + 17.5)
INPUT_LEVEL = 0.4


def tones_deck(header, netlist, card, tones, amplitude):
    """The gm stage on transistors into the mixer's time average, the fundamental carried down by an ideal
    multiplier into the channel's Verilog-A model, high range, code 8."""
    elements = [
        model.behaviour(card),
        "iref vdd ref 10u",
        *(f"vrf{index}p rf{index}p {'rf' + str(index - 1) + 'p' if index else '0'} dc 0 sin(0 {amplitude / 2:.6e} {LO + tone:.9e})"
          for index, tone in enumerate(tones)),
        *(f"vrf{index}n rf{index}n {'rf' + str(index - 1) + 'n' if index else '0'} dc 0 sin(0 {-amplitude / 2:.6e} {LO + tone:.9e})"
          for index, tone in enumerate(tones)),
        f"rrfp rf{len(tones) - 1}p rfp 50",
        f"rrfn rf{len(tones) - 1}n rfn 50",
        "xgm rfp rfn gmp gmn ref en vdd 0 nicbuf_gm",
        "vsensep gmp loadp 0",
        "vsensen gmn loadn 0",
        f"vlevel level 0 {INPUT_LEVEL}",
        f"rloadp loadp level {LOAD_OHMS / 2}",
        f"rloadn loadn level {LOAD_OHMS / 2}",
        # the 25 % mixer's fundamental, 2 sqrt(2)/pi, times the lo, whose baseband half is sqrt(2)/pi
        f"bdown inn inp i = {2 * frontend.MIXER_GAIN:.9f} * (i(vsensep) - i(vsensen)) / 2 * cos({2 * math.pi * LO:.9e} * time)",
    ]
    stop = SETTLE + WINDOW
    control = [f"pre_osdi {model.OSDI}", "save v(outp) v(outn) v(rfp) v(rfn)",
               f"tran 15p {stop:.6e} {SETTLE - 20e-9:.6e} 15p", "let vout = v(outp) - v(outn)",
               "let vrf = v(rfp) - v(rfn)", "wrdata tones.dat vout vrf"]
    return model.deck("nicbuf_gm into the channel model, two tones", header, netlist, elements, control)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"
    osdi = model.compiled()

    # the model's parameters from the block decks at this corner, as the model bench takes them
    with ThreadPoolExecutor(max_workers=4) as pool:
        for job in [pool.submit(simulate, folder, name, deck) for name, deck in model.block_decks(header, netlist)]:
            job.result()
    card = folder / "model.inc"
    card.write_text(model.card(model.parameters(folder)))

    # two tones at the row's level, and one small tone in the band for the conversion gain
    amplitude = 2 * math.sqrt(2 * 100 * 10 ** (TONE_DBM / 10) * 1e-3)
    (folder / "two").mkdir(exist_ok=True)
    (folder / "one").mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, folder / "two", "tones", tones_deck(header, netlist, card, (FIRST, SECOND), amplitude)),
                pool.submit(simulate, folder / "one", "tones", tones_deck(header, netlist, card, (SMALL,), amplitude / 10))]
        for job in jobs:
            job.result()

    two = measure.read_wrdata(folder / "two" / "tones.dat")
    one = measure.read_wrdata(folder / "one" / "tones.dat")
    period = 1 / LO
    time = two["time"].real
    stop = time[-1] - 2 * period
    start = stop - WINDOW
    pin = frontend.phasor(time, two["vrf"].real, LO + FIRST, start, stop, others=(LO + SECOND,))
    product = frontend.phasor(time, two["vout"].real, PRODUCT, start, stop, average=period, others=(FIRST, SECOND))
    time = one["time"].real
    stop = time[-1] - 2 * period
    start = stop - 1 / SMALL
    gain = abs(frontend.phasor(time, one["vout"].real, SMALL, start, stop, average=period)) / abs(
        frontend.phasor(time, one["vrf"].real, LO + SMALL, start, stop))
    frontend.print_intercept(abs(pin), gain, abs(product), "model_gain_db")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ModelError) as error:
        sys.exit(f"error: {error}")
