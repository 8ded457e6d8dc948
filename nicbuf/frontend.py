"""Figures of the i/q front end from its bench runs; each command prints 'name = number' lines."""

import argparse
import cmath
import math
import sys
from pathlib import Path

import numpy as np

from nicbuf.measure import MeasureError, im3_below_tone, read_wrdata

# current conversion of a 25 % mixer at the fundamental, and the share of white noise that it folds
MIXER_GAIN = math.sqrt(2) / math.pi
MIXER_WHITE = 0.5


def phasor(time, value, frequency, start, stop, step=1e-12, average=None, others=()):
    """Complex amplitude of one tone, a cos(w t + phi) as a e^(j phi), over [start, stop), by least squares.

    The run is resampled on a grid of step seconds, fine enough that lo ripple at a few GHz is not
    aliased, and an offset, a slope and the other tones are fitted beside the tone. With average
    (one lo period, in s) each sample is first the mean over that period, which removes the lo's
    harmonics."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise, and match the values in length")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not finite")
    if frequency <= 0 or stop <= start or start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run, {time[0]:g} to {time[-1]:g} s")
    if frequency * (stop - start) < 1 - 1e-9:
        raise MeasureError(f"the window holds less than one period of {frequency:g} Hz")
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, time, value)
    if average:
        width = int(round(average / step))
        if width < 2 or width * step > (stop - start) / 4:
            raise MeasureError(f"an average over {average:g} s does not fit the window and its grid")
        if start - width * step < time[0] - 1e-15 or stop + width * step > time[-1] + 1e-15:
            raise MeasureError("the run must reach one averaging period beyond both ends of the window")
        padded = np.interp(np.arange(start - width * step, stop + width * step, step), time, value)
        kernel = np.ones(width) / width
        samples = np.convolve(padded, kernel, mode="same")[width:width + grid.size]
    columns = [np.ones_like(grid), (grid - start) / (stop - start) - 0.5]
    for tone in (frequency, *others):
        phase = 2 * np.pi * tone * grid
        columns += [np.cos(phase), np.sin(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return complex(solution[2], -solution[3])


def conversion(baseband, rf):
    """Baseband current per rf volt, from their phasors."""
    if abs(rf) == 0 or not cmath.isfinite(rf) or not cmath.isfinite(baseband):
        raise MeasureError("the rf and baseband phasors must be finite and the rf one not zero")
    return abs(baseband) / abs(rf)


def imbalance_db(in_phase, quadrature):
    """Gain of the i path over the q path, in dB."""
    if abs(in_phase) == 0 or abs(quadrature) == 0:
        raise MeasureError("a channel has no signal")
    return 20 * math.log10(abs(in_phase) / abs(quadrature))


def phase_error_deg(in_phase, quadrature):
    """How far the angle between the i and q phasors lies from 90 degrees, signed."""
    if abs(in_phase) == 0 or abs(quadrature) == 0:
        raise MeasureError("a channel has no signal")
    between = abs(math.degrees(cmath.phase(in_phase / quadrature)))
    return between - 90


def gain_db(conversion_siemens, transimpedance_ohms):
    """Voltage conversion gain from the rf pins to a channel's output."""
    for name, number in (("conversion", conversion_siemens), ("transimpedance", transimpedance_ohms)):
        if not (math.isfinite(number) and number > 0):
            raise MeasureError(f"the {name} must be a positive finite number, not {number}")
    return 20 * math.log10(conversion_siemens * transimpedance_ohms)


def noise_figure_db(source, stage, channel):
    """DSB noise figure of the front end from noise currents, the mixer taken as its time average.

    source and stage are the gm stage's differential output noise currents (A^2/Hz) at the carrier,
    from the 100 Ohm source and from its own devices, and channel is the channel's input noise
    current (A^2/Hz) at baseband. The source's noise in both sidebands of the fundamental is the
    reference. The rest of its folded noise, the stage's and the channel's are added noise."""
    for name, number in (("source", source), ("stage", stage), ("channel", channel)):
        if not (math.isfinite(number) and number >= 0):
            raise MeasureError(f"the {name} noise must be finite and not negative, not {number}")
    if source == 0:
        raise MeasureError("the source noise must not be zero")
    reference = 2 * MIXER_GAIN ** 2 * source
    total = MIXER_WHITE * (source + stage) + channel
    return 10 * math.log10(total / reference)


def iip3_dbm(tone_volts, product_ratio_db, ohms=100.0):
    """Input intercept in dBm from the peak tone at the pins and how far the product lies below a tone."""
    if not (math.isfinite(tone_volts) and tone_volts > 0 and math.isfinite(product_ratio_db)):
        raise MeasureError("the tone must be a positive finite voltage and the ratio finite")
    tone_dbm = 10 * math.log10(tone_volts ** 2 / (2 * ohms) / 1e-3)
    return tone_dbm + product_ratio_db / 2


# commands

def _window(time, frequency):
    stop = float(time[-1])
    return stop - 1 / frequency, stop


def command_iq(folder, offset):
    """Conversion gain in both ranges, gain imbalance and phase error, from rf.dat and the channel's zt in each range."""
    data = read_wrdata(Path(folder) / "rf.dat")
    missing = [name for name in ("time", "vrf", "ii", "iq") if name not in data]
    if missing:
        raise MeasureError(f"rf.dat lacks {', '.join(missing)}")
    time = data["time"].real
    start, stop = _window(time, offset)
    if not (Path(folder) / "carrier.txt").exists():
        raise MeasureError("carrier.txt with the rf tone's frequency is missing")
    carrier = float(np.loadtxt(Path(folder) / "carrier.txt"))
    if not carrier > offset:
        raise MeasureError(f"the rf tone at {carrier:g} Hz must lie above the offset")
    rf = phasor(time, data["vrf"].real, carrier, start, stop)
    # the baseband window ends two lo periods early, so that its average has data on both sides
    period = 1 / (carrier - offset)
    in_phase = phasor(time, data["ii"].real, offset, start - 2 * period, stop - 2 * period, average=period)
    quadrature = phasor(time, data["iq"].real, offset, start - 2 * period, stop - 2 * period, average=period)
    worse = min(conversion(in_phase, rf), conversion(quadrature, rf))
    print(f"rf_mv = {abs(rf) * 1e3:.4f}")
    print(f"conversion_i_ms = {conversion(in_phase, rf) * 1e3:.4f}")
    print(f"conversion_q_ms = {conversion(quadrature, rf) * 1e3:.4f}")
    print(f"imbalance_db = {abs(imbalance_db(in_phase, quadrature)):.4f}")
    print(f"phase_error_deg = {abs(phase_error_deg(in_phase, quadrature)):.4f}")
    for name in ("high", "low"):
        zt = read_wrdata(Path(folder) / f"zt_{name}.dat")
        if "zt" not in zt:
            raise MeasureError(f"zt_{name}.dat lacks zt")
        transimpedance = float(np.abs(zt["zt"][0]))
        print(f"zt_{name}_ohm = {transimpedance:.2f}")
        print(f"gain_{name}_db = {gain_db(worse, transimpedance):.3f}")


def _columns(path, names):
    data = read_wrdata(path)
    missing = [name for name in ("time", *names) if name not in data]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return data["time"].real, [data[name].real for name in names]


def command_full(path, offset, lo):
    """Conversion gain, gain imbalance and phase error of the whole front end from its outputs."""
    time, (rf_pins, in_phase, quadrature) = _columns(path, ("vrf", "vi", "vq"))
    period = 1 / lo
    stop = float(time[-1]) - 2 * period
    start = stop - 1 / offset
    rf = phasor(time, rf_pins, lo + offset, start, stop)
    outputs = [phasor(time, value, offset, start, stop, average=period) for value in (in_phase, quadrature)]
    gains = [20 * math.log10(abs(output) / abs(rf)) for output in outputs]
    print(f"gain_i_db = {gains[0]:.3f}")
    print(f"gain_q_db = {gains[1]:.3f}")
    print(f"gain_db = {min(gains):.3f}")
    print(f"imbalance_db = {abs(imbalance_db(*outputs)):.4f}")
    print(f"phase_error_deg = {abs(phase_error_deg(*outputs)):.4f}")


def command_full_iip3(path, small, lo, first=61.5e6, second=120e6):
    """Out-of-band IIP3 of the whole front end from two blockers and a small tone in the band."""
    time, (rf_pins, output) = _columns(path, ("vrf", "vi"))
    period = 1 / lo
    stop = float(time[-1]) - 2 * period
    start = stop - 1 / 1.5e6
    product = 2 * first - second
    rf_tones = [lo + first, lo + second, lo + small]
    pin = phasor(time, rf_pins, rf_tones[0], start, stop, others=rf_tones[1:])
    reference = phasor(time, rf_pins, rf_tones[2], start, stop, others=rf_tones[:2])
    baseband = (first, second, small, second - first)
    distortion = phasor(time, output, product, start, stop, average=period, others=baseband)
    wanted = phasor(time, output, small, start, stop, average=period, others=(first, second, product, second - first))
    print_intercept(abs(pin), abs(wanted) / abs(reference), abs(distortion))


def print_intercept(tone_volts, gain, product_volts, gain_name="gain_db"):
    """The figures of a two-tone test: a tone at the pins, the gain in the band, the product and the intercept."""
    ratio = 20 * math.log10(gain * tone_volts / product_volts)
    print(f"tone_dbm = {10 * math.log10(tone_volts ** 2 / 200 / 1e-3):.3f}")
    print(f"{gain_name} = {20 * math.log10(gain):.3f}")
    print(f"im3_below_tone_db = {ratio:.3f}")
    print(f"iip3_dbm = {iip3_dbm(tone_volts, ratio):.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nicbuf.frontend")
    sub = parser.add_subparsers(dest="what", required=True)
    iq = sub.add_parser("iq")
    iq.add_argument("folder")
    iq.add_argument("--offset", type=float, default=3e6)
    full = sub.add_parser("full")
    full.add_argument("path")
    full.add_argument("--offset", type=float, default=3e6)
    full.add_argument("--lo", type=float, default=2.6e9)
    full_iip3 = sub.add_parser("full-iip3")
    full_iip3.add_argument("path")
    full_iip3.add_argument("--small", type=float, default=4.5e6)
    full_iip3.add_argument("--lo", type=float, default=2.6e9)
    args = parser.parse_args(argv)
    try:
        if args.what == "iq":
            command_iq(args.folder, args.offset)
        elif args.what == "full":
            command_full(args.path, args.offset, args.lo)
        else:
            command_full_iip3(args.path, args.small, args.lo)
    except (MeasureError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
