"""Block sizes from the gm/ID tables; circuits/ carries them as printed here."""

import dataclasses
import math

from nicbuf.gmid import at_gm_id

GRID = 10e-9
END_DIFFUSION = 0.34e-6
SHARED_DIFFUSION = 0.38e-6


@dataclasses.dataclass
class Device:
    name: str
    kind: str
    width: float
    length: float
    fingers: int
    reason: str

    def junctions(self):
        """Drain and source areas and perimeters for fingers that share their inner diffusions."""
        finger = self.width / self.fingers
        inner = (self.fingers - 1) / 2
        if self.fingers % 2:
            area = finger * (END_DIFFUSION + inner * SHARED_DIFFUSION)
            perimeter = 2 * (finger * (inner + 1) + END_DIFFUSION + inner * SHARED_DIFFUSION)
            return area, area, perimeter, perimeter
        source = finger * (2 * END_DIFFUSION + (self.fingers - 2) / 2 * SHARED_DIFFUSION)
        drain = finger * SHARED_DIFFUSION / 2 * self.fingers
        source_perimeter = 2 * (finger * (2 + (self.fingers - 2) / 2) + 2 * END_DIFFUSION + (self.fingers - 2) / 2 * SHARED_DIFFUSION)
        drain_perimeter = (finger + SHARED_DIFFUSION) * self.fingers
        return drain, source, drain_perimeter, source_perimeter

    def parameters(self):
        drain, source, drain_perimeter, source_perimeter = self.junctions()
        return (f"w={self.width * 1e6:.3f}u l={self.length * 1e6:.3f}u ng={self.fingers} "
                f"ad={drain * 1e12:.4g}p as={source * 1e12:.4g}p pd={drain_perimeter * 1e6:.4g}u ps={source_perimeter * 1e6:.4g}u")

    def __str__(self):
        return f"{self.name:<10} {self.kind:<13} {self.parameters():<80} {self.reason}"


def snap(value, step=GRID):
    return max(step, round(value / step) * step)


def fingers_for(width, most=5e-6):
    """Fingers of at most this width each, so that every finger is a multiple of the grid."""
    count = max(1, math.ceil(width / most - 1e-9))
    return count, snap(width / count) * count


def mos(name, kind, current, gm_id, length, reason, most_finger=5e-6):
    """A device that carries this current at this gm/ID."""
    point = at_gm_id(kind, length, gm_id)
    count, width = fingers_for(point.width_for(current), most_finger)
    text = f"{reason} (gm/ID {gm_id:g}, {current * 1e6:.0f} uA, gm {gm_id * current * 1e3:.2f} mS, vdsat {point.vdsat * 1e3:.0f} mV)"
    return Device(name, kind, width, length, count, text)


def fixed(name, kind, width, length, fingers, reason):
    return Device(name, kind, width, length, fingers, reason)


def finger_counts(kind, current, gm_id, length, most_finger=5e-6):
    """A maker of devices that are counts of one finger carrying this current at this gm/ID."""
    unit = mos("unit", kind, current, gm_id, length, "", most_finger)
    vdsat = at_gm_id(kind, length, gm_id).vdsat

    def count(name, fingers, reason):
        return fixed(name, kind, unit.width * fingers, unit.length, fingers,
                     f"{reason} ({fingers} x {current * 1e6:g} uA, gm/ID {gm_id:g}, vdsat {vdsat * 1e3:.0f} mV)")

    return count


@dataclasses.dataclass
class Resistor:
    name: str
    width: float
    length: float
    reason: str
    bends: int = 0

    def parameters(self):
        return f"w={self.width * 1e6:.2f}u l={self.length * 1e6:.2f}u b={self.bends}"

    def __str__(self):
        return f"{self.name:<10} {'rppd':<13} {self.parameters():<80} {self.reason}"


@dataclasses.dataclass
class Capacitor:
    name: str
    side: float
    reason: str

    def parameters(self):
        return f"w={self.side * 1e6:.2f}u l={self.side * 1e6:.2f}u"

    def __str__(self):
        return f"{self.name:<10} {'cap_cmim':<13} {self.parameters():<80} {self.reason}"


RPPD_SHEET = 259.2
RPPD_WIDTH_GROWTH = 6e-9
RPPD_HEADS = 70e-6
CMIM_AREA = 1.5e-3
CMIM_EDGE = 40e-12


def rppd_value(width, length):
    """rppd at the typical corner: sheet resistance over the grown width, and two contact heads."""
    return RPPD_SHEET * length / (width + RPPD_WIDTH_GROWTH) + RPPD_HEADS / width


def rppd(name, ohms, width, reason):
    length = snap((ohms - RPPD_HEADS / width) * (width + RPPD_WIDTH_GROWTH) / RPPD_SHEET)
    return Resistor(name, width, length, f"{reason} ({rppd_value(width, length):.1f} Ohm)")


# the kit's rppd model in full: each bend adds 2 (w + 6 nm)/1.85 + 0.18 um of length, and the
# width grows by 12 nm, so legs of one length give the same ratio whatever the sheet resistance
RPPD_MODEL_SHEET = 260.0
RPPD_MODEL_GROWTH = 12e-9


def rppd_bend(width):
    return 2 / 1.85 * (width + 6e-9) + 0.18e-6


def rppd_bent_value(width, leg, bends):
    length = (bends + 1) * leg + bends * rppd_bend(width)
    return RPPD_MODEL_SHEET * length / (width + RPPD_MODEL_GROWTH) + RPPD_HEADS / width


def rppd_bent(name, ohms, width, legs, reason):
    """An rppd drawn as legs of one length, as the PCell draws it with b = legs - 1."""
    bends = legs - 1
    length = (ohms - RPPD_HEADS / width) * (width + RPPD_MODEL_GROWTH) / RPPD_MODEL_SHEET
    leg = snap((length - bends * rppd_bend(width)) / legs)
    return Resistor(name, width, leg, f"{reason} ({rppd_bent_value(width, leg, bends):.1f} Ohm)", bends)


def cmim_value(side):
    return CMIM_AREA * side * side + CMIM_EDGE * 4 * side


def cmim(name, farads, reason):
    side = snap((-4 * CMIM_EDGE + math.sqrt(16 * CMIM_EDGE ** 2 + 4 * CMIM_AREA * farads)) / (2 * CMIM_AREA))
    return Capacitor(name, side, f"{reason} ({cmim_value(side) * 1e12:.4g} pF)")


BLOCKS = {}


def block(function):
    BLOCKS[function.__name__.removeprefix("size_")] = function
    return function


K = 10 ** (13 / 20)
F0 = 13e6
# r3 makes up the 0.073 dB that the buffer and amplifiers lose at tt (bench zt)
R3_LOSS_DB = 0.073
R3 = 1000.0 * 10 ** (R3_LOSS_DB / 20)
R2 = 1000.0
R4 = 2000.0
RCM = 2000.0
C_TRIMMED = 1 / (2 * math.pi * F0 * math.sqrt(1000.0 * R4))
# the capacitance that 13 MHz takes ranges from 0.75 to 1.31 of c_trimmed over the process corners
# and passive crossings, margin included. codes 1 and 14 reach those ends, which leaves a code at each end
TRIM_REACH = (0.75, 1.31)
TRIM_SPARE = 1
_REACH_RATIO = TRIM_REACH[1] / TRIM_REACH[0]
TRIM_STEP = (_REACH_RATIO - 1) / (15 - TRIM_SPARE * (1 + _REACH_RATIO))
C_BOTTOM = TRIM_REACH[0] * C_TRIMMED / (1 + TRIM_SPARE * TRIM_STEP)
C_STEP = TRIM_STEP * C_BOTTOM
# an off switch leaves its drain capacitance to vg in series with its idle unit. per metre of width,
# fitted to the bank at every code in both ranges at tt, with the idle plate held at vg's level, so the
# junction sits at zero bias (0.145 fF/um with the plate at vss)
SWITCH_OFF_CAP = 0.201e-15 / 1e-6
# r2's off range switch puts its junction, at zero bias, across c1 in the high range only, and half of
# it counts in each bank. the figure is the same fit with the plate tied to out at vg's level
JUNCTION_ZERO_BIAS = 0.19e-15 / 1e-6

# ohm um of a 0.13 um pmos switch from gmid/switch.sp, at the vg end (2vdd/3) and at the vdd end
SWITCH_VG_SLOW = 75.85 * 100
SWITCH_VDD_SLOW = 25.86 * 100
SWITCH_VG_TYPICAL = 39.01 * 100
SWITCH_VDD_TYPICAL = 20.16 * 100
SWITCH_FINGER = 5e-6
# a switch at the vdd end conducts worst when hot: the same deck gives 28.59 Ohm at ss, 85 C, 1.08 V
SWITCH_VDD_HOT = 28.59 * 100
# vg2 sits at 0.709 V in the low range at slow, 11 mV under 2vdd/3, where the same deck gives 80.93 Ohm.
# the banks' switches are sized there, since c2's low-range switch hangs on vg2
SWITCH_VG2_SLOW = 80.93 * 100


def switch(name, ohms, at_vdd, reason, at_vg=SWITCH_VG_SLOW):
    """Sized 5 % below its limit at the corner where it conducts worst."""
    ohm_um, corner = at_vg, "ss, -20 C, 1.08 V"
    if at_vdd:
        ohm_um, corner = max((SWITCH_VDD_SLOW, corner), (SWITCH_VDD_HOT, "ss, 85 C, 1.08 V"))
    count = math.ceil(ohm_um / (0.95 * ohms) * 1e-6 / SWITCH_FINGER)
    return fixed(name, "sg13_lv_pmos", count * SWITCH_FINGER, 0.13e-6, count,
                 f"{reason} (at most {ohms:.2f} Ohm at {corner})")


@block
def size_rnet():
    parts = []
    for name, ohms, at_vdd in (("r3", R3, False), ("r2", R2, False), ("r4", R4, False), ("rcm", RCM, True)):
        unit = ohms / (K - 1)
        parts.append(rppd(name, ohms, 2e-6, f"{name} of the high range" + ", makes up the typical loss" * (name == "r3")))
        parts.append(switch(f"s{name}", 0.02 * unit, at_vdd, f"2 % of the {unit:.1f} Ohm unit that divides {name} by k"))
        on = 0.95 * 0.02 * unit * (SWITCH_VDD_TYPICAL / SWITCH_VDD_HOT if at_vdd else SWITCH_VG_TYPICAL / SWITCH_VG_SLOW)
        parts.append(rppd(f"u{name}", unit - on, 4e-6, f"unit r/(k-1) less the switch's typical {on:.1f} Ohm"))
    return parts


def _series(first, second):
    return first * second / (first + second)


def _off(unit, width):
    return _series(unit, SWITCH_OFF_CAP * width)


def cbank_design():
    """The bank's capacitors and switches, solved so that each bit steps the bank, off switch included, by its share of C_STEP."""
    big = 3.0
    tau = big * (K - 1) * C_BOTTOM
    units, low_units = [], []
    for bit in range(4):
        step = C_STEP * 2 ** bit
        unit = step
        for _ in range(30):
            width = switch("", tau / unit, False, "", SWITCH_VG2_SLOW).width
            unit = step + _off(unit, width)
        units.append(cmim(f"ct{bit}", unit, f"trim bit {bit}, steps the bank by {TRIM_STEP:.2%} of its code-0 value with its off switch"))
        low_units.append(cmim(f"clt{bit}", (K - 1) * unit, f"low-range trim bit {bit}, (k-1) times its unit"))
    unit_values = [cmim_value(part.side) for part in units]
    low_values = [cmim_value(part.side) for part in low_units]
    trim_switches = [switch(f"st{bit}", tau / value, False, "trim bit, same time constant as the low-range switch", SWITCH_VG2_SLOW) for bit, value in enumerate(unit_values)]
    low_switches = [switch(f"slt{bit}", tau / value, False, "low-range trim bit, same time constant", SWITCH_VG2_SLOW) for bit, value in enumerate(low_values)]
    range_switch = switch("sl", big, False, "low-range unit, 3 Ohm", SWITCH_VG2_SLOW)

    trim_off = sum(_off(value, part.width) for value, part in zip(unit_values, trim_switches))
    low_trim_off = sum(_off(value, part.width) for value, part in zip(low_values, low_switches))
    r2_switch = next(part for part in size_rnet() if part.name == "sr2")
    r2_junction = JUNCTION_ZERO_BIAS * r2_switch.width / 2
    range_unit = (K - 1) * C_BOTTOM
    for _ in range(30):
        fixed_part = C_BOTTOM - r2_junction - trim_off - low_trim_off - _off(range_unit, range_switch.width)
        range_unit = K * C_BOTTOM - fixed_part - trim_off - low_trim_off
    return {
        "fixed": cmim("cfix", fixed_part, f"code 1 gives {TRIM_REACH[0]:g} of the 13 MHz value, off switches and half of r2's included"),
        "units": units, "low_units": low_units,
        "range": cmim("cl", range_unit / 4, "a quarter of the low-range unit, which makes the bank k times that of the high range"),
        "trim_switches": trim_switches, "low_switches": low_switches, "range_switch": range_switch,
        "r2_switch": r2_switch,
    }


def hold(name, reason):
    return fixed(name, "sg13_lv_nmos", 0.15e-6, 20e-6, 1, reason)


def trim_banks():
    """{range: (fixed, on, off)}: the bank as drawn, where each bit adds on when set and off through its off switch when clear."""
    design = cbank_design()
    units = [cmim_value(part.side) for part in design["units"]]
    low_units = [cmim_value(part.side) for part in design["low_units"]]
    fixed_part = cmim_value(design["fixed"].side)
    range_unit = 4 * cmim_value(design["range"].side)
    trim_off = [_off(value, part.width) for value, part in zip(units, design["trim_switches"])]
    low_off = [_off(value, part.width) for value, part in zip(low_units, design["low_switches"])]
    r2_junction = JUNCTION_ZERO_BIAS * design["r2_switch"].width / 2
    high_fixed = fixed_part + _off(range_unit, design["range_switch"].width) + sum(low_off) + r2_junction
    return {
        "high": (high_fixed, tuple(units), tuple(trim_off)),
        "low": (fixed_part + range_unit, tuple(a + b for a, b in zip(units, low_units)), tuple(a + b for a, b in zip(trim_off, low_off))),
    }


@block
def size_cbank():
    design = cbank_design()
    parts = [design["fixed"], *design["units"], design["range"], *design["low_units"], design["range_switch"]]
    plate = "holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more"
    parts.append(hold("hl", plate))
    for bit in range(4):
        parts += [design["trim_switches"][bit], hold(f"ht{bit}", plate), design["low_switches"][bit], hold(f"hlt{bit}", plate)]
    return parts


@block
def size_dcoc():
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    um = 1e-6

    # mirror units of 2 uA, repeated as fingers so that every ratio is a finger count
    nunit = mos("nunit", nmos, 2e-6, 15, 2 * um, "")
    punit = mos("punit", pmos, 2e-6, 8, 2 * um, "")

    def nmirror(name, units, reason):
        return fixed(name, nmos, nunit.width * units, nunit.length, units, f"{reason} ({units} x 2 uA nmos units, gm/ID 15, vdsat 142 mV)")

    def pmirror(name, units, reason):
        return fixed(name, pmos, punit.width * units, punit.length, units, f"{reason} ({units} x 2 uA pmos units, gm/ID 8, vsg 0.57 V)")

    fold = "20 um by 8 um for 0.3 mV of threshold mismatch, gm/ID 12 keeps 0.1 V above vdsat at 1.08 V"
    sink = "8 um long for matching, gm/ID 11, replica of the cmfb output diode"
    pair = "20 um by 4 um for 0.4 mV of threshold mismatch, deep weak inversion (gm/ID 27 at 1 uA)"
    cascode_p = mos("mcpp", pmos, 1e-6, 24, 1 * um, "folded cascode, low vsg leaves the fold sources headroom")
    cascode_n = mos("mcnp", nmos, 1e-6, 24, 1 * um, "output cascode, low vgs leaves the sinks headroom")
    dda = "cmfb pair, weak inversion so that its tail keeps 0.2 V at vdd/2 slow and cold"
    top = "balanced with its tail, gm/ID 8 keeps 0.14 V above vdsat at vdd/3"
    tail = "30 uA sets the correction range, gm/ID 15 fits under the pair at vdd/2"
    gm = "three times the width that 30 uA needs, so that 90 uA in the low range leaves the tails their headroom"
    return [
        pmirror("mpib", 10, "diode on ib, 20 uA"),
        pmirror("mpnb", 2, "feeds the nmos master"),
        nmirror("mnnb", 2, "nmos master"),
        pmirror("mpcb", 1, "feeds the ncasc diode"),
        mos("mncb", nmos, 2e-6, 6, 4 * um, "ncasc diode, sinks 0.1 V above vdsat at every corner"),
        nmirror("mnvb", 1, "pulls the pcasc diode"),
        mos("mpvb", pmos, 2e-6, 5.5, 4 * um, "pcasc diode, fold sources 0.1 V above vdsat at every corner"),
        nmirror("mnfd", 1, "feeds the fold master"),
        dataclasses.replace(cascode_n, name="mnfdc", reason="holds mnfd at the vds of mnnb for an exact 2 uA"),
        fixed("mpfd", pmos, 20 * um, 8 * um, 4, "fold master, " + fold),
        nmirror("mtail", 1, "integrator tail"),
        fixed("minp", nmos, 20 * um, 4 * um, 4, pair),
        fixed("minn", nmos, 20 * um, 4 * um, 4, pair),
        fixed("mfoldp", pmos, 20 * um, 8 * um, 4, fold),
        fixed("mfoldn", pmos, 20 * um, 8 * um, 4, fold),
        cascode_p,
        dataclasses.replace(cascode_p, name="mcpn"),
        cascode_n,
        dataclasses.replace(cascode_n, name="mcnn"),
        fixed("msinkp", nmos, 2.2 * um, 8 * um, 1, sink),
        fixed("msinkn", nmos, 2.2 * um, 8 * um, 1, sink),
        nmirror("mctp", 1, "cmfb tail"),
        nmirror("mctn", 1, "cmfb tail"),
        mos("mcsp", nmos, 1e-6, 20, 2 * um, dda),
        mos("mcrp", nmos, 1e-6, 20, 2 * um, dda),
        mos("mcsn", nmos, 1e-6, 20, 2 * um, dda),
        mos("mcrn", nmos, 1e-6, 20, 2 * um, dda),
        pmirror("mpcs", 1, "cmfb load diode"),
        pmirror("mpcr", 1, "cmfb load diode, matches mpcs"),
        pmirror("mpcm", 1, "copies the sensed current into cmo"),
        fixed("mncm1", nmos, 2.2 * um, 8 * um, 1, "cmo diode, two sink replicas for 2 uA"),
        fixed("mncm2", nmos, 2.2 * um, 8 * um, 1, "cmo diode, two sink replicas for 2 uA"),
        pmirror("mtopp", 15, top),
        pmirror("mtopn", 15, top),
        fixed("mgp", nmos, 235.2 * um, 2 * um, 48, gm),
        fixed("mgn", nmos, 235.2 * um, 2 * um, 48, gm),
        nmirror("mgtp", 15, tail),
        nmirror("mgtn", 15, tail),
        pmirror("mtoplp", 30, "low-range units, switched at the gate, " + top),
        pmirror("mtopln", 30, "low-range units, switched at the gate, " + top),
        nmirror("mgtlp", 30, "low-range units, switched at the gate, triple the correction range"),
        nmirror("mgtln", 30, "low-range units, switched at the gate, triple the correction range"),
        fixed("mpassp", pmos, 1 * um, 0.13 * um, 1, "passes ib's gate to the low-range sources"),
        fixed("moffp", pmos, 1 * um, 0.13 * um, 1, "holds the low-range sources off in the high range"),
        fixed("mpassn", nmos, 1 * um, 0.13 * um, 1, "passes nbias to the low-range tails"),
        fixed("moffn", nmos, 1 * um, 0.13 * um, 1, "holds the low-range tails off in the high range"),
        fixed("mlow", nmos, 8 * um, 0.13 * um, 2, "low-range switch, 150 Ohm with its gate at vdd"),
        rppd("rsense", 50e3, 1 * um, "divider unit, one to sp and three to vdd give 0.75 of v(sp, sn) at 0.625 vdd"),
        rppd("rdeg", 23.26e3, 1 * um, "source to source, 76 uS a side against 2 kOhm of channel for 8 kHz"),
        rppd("rlow", 2.57e3, 2 * um, "two with mlow in parallel with rdeg, k times the gm in the low range"),
        cmim("cdiff", 3.6e-12, "four from intp to intn, 33 pF of integration with cside and the gm gates"),
        cmim("cside", 3.75e-12, "intp and intn to vss, sets the cmfb crossover near 340 kHz"),
    ]


@block
def size_cb():
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    um = 1e-6

    # every source and sink is a count of one 10 uA finger, so the servo's copies are single fingers
    source = finger_counts(pmos, 10e-6, 7, 2 * um, most_finger=10 * um)
    sink = finger_counts(nmos, 10e-6, 8, 4 * um, most_finger=10 * um)

    mdiode = mos("mdiode", pmos, 20e-6, 10, 1 * um, "diode on ib, low vsg leaves the bias output its headroom")
    mcg = mos("mcg", nmos, 600e-6, 15.7, 0.13 * um, "common gate, 9 mS for zin, shortest channel so that its gate adds little to the loop")
    sense_cg = mcg.width / mcg.fingers * 10e-6 / (600e-6 / mcg.fingers)
    shift = ("level-shift source, 0.4 uA at a low gm so that its noise on the shift capacitor stays small, "
             "38 um2 because the two halves' shifts set the buffer's input offset, which drives current through the source")
    servo = "servo pair, 3 uA each, holds sense at vcm within 20 mV"
    servo_load = "servo load, low vsg leaves the pair its vds at 1.08 V"
    rshift = 960e3
    return [
        mdiode,
        fixed("mfeed", pmos, mdiode.width, mdiode.length, mdiode.fingers, "feeds mndiode, copy of mdiode"),
        sink("mndiode", 2, "nmos master, 4 um long for low flicker and output resistance"),
        sink("mtie", 2, "copy of mndiode into the source master"),
        source("mpmaster", 2, "source master, diode"),
        source("msource", 60, "600 uA into outp, gm/ID 7 keeps 80 mV above vdsat at 1.08 V and 85 C"),
        sink("msink", 60, "600 uA out of inp"),
        sink("mfbsink", 13, "load of mfb"),
        sink("menable", 1, "switch that opens the replica branch without ib"),
        mcg,
        mos("mfb", pmos, 140e-6, 18, 0.25 * um, "feedback stage, 0.25 um keeps its ft well above the 0.75 GHz crossover, width for flicker"),
        source("msensesource", 1, "servo copy of a source finger, drain held at vcm"),
        fixed("msensecg", nmos, 2.4 * um, mcg.length, 1,
              f"servo copy of mcg at 10 uA, {sense_cg * 1e6:.2f} um widened to 2.4 um for the narrow-width threshold, so that sense_p sits at x"),
        sink("msensesink", 1, "servo copy of a sink finger"),
        mos("mservotail", nmos, 6e-6, 8, 4 * um, "servo tail", most_finger=0.9 * um),
        mos("mservop", nmos, 3e-6, 20, 1 * um, servo),
        mos("mservoupd", pmos, 3e-6, 20, 1 * um, servo_load),
        mos("mservomirror", nmos, 3e-6, 12, 2 * um, "servo mirror into pbias"),
        fixed("mshift", pmos, 2.4 * um, 16 * um, 1, shift),
        fixed("mreplica", pmos, 9.6 * um, 16 * um, 4, "four copies of mshift, vdd - vsg tracks the corner"),
        fixed("mfast", pmos, 48 * um, 16 * um, 20, "twenty copies of mshift, on while the start-up pulse lasts"),
        fixed("mfastsw", nmos, 4 * um, 0.13 * um, 2, "connects rfast to x, 0.36 to 0.60 kOhm over the corners"),
        fixed("mfastpassp", pmos, 1 * um, 0.13 * um, 1, "passes replica to the fast sources, carries no dc"),
        fixed("mfastpassn", nmos, 1 * um, 0.13 * um, 1, "beside mfastpassp, which alone is off at ss and -20 C with replica at 0.47 V"),
        fixed("mfastoff", pmos, 1 * um, 0.13 * um, 1, "holds the fast sources off"),
        fixed("mtimer", nmos, 0.3 * um, 8 * um, 1, "discharges ctimer with about 0.3 uA, 3.5 to 6.5 us of pulse"),
        fixed("mtimerreset", pmos, 0.3 * um, 0.13 * um, 1, "holds ctimer at vdd while en is low"),
        fixed("mexpiredp", pmos, 0.3 * um, 1 * um, 1, "first inverter, long so that the slow edge draws little current"),
        fixed("mexpiredn", nmos, 0.3 * um, 1 * um, 1, "first inverter"),
        fixed("mfastonp", pmos, 0.6 * um, 0.5 * um, 1, "inverters after the first, edges of a few ns"),
        fixed("mfastonn", nmos, 0.3 * um, 0.5 * um, 1, "inverters after the first"),
        rppd_bent("rshift", rshift, 0.5 * um, 40, "shift of about 0.38 V at 0.4 uA, high value for low noise"),
        rppd_bent("rreplica", 390e3, 0.5 * um, 16, "replica current (vdd - vsg)/r, so the shift is 0.6 of vdd - vsg"),
        rppd_bent("rfast", rshift / 20 - 460, 0.5 * um, 2, "rshift over 20 less the switch's 0.46 kOhm at tt, same drop at 21 times the current"),
        cmim("cshift", 5e-12, "three a side across rshift, 15 pF puts the shift noise corner at 11 kHz"),
        cmim("ccomp", 85e-15, "gate of mcg to vss, with the drawn wiring sets 50 degrees of phase margin and zin under 47 Ohm"),
        cmim("cservo", 8e-12, "sense to vss, dominant pole of the servo, about 0.9 MHz of crossover"),
        cmim("ctimer", 2.4e-12, "start-up pulse of about 4.7 us at tt"),
    ]


@block
def size_bias():
    nmos = "sg13_lv_nmos"
    um = 1e-6

    # 2 uA fingers, so that mrefd, mref and the outputs are finger counts of one device
    master = finger_counts(nmos, 2e-6, 18, 1 * um)
    cascoded = finger_counts(nmos, 2e-6, 20, 0.5 * um)

    return [
        master("mref", 4, "master, 8 uA"),
        master("mrefd", 1, "diode beside the master, takes rcas's 2 uA"),
        cascoded("mrefc", 4, "diode-connected cascode of the master"),
        master("mout", 10, "20 uA output"),
        cascoded("moutc", 10, "output cascode, gate at ibias"),
        fixed("mdis", nmos, 2 * um, 0.13 * um, 1, "pulls ibias to vss while en is low, 20 mV at 10 uA"),
        fixed("mdivsw", "sg13_lv_pmos", 10 * um, 0.13 * um, 2, "cuts the divider while en is low, under 0.1 % of its 300 kOhm"),
        rppd_bent("rcas", 140e3, 1 * um, 4, "2 uA across it sets mref's drain 0.1 V above its vdsat"),
        rppd("rdiv", 50e3, 1 * um, "divider unit, six in series for 4 uA at 1.2 V"),
        cmim("cvcm", 5e-12, "one on vcm1 and one on vcm2, 0.4 MHz against the divider"),
    ]


def amplifier_bias():
    """The amplifiers' diode on ib and their nmos master of 20 uA, so that every tail is a finger count of the master."""
    pdiode = mos("mpib", "sg13_lv_pmos", 20e-6, 10, 1e-6, "diode on ib")
    ndiode = mos("mnnb", "sg13_lv_nmos", 20e-6, 12, 1e-6, "nmos master")

    def ncopy(name, units, reason):
        return fixed(name, "sg13_lv_nmos", ndiode.width * units, ndiode.length, ndiode.fingers * units,
                     f"{reason} ({units} x mnnb, gm/ID 12, vdsat 162 mV)")

    return pdiode, ndiode, ncopy


@block
def size_ota1():
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    um = 1e-6

    pdiode, ndiode, ncopy = amplifier_bias()

    pair = "input pair, 8.4 mS keeps the amplifier under 4 pA/rtHz at the channel input"
    load = "first-stage load, 1 um long for flicker, its vsg biases the output stage"
    cross = "cross-coupled, cancels about 0.6 of the first-stage conductance"
    out = "output stage at the load's vsg, 1.4 mA so that its gm into the low range's 150 Ohm holds the corner over supply and temperature"
    sink = "output sink, its current follows the output stage through the cmfb"
    sense = "cmfb pair at 2vdd/3, gm/ID 17"
    diode = "cmfb diode load, low vsg leaves the pair its vds at 1.08 V and 85 C"
    return [
        pdiode,
        fixed("mpnb", pmos, pdiode.width, pdiode.length, pdiode.fingers, "feeds mnnb, same as mpib"),
        ndiode,
        ncopy("mtail", 40, "800 uA tail"),
        mos("m1p", nmos, 400e-6, 21, 0.5 * um, pair),
        mos("m1n", nmos, 400e-6, 21, 0.5 * um, pair),
        mos("mlp", pmos, 372e-6, 12, 1 * um, load),
        mos("mln", pmos, 372e-6, 12, 1 * um, load),
        mos("mxp", pmos, 28e-6, 12, 1 * um, cross),
        mos("mxn", pmos, 28e-6, 12, 1 * um, cross),
        fixed("mop", pmos, 643.5 * um, 0.25 * um, 130, out + " (130 fingers of 4.95 um, 13.6 gm/ID)"),
        fixed("mon", pmos, 643.5 * um, 0.25 * um, 130, out + " (130 fingers of 4.95 um, 13.6 gm/ID)"),
        mos("mnp", nmos, 1400e-6, 10, 0.5 * um, sink),
        mos("mnn", nmos, 1400e-6, 10, 0.5 * um, sink),
        ncopy("mctp", 2, "cmfb tail"),
        ncopy("mctn", 2, "cmfb tail"),
        mos("mcsp", nmos, 20e-6, 17, 0.5 * um, sense),
        mos("mcrp", nmos, 20e-6, 17, 0.5 * um, sense),
        mos("mcsn", nmos, 20e-6, 17, 0.5 * um, sense),
        mos("mcrn", nmos, 20e-6, 17, 0.5 * um, sense),
        mos("mpcs", pmos, 40e-6, 14, 0.5 * um, diode),
        mos("mpcr", pmos, 40e-6, 14, 0.5 * um, diode),
        mos("mpcm", pmos, 40e-6, 14, 0.5 * um, "copies the sensed current into cmo"),
        mos("mncm", nmos, 56.0e-6, 10, 0.5 * um, "cmo diode, sized at tt so that the sinks match the output stage"),
        fixed("mwake", pmos, 0.3 * um, 10 * um, 1, "pulls sleep up with about 1 uA, loses to mdown whenever ib flows"),
        ncopy("mdown", 1, "holds sleep low while ib flows"),
        fixed("mdis", nmos, 1 * um, 0.13 * um, 1, "pulls cmo to vss while ib is off, so that the sinks stop"),
        rppd("rsense", 30e3, 0.5 * um, "first-stage common-mode sense, one a side"),
        cmim("csense", 150e-15, "across each rsense, keeps the first-stage common mode fast"),
        rppd("rzero", 300, 4 * um, "in series with ccomp, moves the zero into the left half plane"),
        cmim("ccomp", 2.2e-12, "miller capacitor, keeps the biquad loop above 50 degrees at ss with bcs passives"),
    ]


@block
def size_ota2():
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    um = 1e-6

    pdiode, ndiode, ncopy = amplifier_bias()

    pair = "input pair, 1 um long for gain"
    load = "first-stage load, same length as the output stage so that their ratio holds at every corner"
    cross = "cross-coupled, cancels 0.65 of the first-stage conductance"
    out = "output stage, sized at the table's vds for 1.5 mA at its own, 1.3 mA at slow"
    sink = "output sink for the high range, 1.5 mA and 0.2 mA from rcm, 0.25 um keeps the cmo pole above the cmfb crossover"
    low = "added in the low range for rcm's 0.9 mA"
    sense = "cmfb pair at vdd/2, weak inversion and 1 um long so that its tail stays 50 mV above vdsat slow and cold"
    diode = "cmfb diode load, low vsg leaves the pair its vds at 1.08 V and 85 C"
    return [
        pdiode,
        fixed("mpnb", pmos, pdiode.width, pdiode.length, pdiode.fingers, "feeds mnnb, same as mpib"),
        ndiode,
        ncopy("mtail", 20, "400 uA tail"),
        mos("m1p", nmos, 200e-6, 16, 1 * um, pair),
        mos("m1n", nmos, 200e-6, 16, 1 * um, pair),
        mos("mlp", pmos, 189e-6, 14, 0.25 * um, load),
        mos("mln", pmos, 189e-6, 14, 0.25 * um, load),
        mos("mxp", pmos, 11e-6, 14, 0.25 * um, cross),
        mos("mxn", pmos, 11e-6, 14, 0.25 * um, cross),
        mos("mop", pmos, 1400e-6, 14, 0.25 * um, out),
        mos("mon", pmos, 1400e-6, 14, 0.25 * um, out),
        mos("mnp", nmos, 1700e-6, 10, 0.25 * um, sink),
        mos("mnn", nmos, 1700e-6, 10, 0.25 * um, sink),
        mos("mlowp", nmos, 700e-6, 10, 0.25 * um, low),
        mos("mlown", nmos, 700e-6, 10, 0.25 * um, low),
        fixed("mpass", nmos, 2 * um, 0.13 * um, 1, "passes cmi to the low-range sinks, gate capacitance only"),
        fixed("moff", nmos, 1 * um, 0.13 * um, 1, "holds the low-range sinks off in the high range"),
        ncopy("mctp", 3, "cmfb tail"),
        ncopy("mctn", 3, "cmfb tail"),
        mos("mcsp", nmos, 30e-6, 24, 1 * um, sense),
        mos("mcrp", nmos, 30e-6, 24, 1 * um, sense),
        mos("mcsn", nmos, 30e-6, 24, 1 * um, sense),
        mos("mcrn", nmos, 30e-6, 24, 1 * um, sense),
        mos("mpcs", pmos, 60e-6, 14, 0.5 * um, diode),
        mos("mpcr", pmos, 60e-6, 14, 0.5 * um, diode),
        mos("mpcm", pmos, 60e-6, 14, 0.5 * um, "copies the sensed current into cmo"),
        mos("mncm", nmos, 66.9e-6, 10, 0.25 * um, "cmo diode, sized at tt so that v2 sits at vdd/2"),
        fixed("mwake", pmos, 0.3 * um, 10 * um, 1, "pulls sleep up with about 1 uA, loses to mdown whenever ib flows"),
        ncopy("mdown", 1, "holds sleep low while ib flows"),
        fixed("mdis", nmos, 1 * um, 0.13 * um, 1, "pulls cmo to vss while ib is off, so that the sinks stop"),
        rppd("rsense", 30e3, 0.5 * um, "first-stage common-mode sense, one a side"),
        cmim("csense", 150e-15, "across each rsense, keeps the first-stage common mode fast"),
        rppd("rzero", 350, 4 * um, "in series with ccomp, moves the zero into the left half plane"),
        cmim("ccomp", 0.8e-12, "miller capacitor, about 280 MHz of loop crossover in the high range"),
    ]


# gate drivers, two inverters for each switch gate. the decoder's kit cells see only the small first
# stage, and the last stage is sized for its gates and wiring at the load estimate of the sdc
GATE_CAP = 12e-15 / 1e-12
DRIVE_EDGE = 2e-9
DRIVE_SWING = 0.8 * 1.08
# mean current per metre of a 0.13 um last stage over 10 to 90 % of the swing into a switch array at ss,
# -20 C, 1.08 V. the nmos figure sits below the 360 uA/um seen with a sharp input, because the first
# stage's own edge delays the fall
PMOS_DRIVE = 138e-6 / 1e-6
NMOS_DRIVE = 280e-6 / 1e-6
FIRST_STAGE = (1e-6, 2e-6)
HOLD_AREA = hold("", "").width * hold("", "").length
BANK_WIRES = {"tb0": 20e-15, "tb1": 20e-15, "tb2": 20e-15, "tb3": 30e-15, "lob": 60e-15,
              "ltb0": 20e-15, "ltb1": 20e-15, "ltb2": 30e-15, "ltb3": 40e-15}
RANGE_WIRE = 100e-15


def gate_driver(gate, width, holds, wire, what):
    """First and last stage of one buffer, the last one giving DRIVE_EDGE into its load."""
    load = GATE_CAP * (width * 0.13e-6 + holds * HOLD_AREA) + wire
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    parts = [fixed(f"nin_{gate}", nmos, FIRST_STAGE[0], 0.13e-6, 1, "small input, a few fF on the decoder"),
             fixed(f"pin_{gate}", pmos, FIRST_STAGE[1], 0.13e-6, 1, "twice the nmos")]
    for name, kind, drive, smallest in ((f"nout_{gate}", nmos, NMOS_DRIVE, FIRST_STAGE[0]), (f"pout_{gate}", pmos, PMOS_DRIVE, FIRST_STAGE[1])):
        count, total = fingers_for(max(smallest, load * DRIVE_SWING / (DRIVE_EDGE * drive)))
        if total <= smallest:
            reason = f"first stage's size, already faster than {DRIVE_EDGE * 1e9:g} ns into {what} ({load * 1e12:.3g} pF with wiring)"
        else:
            edge = "fall" if kind == nmos else "rise"
            reason = f"{edge} of {DRIVE_EDGE * 1e9:g} ns into {what}, {load * 1e12:.3g} pF with wiring, at ss, -20 C, 1.08 V"
        parts.append(fixed(name, kind, total, 0.13e-6, count, reason))
    return parts


@block
def size_bankdrive():
    design = cbank_design()
    gates = {f"tb{bit}": design["trim_switches"][bit] for bit in range(4)}
    gates["lob"] = design["range_switch"]
    gates.update({f"ltb{bit}": design["low_switches"][bit] for bit in range(4)})
    parts = []
    for gate, switch_device in gates.items():
        parts += gate_driver(gate, 2 * switch_device.width, 2, BANK_WIRES[gate], f"{switch_device.name} and its hold in both banks")
    return parts


# on a return to the high range the banks' low-range switches open first, and the range network's
# switches only once the banks' gate charge has left vg1 and vg2 through the low range's resistors
RANGE_LATE_CAP = 40e-15


@block
def size_rangedrive():
    switches = [part for part in size_rnet() if part.name.startswith("s")]
    width = 2 * sum(part.width for part in switches)
    nmos, pmos = "sg13_lv_nmos", "sg13_lv_pmos"
    driver = gate_driver("lob", width, 0, RANGE_WIRE, "the eight range switches")
    delay = "slow rise into cslow delays the range switches' opening by 5.5 to 9.5 ns over fast, tt and slow"
    return driver[:2] + [
        fixed("nearly", nmos, FIRST_STAGE[0], 0.13e-6, 1, "restores lob for the nand"),
        fixed("pearly", pmos, FIRST_STAGE[1], 0.13e-6, 1, "restores lob for the nand"),
        fixed("nslow", nmos, FIRST_STAGE[0], 0.13e-6, 1, "pulls slow down at once, so the range switches close with lob"),
        fixed("pslow", pmos, 0.3e-6, 2e-6, 1, delay),
        cmim("cslow", RANGE_LATE_CAP, "load of pslow"),
        fixed("nlate_b", nmos, FIRST_STAGE[0], 0.13e-6, 1, "two inverters restore the slow edge for the nand"),
        fixed("plate_b", pmos, FIRST_STAGE[1], 0.13e-6, 1, "two inverters restore the slow edge for the nand"),
        fixed("nlate", nmos, FIRST_STAGE[0], 0.13e-6, 1, "two inverters restore the slow edge for the nand"),
        fixed("plate", pmos, FIRST_STAGE[1], 0.13e-6, 1, "two inverters restore the slow edge for the nand"),
        fixed("nnand_early", nmos, 2 * FIRST_STAGE[0], 0.13e-6, 1, "nand of lob and its late copy, stacked pair twice the inverter's nmos"),
        fixed("nnand_late", nmos, 2 * FIRST_STAGE[0], 0.13e-6, 1, "nand of lob and its late copy, stacked pair twice the inverter's nmos"),
        fixed("pnand_early", pmos, FIRST_STAGE[1], 0.13e-6, 1, "nand of lob and its late copy"),
        fixed("pnand_late", pmos, FIRST_STAGE[1], 0.13e-6, 1, "nand of lob and its late copy"),
    ] + driver[2:]


def main():
    for name, function in BLOCKS.items():
        print(f"nicbuf_{name}")
        for device in function():
            print(f"  {device}")
        print()


if __name__ == "__main__":
    main()
