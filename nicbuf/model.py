"""Parameters of the Verilog-A model (model/nicbuf.va) from block simulations, and the decks that run the model.

Every figure is a half circuit of the differential signal: a differential voltage counts half, and a
floating current counts whole, as in the model.
"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from nicbuf import measure

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "nicbuf.osdi"
RANGES = (("high", 1), ("low", 0))
BITS = (1, 2, 4, 8)
MID_CODE = 8
TONES = (61.5e6, 120e6)
TONE_AMPS = 50e-6
# 1.5 MHz is the widest spacing of which both tones and their product at 3 MHz are multiples
RESOLUTION = 1.5e6
# the first integrator's two-tone run. At tt, windows ending 0.1 and 0.2 us earlier moved its product by at most 0.9 dB
TONE_RUN = 1e-6


class ModelError(ValueError):
    pass


# block decks

def pins(code=MID_CODE, high=1):
    """The decoder driven by kit buffers from the pins, as in the channel bench."""
    lines = [f".param high={high}", f".param code={code}",
             "vsupply vdd 0 {vdd}", "vvss vss 0 0",
             "ven en_level 0 {vdd}", "xen en en_level vdd 0 sg13g2_buf_1",
             "vrange range_level 0 {vdd*high}", "xrange range range_level vdd 0 sg13g2_buf_1"]
    for bit in range(3, -1, -1):
        level = f"floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})"
        lines += [f"vtrim{bit} trim{bit}_level 0 {{vdd*({level})}}", f"xtrim{bit} trim{bit} trim{bit}_level vdd 0 sg13g2_buf_1"]
    lines += ["xctrl en range trim3 trim2 trim1 trim0 bias_en bias_enb lo lob tb3 tb2 tb1 tb0 ltb3 ltb2 ltb1 ltb0 vdd vss nicbuf_ctrl",
              "vcm1 vcm1 0 {2*vdd/3}", "vcm2 vcm2 0 {vdd/2}"]
    return lines


def wires(nets):
    """The parent's estimated wire loads on those of its nets that a block bench holds."""
    text = (ROOT / "circuits" / "wires" / "nicbuf.sp").read_text()
    kept = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and not line.startswith("*") and words[1] in nets and words[2] == "vss":
            kept.append(line)
    return kept


def held(nets, level, name="hold"):
    return [f"v{name}{net} {net} 0 {{{level}}}" for net in nets]


def first_integrator(instance="xota1"):
    """OTA1 with r2, c1, r3, r4 and rcm of the range network, the second integrator's nodes held."""
    return [f"{instance} vg1p vg1n v1p v1n cm1 cm1 ib_ota1 vcm1 vdd vss nicbuf_ota1",
            "iota1 ib_ota1 0 20u",
            "xc1p vg1p v1n tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 vss nicbuf_cbank",
            "xc1n vg1n v1p tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 vss nicbuf_cbank",
            "xrnet vg1p vg1n v1p v1n vg2p vg2n outp outn lob vdd vss nicbuf_rnet",
            *held(["vg2p", "vg2n"], "2*vdd/3"), *held(["outp", "outn"], "vdd/2")]


def both_ranges(steps):
    """Control lines that run steps (a function of the range's name) in each range."""
    lines = []
    for name, high in RANGES:
        lines += [f"alterparam high={high}", "reset", *steps(name)]
    return lines


def noise(output, source, path, sweep="dec 5 100k 1meg"):
    """One .noise run and its spectra. The run ends on its integrated plot, and the spectra are in the one before."""
    return ["delete all", f"noise {output} {source} {sweep}", "setplot previous",
            f"wrdata {path} onoise_spectrum inoise_spectrum"]


def deck(title, header, netlist, elements, control):
    return "\n".join([f"* {title}", header, netlist, *elements,
                      ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end", ""])


def buffer_deck(header, netlist):
    """The buffer fed by the Norton source and loaded by the first integrator: input impedance, current
    gain and its output noise current, each side's current sensed by a 0 V source."""
    elements = [
        *pins(),
        "xcb inp inn cbp cbn gatep gaten gatep gaten pbias pbias ib_cb vcm1 bias_en vdd vss nicbuf_cb",
        "icb ib_cb 0 20u",
        "rsource srcp srcn 1k noisy=0", "csource srcp srcn 0.3p", "iin srcn srcp dc 0 ac 1",
        "vinp srcp inp dc 0", "vinn srcn inn dc 0",
        "voutp cbp vg1p dc 0", "voutn cbn vg1n dc 0",
        "houtp noutp 0 voutp 1", "houtn noutn 0 voutn 1",
        *first_integrator(),
        *wires({"inp", "inn", "vg1p", "vg1n", "v1p", "v1n", "lob"}),
    ]

    def steps(name):
        return ["save v(inp) v(inn) i(vinp) i(vinn) i(voutp) i(voutn)",
                "op", "let vx = (v(inp) + v(inn)) / 2", f"wrdata buffer_op_{name}.dat vx",
                "ac dec 20 100k 200meg",
                "let zin = v(inp) - v(inn)", "let iin = (i(vinp) - i(vinn)) / 2", "let iout = (i(voutp) - i(voutn)) / 2",
                f"wrdata buffer_{name}.dat zin iin iout",
                *noise("v(noutp, noutn)", "iin", f"buffer_noise_{name}.dat")]
    return deck("nicbuf_cb with the first integrator as its load", header, netlist, elements, both_ranges(steps))


def amplifier_deck(header, netlist, which):
    """One OTA driven at its inputs by a differential source about 2vdd/3 and loaded as in the channel:
    its loaded gain, the admittance at its inputs and its input-referred noise. Everything that the channel
    hangs on the virtual ground is there, the buffer included for OTA1."""
    if which == "ota1":
        inputs, outputs = ("vg1p", "vg1n"), ("v1p", "v1n")
        elements = [*first_integrator("xdut"),
                    "xcb inp inn vg1p vg1n gatep gaten gatep gaten pbias pbias ib_cb vcm1 bias_en vdd vss nicbuf_cb",
                    "icb ib_cb 0 20u", "rsource inp inn 1k", "csource inp inn 0.3p"]
        nets = {"inp", "inn", "vg1p", "vg1n", "v1p", "v1n", "lob"}
    elif which == "ota2":
        inputs, outputs = ("vg2p", "vg2n"), ("outp", "outn")
        elements = ["xdut vg2p vg2n outp outn cm2 cm2 lo lob ib_ota2 vcm2 vdd vss nicbuf_ota2", "iota2 ib_ota2 0 20u",
                    "xc2p vg2p outn tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 vss nicbuf_cbank",
                    "xc2n vg2n outp tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 vss nicbuf_cbank",
                    "xrnet vg1p vg1n v1p v1n vg2p vg2n outp outn lob vdd vss nicbuf_rnet",
                    *held(["vg1p", "vg1n", "v1p", "v1n"], "2*vdd/3"),
                    "cadcp outp 0 1p", "cadcn outn 0 1p",
                    # the offset loop's sense divider alone, since its integrator would run open here
                    *[f"xdivider{side}{unit} {nodes} vss rppd w=1.00u l=193.79u b=0" for side in "pn"
                      for unit, nodes in enumerate([f"out{side} sense{side}", f"sense{side} top{side}1",
                                                    f"top{side}1 top{side}2", f"top{side}2 vdd"])]]
        nets = {"vg2p", "vg2n", "outp", "outn", "lob"}
    else:
        raise ModelError(f"no amplifier {which!r}")
    positive, negative = inputs
    elements = [*pins(), *elements,
                f"vdrive {positive} 0 dc {{2*vdd/3}} ac 1", "vcentre centre 0 {2*vdd/3}",
                f"emirror {negative} centre {positive} centre -1", *wires(nets)]
    out = f"v({outputs[0]}) - v({outputs[1]})"

    def steps(name):
        return [f"save v({outputs[0]}) v({outputs[1]}) v({positive}) v({negative}) i(vdrive)",
                "ac dec 20 1k 1g", f"let gain = ({out}) / (v({positive}) - v({negative}))",
                f"let y = -i(vdrive) / v({positive})",
                f"wrdata {which}_{name}.dat gain y",
                *noise(f"v({outputs[0]}, {outputs[1]})", "vdrive", f"{which}_noise_{name}.dat")]
    return deck(f"nicbuf_{which} loaded as in the channel", header, netlist, elements, both_ranges(steps))


def tones_deck(header, netlist, amplitude=TONE_AMPS, stop=TONE_RUN):
    """The first integrator with the buffer's output on its virtual ground, both tones driven into vg1 as
    currents: the product at v1, and the transimpedance from vg1 to v1 at the product's frequency to
    refer it back to a current."""
    first, second = TONES
    elements = [*pins(), *first_integrator("xdut"),
                "xcb inp inn vg1p vg1n gatep gaten gatep gaten pbias pbias ib_cb vcm1 bias_en vdd vss nicbuf_cb",
                "icb ib_cb 0 20u", "rsource inp inn 1k", "csource inp inn 0.3p",
                "iac vg1n vg1p dc 0 ac 1",
                f"itone1 vg1n vg1p dc 0 sin(0 {amplitude} {first})", f"itone2 vg1n vg1p dc 0 sin(0 {amplitude} {second})",
                *wires({"inp", "inn", "vg1p", "vg1n", "v1p", "v1n", "lob"})]

    def steps(name):
        return ["save v(v1p) v(v1n) v(vg1p) v(vg1n)", f"ac lin 1 {2 * first - second} {2 * first - second}",
                "let zt = v(v1p) - v(v1n)", f"wrdata tones_{name}_ac.dat zt",
                f"tran 0.1n {stop} 0 0.1n", "let vin = v(vg1p) - v(vg1n)", "let vout = v(v1p) - v(v1n)",
                f"wrdata tones_{name}.dat vin vout"]
    return deck("nicbuf_ota1 with the bank, the range network and the buffer's output, both tones into vg1",
                header, netlist, elements, both_ranges(steps))


def offset_loop_deck(header, netlist):
    """The offset loop driven at its sense inputs about vdd/2, its injection currents into vg1 held at 2vdd/3."""
    elements = [*pins(),
                "xdcoc outp outn injp injn lo lob cmdc cmdc ib_dcoc vcm2 vdd vss nicbuf_dcoc", "idcoc ib_dcoc 0 20u",
                "vdrive outp 0 dc {vdd/2} ac 1", "vcentre centre 0 {vdd/2}", "emirror outn centre outp centre -1",
                "vinjp injp 0 dc {2*vdd/3}", "vinjn injn 0 dc {2*vdd/3}",
                "hinjp ninjp 0 vinjp 1", "hinjn ninjn 0 vinjn 1"]

    def steps(name):
        return ["save i(vinjp) i(vinjn) v(outp) v(outn)", "ac dec 10 0.01 10meg",
                "let y = (i(vinjp) - i(vinjn)) / (v(outp) - v(outn))", f"wrdata dcoc_{name}.dat y",
                *noise("v(ninjp, ninjn)", "vdrive", f"dcoc_noise_{name}.dat")]
    return deck("nicbuf_dcoc into held virtual grounds", header, netlist, elements, both_ranges(steps))


# which rnet port is driven and at which port the current is read, for each resistor
RESISTORS = {"r2": ("v1n", "vg1p"), "r3": ("outn", "vg1p"), "r4": ("v1p", "vg2p"), "rcm": ("vdd", "vg1p")}


def network_deck(header, netlist):
    """The range network with every port held at its level in the channel; each resistor in turn."""
    levels = {"vg1p": "2*vdd/3", "vg1n": "2*vdd/3", "v1p": "2*vdd/3", "v1n": "2*vdd/3",
              "vg2p": "2*vdd/3", "vg2n": "2*vdd/3", "outp": "vdd/2", "outn": "vdd/2"}
    elements = [line for line in pins() if not line.startswith("vsupply")]
    elements += ["vsupply vdd 0 dc {vdd} ac 0", "xrnet vg1p vg1n v1p v1n vg2p vg2n outp outn lob vdd vss nicbuf_rnet"]
    elements += [f"vport{net} {net} 0 dc {{{level}}} ac 0" for net, level in levels.items()]

    def source(net):
        return "vsupply" if net == "vdd" else f"vport{net}"

    def steps(name):
        lines = []
        for resistor, (driven, read) in RESISTORS.items():
            lines += [f"alter @{source(net)}[acmag] = {int(net == driven)}" for net in ["vdd", *levels]]
            lines += [f"save i({source(read)})", "ac lin 13 1meg 13meg",
                      f"let y = i({source(read)})", f"wrdata rnet_{resistor}_{name}.dat y"]
        return lines
    return deck("nicbuf_rnet between held ports", header, netlist, elements, both_ranges(steps))


def bank_deck(header, netlist):
    """The bank as c1, both ends at 2vdd/3, with each bit set alone in both ranges. c2 is the same cell,
    and the MIM has no voltage term, so its output at vdd/2 changes nothing."""
    elements = [*pins(),
                "vvg vg 0 dc {2*vdd/3} ac 1",
                "xbank vg out tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 vss nicbuf_cbank", "vout out 0 {2*vdd/3}"]
    control = []
    for name, high in RANGES:
        for code in (0, *BITS):
            control += [f"alterparam high={high}", f"alterparam code={code}", "reset",
                        "save i(vout)", "ac lin 1 13meg 13meg",
                        "let y = i(vout)", f"wrdata bank_{name}_{code}.dat y"]
    return deck("nicbuf_cbank as c1", header, netlist, elements, control)


def sweep_deck(header, netlist, span=100e-6):
    """The buffer with the first integrator as its load, a differential DC current swept through the Norton source."""
    elements = [
        *pins(),
        "xcb inp inn cbp cbn gatep gaten gatep gaten pbias pbias ib_cb vcm1 bias_en vdd vss nicbuf_cb",
        "icb ib_cb 0 20u",
        "rsource srcp srcn 1k", "iin srcn srcp dc 0",
        "vinp srcp inp dc 0", "vinn srcn inn dc 0",
        "voutp cbp vg1p dc 0", "voutn cbn vg1n dc 0",
        *first_integrator(),
    ]
    control = ["save v(inp) v(inn) i(vinp) i(vinn) i(voutp) i(voutn)", f"dc iin {-span} {span} {span / 20}",
               "let vin = v(inp) - v(inn)", "let iin = (i(vinp) - i(vinn)) / 2", "let iout = (i(voutp) - i(voutn)) / 2",
               "wrdata buffer_sweep.dat vin iin iout"]
    return deck("nicbuf_cb, dc sweep", header, netlist, elements, control)


# the channel on transistors and the model in its place

def compiled():
    """The compiled model, which a bench needs before its first run."""
    if not OSDI.exists():
        raise ModelError(f"{OSDI} is missing; make model builds it from model/nicbuf.va")
    return OSDI


def block_decks(header, netlist, tones=True):
    """(name, deck) of every block run that the model's parameters come from."""
    decks = [("buffer", buffer_deck(header, netlist)), ("sweep", sweep_deck(header, netlist)),
             ("rnet", network_deck(header, netlist)), ("bank", bank_deck(header, netlist)),
             ("ota1", amplifier_deck(header, netlist, "ota1")), ("ota2", amplifier_deck(header, netlist, "ota2")),
             ("dcoc", offset_loop_deck(header, netlist))]
    return decks + [("tones", tones_deck(header, netlist))] * tones


def channel_deck(header, netlist):
    """The transistor channel at code 8: transimpedance in both ranges, and noise at 1 MHz in the high range."""
    control = both_ranges(lambda name: ["save v(outp) v(outn)", "ac dec 40 100 100meg",
                                               "let zt = v(outp) - v(outn)", f"wrdata channel_{name}.dat zt"])
    control += ["alterparam high=1", "reset", *noise("v(outp, outn)", "iin", "channel_noise.dat", "lin 3 0.9meg 1.1meg")]
    elements = [f".include {ROOT / 'benches' / 'channel.inc'}", "iin inn inp dc 0 ac 1"]
    return deck("nicbuf at code 8", header, netlist, elements, control)


def behaviour(card):
    """channel.inc with the model behind the decoder in place of the transistor channel."""
    text = (ROOT / "benches" / "channel.inc").read_text()
    include = re.search(r"(?m)^\.include\s+\S*nicbuf\.sp\s*$", text)
    instance = re.search(r"(?m)^xdut\s+(.*)\s+nicbuf\s*$", text)
    if include is None or instance is None:
        raise ModelError("channel.inc has no '.include ...nicbuf.sp' or 'xdut ... nicbuf' line")
    wrapper = "\n".join([
        f".include {card}",
        ".subckt nicbuf_behaviour inp inn outp outn vdd vss ibias en range trim3 trim2 trim1 trim0",
        "xctrl en range trim3 trim2 trim1 trim0 bias_en bias_enb lo lob tb3 tb2 tb1 tb0 ltb3 ltb2 ltb1 ltb0 vdd vss nicbuf_ctrl",
        "nchannel inp inn outp outn bias_en lob tb3 tb2 tb1 tb0 ltb3 ltb2 ltb1 ltb0 vdd vss nicbuf_corner",
        "* stands for the bias generator's input diode",
        "rbias ibias vss 60k",
        ".ends nicbuf_behaviour"])
    text = text[:include.start()] + wrapper + text[include.end():]
    return re.sub(r"(?m)^(xdut\s+.*\s+)nicbuf\s*$", r"\1nicbuf_behaviour", text)


def model_deck(header, netlist, osdi, card, amplitude=TONE_AMPS, tones=True):
    """The model at code 8: transimpedance in both ranges, noise at 1 MHz and the two tones in both ranges."""
    control = [f"pre_osdi {osdi}"]
    control += both_ranges(lambda name: ["save v(outp) v(outn)", "ac dec 40 100 100meg",
                                               "let zt = v(outp) - v(outn)", f"wrdata model_{name}.dat zt"])
    control += ["alterparam high=1", "reset", *noise("v(outp, outn)", "iin", "model_noise.dat", "lin 3 0.9meg 1.1meg")]
    if tones:
        control += both_ranges(lambda name: ["save v(outp) v(outn)", f"tran 50p {2 / RESOLUTION} 0 50p",
                                             "let vout = v(outp) - v(outn)", f"wrdata {tones_file(name)} vout"])
    first, second = TONES
    elements = [behaviour(card), "iin inn inp dc 0 ac 1",
                f"itone1 inn inp dc 0 sin(0 {amplitude} {first})", f"itone2 inn inp dc 0 sin(0 {amplitude} {second})"]
    return deck("nicbuf_model at code 8", header, netlist, elements, control)


# extraction

def _sweep(frequency, values):
    frequency, values = np.asarray(frequency, float), np.asarray(values, complex)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise ModelError("a sweep needs frequencies and values of the same length, two or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise ModelError("a sweep holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must be positive and rising")
    return frequency, values


def _nearest(frequency, values, at, within=1.3):
    """The sample nearest a frequency on a log scale, which must lie within a factor of it."""
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if not at / within <= frequency[index] <= at * within:
        raise ModelError(f"the sweep has no point near {at:g} Hz")
    return float(frequency[index]), complex(values[index])


def _in_phase(value, what, degrees=10):
    if abs(math.degrees(np.angle(value))) > degrees:
        raise ModelError(f"{what} is {math.degrees(np.angle(value)):.1f} degrees out of phase, so the block is inverted or its sign is wrong")


@dataclasses.dataclass(frozen=True)
class Amplifier:
    dc_gain: float
    unity_hz: float
    second_pole_hz: float


def amplifier(frequency, gain, reference=13e6):
    """Loaded gain as a0 / ((1 + s/w1) (1 + s/w2)), equal to the sweep at its lowest point and at the reference."""
    frequency, gain = _sweep(frequency, gain)
    if frequency[0] > reference / 1e3:
        raise ModelError("the amplifier's sweep must start three decades below the reference")
    _in_phase(gain[0], "the amplifier's low-frequency gain")
    dc_gain = abs(gain[0])
    at, value = _nearest(frequency, gain, reference)
    ratio = dc_gain / value
    product = (1 - ratio.real) / at ** 2
    total = ratio.imag / at
    if total <= 0 or dc_gain <= 1:
        raise ModelError("the amplifier has no gain or no pole below the reference")
    if product <= 0:
        return Amplifier(dc_gain, dc_gain / total, math.inf)
    discriminant = total ** 2 - 4 * product
    if discriminant < 0:
        raise ModelError("the amplifier's response needs complex poles, which the model lacks")
    first = (total + math.sqrt(discriminant)) / 2
    second = (total - math.sqrt(discriminant)) / 2
    return Amplifier(dc_gain, dc_gain / first, 1 / second)


@dataclasses.dataclass(frozen=True)
class Impedance:
    resistance: float
    parallel: float
    inductance: float


def impedance(frequency, z, low=1e6, high=150e6):
    """Input impedance as rin in series with rx parallel to L, from its value at low and at high."""
    frequency, z = _sweep(frequency, z)
    at_low, value_low = _nearest(frequency, z, low)
    at_high, value_high = _nearest(frequency, z, high)
    if value_low.real <= 0 or value_low.imag <= 0:
        raise ModelError(f"the input impedance at {at_low:g} Hz must be resistive and rising, not {value_low:.4g}")
    resistance = value_low.real
    inductance = value_low.imag / (2 * math.pi * at_low)
    conductance = (1 / (value_high - resistance)).real
    if conductance <= 0:
        raise ModelError("the input impedance's real part does not rise towards high frequency")
    return Impedance(resistance, 1 / conductance, inductance)


def current_gain(frequency, gain, at=1e6):
    frequency, gain = _sweep(frequency, gain)
    _, value = _nearest(frequency, gain, at)
    _in_phase(value, "the buffer's current gain")
    return abs(value)


@dataclasses.dataclass(frozen=True)
class Integrator:
    dc: float
    pole_hz: float


def integrator(frequency, admittance, at=8e3):
    """Injection per output volt as -g / (1 + s/wp): g from the lowest point, wp from the point near at."""
    frequency, admittance = _sweep(frequency, admittance)
    first = admittance[0]
    if not (first.real < 0 and abs(first.imag) < 0.2 * abs(first.real)):
        raise ModelError("at low frequency the offset loop's injection does not oppose the output, so the loop is not negative")
    dc = -first.real
    at, value = _nearest(frequency, admittance, at)
    inverse = -1 / value
    if inverse.imag <= 0:
        raise ModelError("the offset loop does not integrate")
    return Integrator(dc, at / (dc * inverse.imag))


@dataclasses.dataclass(frozen=True)
class Noise:
    white: float
    flicker: float


def noise_terms(frequency, density, at=1e6):
    """White density and flicker power at 1 Hz from the point nearest at and the one below it."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2 or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("noise needs densities, finite and not negative, one for each of two frequencies or more")
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if index == 0 or not at / 1.3 <= frequency[index] <= at * 1.3:
        raise ModelError(f"the noise sweep has no point near {at:g} Hz with one below it")
    below, here = frequency[index - 1], frequency[index]
    power_below, power = density[index - 1] ** 2, density[index] ** 2
    flicker = max((power_below - power) / (1 / below - 1 / here), 0.0)
    white = power - flicker / here
    if white < 0:
        white, flicker = 0.0, power * here
    return Noise(math.sqrt(white), flicker)


def cubic(current, voltage):
    """The cubic coefficient of a swept voltage, by a least-squares fit of v0 + r i + k2 i^2 + k3 i^3."""
    current, voltage = np.asarray(current, float), np.asarray(voltage, float)
    if current.shape != voltage.shape or current.size < 7 or not (np.all(np.isfinite(current)) and np.all(np.isfinite(voltage))):
        raise ModelError("the sweep needs seven finite points or more")
    if current.min() >= 0 or current.max() <= 0:
        raise ModelError("the sweep must span both signs of the current")
    basis = np.column_stack([np.ones_like(current), current, current ** 2, current ** 3])
    return float(np.linalg.lstsq(basis, voltage, rcond=None)[0][3])


def _phasors(time, values, bins):
    """Complex amplitudes at the given bins of the last window, referred to time zero."""
    start = time[-1] - 1 / RESOLUTION
    points = 2 ** 13
    coefficients = np.fft.rfft(measure.uniform(time, values, start, time[-1], points)) / points * 2
    return [coefficients[index] * np.exp(-2j * math.pi * index * RESOLUTION * start) for index in bins]


def integrator_cubic(time, vin, vout, transimpedance, admittances, degrees=60):
    """The cubic k of the first integrator in i3 = k i^3, i being its feedback current through r2 and c1,
    from its two-tone run. The feedback current at each tone is the voltage across c1 (vg1 + v1 of the half
    circuit) times that element's admittance at the tone, and the product at v1 is referred back to a
    current by the transimpedance from vg1 to v1 at the product's frequency. Only a product within the
    given angle of 0 or 180 degrees from 3/4 of the tones' cube counts as a cubic."""
    time, vin, vout = (np.asarray(values, float) for values in (time, vin, vout))
    if not (time.shape == vin.shape == vout.shape) or time.size < 2 or not all(np.all(np.isfinite(values)) for values in (time, vin, vout)):
        raise ModelError("the two-tone run needs finite times and values of the same length")
    if np.any(np.diff(time) <= 0) or time[-1] - time[0] < 1.5 / RESOLUTION:
        raise ModelError("the two-tone run must rise in time and last one and a half windows or more")
    if not all(np.isfinite(value) and abs(value) > 0 for value in (transimpedance, *admittances)) or len(admittances) != 2:
        raise ModelError("the transimpedance and both admittances must be finite and not zero")
    bins = [int(round(frequency / RESOLUTION)) for frequency in (*TONES, 2 * TONES[0] - TONES[1])]
    first, second = (phasor * admittance for phasor, admittance in zip(_phasors(time, (vin + vout) / 2, bins[:2]), admittances))
    product, = _phasors(time, vout, bins[2:])
    if min(abs(first), abs(second)) <= 0:
        raise ModelError("the two-tone run carries no tones")
    value = product / transimpedance / (0.75 * first ** 2 * np.conj(second))
    angle = abs(math.degrees(np.angle(value)))
    if degrees < angle < 180 - degrees:
        raise ModelError(f"the first integrator's product is {angle:.0f} degrees from its tones' cube, not a cubic")
    return math.copysign(abs(value), value.real)


def feedback_admittance(values, frequency, low=False):
    """r2 and c1 of the first integrator at code 8 in one range, from the model's parameters."""
    return (1 / values["r2"] + low / values["r2u"]
            + 2j * math.pi * frequency * (bank_value(values, low=low) + (not low) * values["cr2"]))


def resistor(high, low, at=1e6, across=13e6):
    """(r, its low-range unit, the capacitance across it in the high range) from each range's admittance."""
    (high_f, high_y), (low_f, low_y) = _sweep(*high), _sweep(*low)
    _, near = _nearest(high_f, high_y, at)
    _, near_low = _nearest(low_f, low_y, at)
    where, far = _nearest(high_f, high_y, across)
    if near.real <= 0 or near_low.real <= near.real:
        raise ModelError("the low range must conduct more than the high range, and both must conduct")
    return 1 / near.real, 1 / (near_low.real - near.real), far.imag / (2 * math.pi * where)


BANK_NAMES = ("ct0", "ct1", "ct2", "ct3")
LOW_NAMES = ("clt0", "clt1", "clt2", "clt3")


def bank(capacitance):
    """Model parameters from {(range, code): farads} at code 0 and each bit alone, in both ranges."""
    needed = [(name, code) for name, _ in RANGES for code in (0, *BITS)]
    missing = [key for key in needed if key not in capacitance]
    if missing:
        raise ModelError(f"the bank lacks {missing}")
    values = {"cbase": capacitance[("high", 0)], "cl": capacitance[("low", 0)] - capacitance[("high", 0)]}
    for bit, code in enumerate(BITS):
        values[BANK_NAMES[bit]] = capacitance[("high", code)] - capacitance[("high", 0)]
        values[LOW_NAMES[bit]] = capacitance[("low", code)] - capacitance[("low", 0)] - values[BANK_NAMES[bit]]
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0)]
    if bad:
        raise ModelError(f"the bank's {', '.join(bad)} must be positive")
    return values


def bank_value(values, code=MID_CODE, low=False):
    """The bank's capacitance at a code in one range, from the model's parameters."""
    total = values["cbase"] + low * values["cl"]
    for bit, step in enumerate(BITS):
        if code & step:
            total += values[BANK_NAMES[bit]] + low * values[LOW_NAMES[bit]]
    return total


def modelled_admittance(values, which, frequency, gain, low=False):
    """What the model already hangs on an OTA's virtual ground when that OTA is driven alone with a gain
    from its input to its output, per unit of input: r2, c1, r3 and rcm at vg1, r4 and c2 at vg2."""
    s = 2j * math.pi * np.asarray(frequency, float)
    high = not low
    capacitance = bank_value(values, low=low)
    if which == "ota1":
        y2 = 1 / values["r2"] + low / values["r2u"] + s * (capacitance + high * values["cr2"])
        y3 = 1 / values["r3"] + low / values["r3u"] + s * high * values["cr3"]
        return y2 * (1 + gain) + y3 + 1 / values["rcm"] + low / values["rcmu"]
    if which == "ota2":
        y4 = 1 / values["r4"] + low / values["r4u"] + s * high * values["cr4"]
        return y4 + s * capacitance * (1 + gain)
    raise ModelError(f"no amplifier {which!r}")


@dataclasses.dataclass(frozen=True)
class Shunt:
    conductance: float
    capacitance: float


def shunt(frequency, admittance, at=13e6):
    """A residual admittance to ground as g + sC, from its point nearest at."""
    frequency, admittance = _sweep(frequency, admittance)
    where, value = _nearest(frequency, admittance, at)
    capacitance = value.imag / (2 * math.pi * where)
    if capacitance <= 0:
        raise ModelError(f"the virtual ground's residual admittance at {where:g} Hz is {value:.4g}, not capacitive")
    return Shunt(value.real, capacitance)


def worst_difference(model, transistors):
    """(largest absolute difference, its range) between two {range: dB} figures with the same ranges."""
    if not isinstance(model, dict) or not isinstance(transistors, dict) or sorted(model) != sorted(transistors) or not model:
        raise ModelError("the model and the transistors need figures for the same ranges")
    values = [*model.values(), *transistors.values()]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) for value in values):
        raise ModelError("every figure must be a finite number")
    name = max(model, key=lambda key: abs(model[key] - transistors[key]))
    return abs(model[name] - transistors[name]), name


def worst_percent(model, transistors):
    """(largest absolute difference in % of the transistors' figure, its range) between two {range: figure}."""
    worst_difference(model, transistors)
    if any(value <= 0 for value in transistors.values()):
        raise ModelError("the transistors' figures must be positive")
    name = max(model, key=lambda key: abs(model[key] / transistors[key] - 1))
    return 100 * abs(model[name] / transistors[name] - 1), name


def card(parameters, name="nicbuf_corner"):
    """A .model card for the Verilog-A module nicbuf_model."""
    lines = [f".model {name} nicbuf_model"]
    for key, value in parameters.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", key) or not (isinstance(value, float) and math.isfinite(value)):
            raise ModelError(f"parameter {key!r} = {value!r} is not a named finite number")
        lines.append(f"+ {key}={value:.6g}")
    return "\n".join(lines) + "\n"


# from the block benches' files to the model's parameters

def _read(folder, name):
    data = measure.read_wrdata(Path(folder) / name)
    return data["frequency"].real, data


def _pole_parameters(prefix, fit, suffix):
    return {f"{prefix}dc{suffix}": fit.dc_gain, f"{prefix.replace('a', 'f')}{suffix}": fit.unity_hz,
            f"{prefix.replace('a', 'f')}p2{suffix}": min(fit.second_pole_hz, 1e15)}


def parameters(folder, tones=True, corners=None):
    """Every parameter of the model from the files that the block decks wrote in folder.

    corners ({range: Hz}) places the fit of each virtual ground's residual admittance, 12.6 MHz
    unless given."""
    folder = Path(folder)
    values = {}

    frequency, data = _read(folder, "buffer_high.dat")
    fit = impedance(frequency, data["zin"] / data["iin"])
    values.update(rin=fit.resistance, rx=fit.parallel, lin=fit.inductance)
    values["alpha"] = current_gain(frequency, data["iout"] / data["iin"])
    values["vx"] = float(measure.read_wrdata(folder / "buffer_op_high.dat")["vx"][0].real)
    sweep = measure.read_wrdata(folder / "buffer_sweep.dat")
    values["k3"] = cubic(sweep["iin"].real, sweep["vin"].real)
    noise_data = measure.read_wrdata(folder / "buffer_noise_high.dat")
    terms = noise_terms(noise_data["frequency"].real, noise_data["inoise_spectrum"].real)
    values.update(in_cb=terms.white, fn_cb=terms.flicker)

    for resistor_name in RESISTORS:
        high = _read(folder, f"rnet_{resistor_name}_high.dat")
        low = _read(folder, f"rnet_{resistor_name}_low.dat")
        value, unit, across = resistor((high[0], high[1]["y"]), (low[0], low[1]["y"]))
        values[resistor_name] = value
        values[f"{resistor_name}u"] = unit
        if resistor_name != "rcm":
            values[f"c{resistor_name}"] = across

    capacitance = {}
    for name, _ in RANGES:
        for code in (0, *BITS):
            frequency, data = _read(folder, f"bank_{name}_{code}.dat")
            capacitance[(name, code)] = (data["y"][0] / (2j * math.pi * frequency[0])).real
    values.update(bank(capacitance))

    for which, prefix in (("ota1", "a1"), ("ota2", "a2")):
        for name, _ in RANGES:
            suffix = "" if name == "high" else "_low"
            frequency, data = _read(folder, f"{which}_{name}.dat")
            values.update(_pole_parameters(prefix, amplifier(frequency, data["gain"]), suffix))
            # the virtual ground's switches, wiring, input pair and the buffer's output, which the
            # finite gain near the corner turns into less damping
            residual = data["y"] - modelled_admittance(values, which, frequency, data["gain"], name == "low")
            fit = shunt(frequency, residual, *([corners[name]] if corners else []))
            node = f"g{prefix[1]}"
            values.update({f"g{node}{suffix}": fit.conductance, f"c{node}{suffix}": fit.capacitance})
        # the drive is half the differential input, so its input-referred noise is the half circuit's
        noise_data = measure.read_wrdata(folder / f"{which}_noise_high.dat")
        terms = noise_terms(noise_data["frequency"].real, noise_data["inoise_spectrum"].real)
        values.update({f"en{prefix[1]}": terms.white, f"fn{prefix[1]}": terms.flicker})

    # without the first integrator's two-tone run the card keeps the model's own kg1, which moves
    # only its im3 and leaves the ac response, the noise and the offset loop as they are
    for name, _ in RANGES if tones else ():
        suffix = "" if name == "high" else "_low"
        transimpedance = complex(measure.read_wrdata(folder / f"tones_{name}_ac.dat")["zt"][0])
        data = measure.read_wrdata(folder / f"tones_{name}.dat")
        admittances = [feedback_admittance(values, tone, name == "low") for tone in TONES]
        values[f"kg1{suffix}"] = integrator_cubic(data["time"].real, data["vin"].real, data["vout"].real,
                                                  transimpedance, admittances)

    for name, _ in RANGES:
        suffix = "" if name == "high" else "_low"
        frequency, data = _read(folder, f"dcoc_{name}.dat")
        fit = integrator(frequency, data["y"])
        values.update({f"gdc{suffix}": fit.dc, f"fdc{suffix}": fit.pole_hz})
        # onoise is the difference of the two injection currents, twice the half circuit's, and the
        # model carries it as white noise at its density at 1 MHz
        noise_data = measure.read_wrdata(folder / f"dcoc_noise_{name}.dat")
        _, density = _nearest(noise_data["frequency"].real, noise_data["onoise_spectrum"].real, 1e6)
        values[f"in_dc{suffix}"] = density.real / 2
    return {key: float(value) for key, value in values.items()}


@dataclasses.dataclass(frozen=True)
class Figures:
    zt_db: dict
    f3db_mhz: dict
    fhp_khz: dict
    in_pa: float


def figures(folder, prefix):
    """Transimpedance at 1 MHz, the corners at code 8 and the noise at 1 MHz from prefix_*.dat."""
    folder = Path(folder)
    zt, f3db, fhp = {}, {}, {}
    for name, _ in RANGES:
        frequency, data = _read(folder, f"{prefix}_{name}.dat")
        level = 20 * np.log10(np.abs(data["zt"]))
        _in_phase(data["zt"][int(np.argmin(np.abs(frequency - 1e6)))], f"the {prefix}'s transimpedance at 1 MHz in the {name} range")
        zt[name] = measure.value_at(frequency, level, 1e6)
        f3db[name] = measure.corner_above(frequency, level, 1e6) / 1e6
        fhp[name] = measure.corner_below(frequency, level, 1e6) / 1e3
    noise_data = measure.read_wrdata(folder / f"{prefix}_noise.dat")
    frequency = noise_data["frequency"].real
    if frequency.size != 3 or abs(frequency[1] - 1e6) > 1:
        raise ModelError(f"{prefix}_noise.dat has no point at 1 MHz")
    return Figures(zt, f3db, fhp, float(noise_data["inoise_spectrum"][1].real) * 1e12)


def tones_file(name="high"):
    return "model_tones.dat" if name == "high" else f"model_tones_{name}.dat"


def im3_of_tones(time, vout, transimpedance, amplitude):
    """IM3 below one tone, the product fitted with both tones, an offset and a slope over the last window.

    The tones' onset leaves the offset loop recovering for tens of microseconds, a ramp across the
    window that a plain fft puts into the product's bin about 120 dB below the tones."""
    first, second = TONES
    stop = time[-1]
    tones = measure.fit_tones(time, vout, (first, second, 2 * first - second), stop - 1 / RESOLUTION, stop)
    return measure.im3_below_tone(tones[2], transimpedance, amplitude)


def im3(folder, zt_db_at_3mhz, amplitude=TONE_AMPS, name="high"):
    """Input-referred IM3 of the model's two-tone run in one range, in dB below one tone."""
    data = measure.read_wrdata(Path(folder) / tones_file(name))
    return im3_of_tones(data["time"].real, data["vout"].real, 10 ** (zt_db_at_3mhz / 20), amplitude)
