"""Measurements on the wrdata files that the benches write; each command prints 'name = number' lines."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """{name: array} from a wrdata file written with wr_vecnames and wr_singlescale; a complex vector fills two columns."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    columns, index = {}, 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def _checked(frequency, magnitude_db):
    frequency, magnitude_db = np.asarray(frequency, float), np.asarray(magnitude_db, float)
    if frequency.shape != magnitude_db.shape or frequency.size < 2:
        raise MeasureError("frequency and magnitude need the same length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude_db))):
        raise MeasureError("a frequency or magnitude is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return frequency, magnitude_db


def value_at(frequency, magnitude_db, at):
    """The magnitude at one frequency, interpolated on a log frequency axis."""
    frequency, magnitude_db = _checked(frequency, magnitude_db)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), magnitude_db))


def _crossing(frequency, magnitude_db, level, indices):
    for first, second in indices:
        low, high = magnitude_db[first] - level, magnitude_db[second] - level
        if low == 0:
            return float(frequency[first])
        if low * high < 0:
            share = low / (low - high)
            logs = np.log10(frequency[[first, second]])
            return float(10 ** (logs[0] + share * (logs[1] - logs[0])))
    return None


def corner_above(frequency, magnitude_db, reference=1e6, drop=3.0):
    """The first frequency above the reference at which the magnitude has fallen by drop dB."""
    frequency, magnitude_db = _checked(frequency, magnitude_db)
    level = value_at(frequency, magnitude_db, reference) - drop
    start = int(np.searchsorted(frequency, reference))
    found = _crossing(frequency, magnitude_db, level, ((i, i + 1) for i in range(max(start - 1, 0), len(frequency) - 1)))
    if found is None or found < reference:
        raise MeasureError(f"the magnitude never falls {drop} dB below its value at {reference:g} Hz within the sweep")
    return found


def corner_below(frequency, magnitude_db, reference=1e6, drop=3.0):
    """The first frequency below the reference, going down, at which the magnitude has fallen by drop dB."""
    frequency, magnitude_db = _checked(frequency, magnitude_db)
    level = value_at(frequency, magnitude_db, reference) - drop
    start = int(np.searchsorted(frequency, reference))
    found = _crossing(frequency, magnitude_db, level, ((i - 1, i) for i in range(min(start, len(frequency) - 1), 0, -1)))
    if found is None or found > reference:
        raise MeasureError(f"the magnitude never falls {drop} dB below its value at {reference:g} Hz down to {frequency[0]:g} Hz")
    return found


def uniform(time, value, start, stop, points):
    """The waveform resampled at points equal steps from start, stop excluded, as a coherent FFT wants."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise, and match the values in length")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the waveform holds a value that is not finite")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run, {time[0]:g} to {time[-1]:g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return np.interp(grid, time, value)


def tone_amplitude(time, value, frequency, periods, settle=0.0):
    """Peak amplitude of one tone over whole periods after settle, by a least-squares fit with an offset."""
    if frequency <= 0 or periods < 1:
        raise MeasureError("a tone needs a positive frequency and one period or more")
    stop = settle + periods / frequency
    samples = uniform(time, value, settle, stop, max(64, 64 * int(periods)))
    phase = 2 * np.pi * frequency * (settle + (stop - settle) * np.arange(samples.size) / samples.size)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(sine, cosine))


def fit_tones(time, value, frequencies, start, stop):
    """Peak amplitude of each tone over [start, stop), by a least-squares fit with an offset and a slope.

    The window must hold whole periods of every tone, so that the tones are orthogonal in it."""
    length = stop - start
    for frequency in frequencies:
        periods = frequency * length
        if frequency <= 0 or periods < 1 or abs(periods - round(periods)) > 1e-6 * periods:
            raise MeasureError(f"{frequency:g} Hz does not fit whole periods into {length:g} s")
    points = max(256, int(round(64 * max(frequencies) * length)))
    samples = uniform(time, value, start, stop, points)
    moment = start + length * np.arange(points) / points
    columns = [np.ones(points), (moment - start) / length - 0.5]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * moment
        columns += [np.sin(phase), np.cos(phase)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    return [float(math.hypot(solution[2 + 2 * index], solution[3 + 2 * index])) for index in range(len(frequencies))]


def im3_below_tone(product_volts, transimpedance_ohms, tone_amps):
    """Input-referred IM3: how far, in dB, the product referred to the input lies below one input tone."""
    for name, number in (("product", product_volts), ("transimpedance", transimpedance_ohms), ("tone", tone_amps)):
        if not (math.isfinite(number) and number > 0):
            raise MeasureError(f"the {name} must be a positive finite number, not {number}")
    return 20 * math.log10(tone_amps * transimpedance_ohms / product_volts)


def settle_time(time, values, targets, bands, start=0.0):
    """The last moment after start at which any waveform lies outside target +- band; start if none ever does."""
    time = np.asarray(time, float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise, two points or more")
    if not (len(values) == len(targets) == len(bands)) or not values:
        raise MeasureError("each waveform needs its target and band")
    outside = np.zeros(time.size, bool)
    for value, target, band in zip(values, targets, bands):
        value = np.asarray(value, float)
        if value.shape != time.shape or not np.all(np.isfinite(value)) or not band > 0:
            raise MeasureError("a waveform does not match the time, is not finite, or has no positive band")
        outside |= np.abs(value - target) > band
    outside &= time >= start
    if outside[-1]:
        raise MeasureError(f"the waveforms are still outside their bands at the end of the run, {time[-1]:g} s")
    if not outside.any():
        return start
    return float(time[np.nonzero(outside)[0][-1] + 1])


def settled_value(time, value, tail=0.1, flat=5e-3):
    """The mean of the last tail share of the run, which must stay within flat of it."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise MeasureError("a waveform does not match the time or is not finite")
    last = time >= time[-1] - tail * (time[-1] - time[0])
    level = float(np.mean(value[last]))
    if np.max(np.abs(value[last] - level)) > flat:
        raise MeasureError(f"a waveform still moves by more than {flat * 1e3:g} mV over the last {tail:.0%} of the run")
    return level


def startup_times(time, outp, outn, shifts, supply, enable_at, shift_band=50e-3):
    """Settling after enable of the outputs (common mode and difference) and of each level shift, in s."""
    common, difference = (np.asarray(outp) + np.asarray(outn)) / 2, np.asarray(outp) - np.asarray(outn)
    outputs = settle_time(time, [common, difference], [supply / 2, 0.0], [30e-3, 20e-3], enable_at) - enable_at
    if not shifts:
        raise MeasureError("the level shifts are missing")
    levels = [settled_value(time, shift) for shift in shifts]
    shift = settle_time(time, shifts, levels, [shift_band] * len(shifts), enable_at) - enable_at
    return outputs, shift


def worst(values, sense):
    """The worst of several figures: the lowest for sense 'min', the highest for 'max'."""
    values = list(values)
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise MeasureError("worst needs finite numbers")
    if sense not in ("min", "max"):
        raise MeasureError(f"sense is 'min' or 'max', not {sense!r}")
    return min(values) if sense == "min" else max(values)


def band_worst(frequency, values, low, high, sense):
    """The worst value between two frequencies, both included."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if frequency.shape != values.shape:
        raise MeasureError("frequency and values need the same length")
    if frequency.min() > low * (1 + 1e-9) or frequency.max() < high * (1 - 1e-9):
        raise MeasureError(f"the sweep does not span {low:g} to {high:g} Hz")
    inside = (frequency >= low) & (frequency <= high)

    # the edges are interpolated in log frequency, because a steep response peaks between grid points there
    order = np.argsort(frequency)
    edges = np.interp(np.log10([low, high]), np.log10(frequency[order]), values[order])
    return worst(np.concatenate([values[inside], edges]), sense)


def buffer_impedance(frequency, node_volts, source_ohms=1e3, source_farads=0.3e-12):
    """Impedance into the buffer, from v(inp, inn) per ampere of the Norton source, less the source's own branch."""
    source = 1 / (1 / source_ohms + 2j * np.pi * np.asarray(frequency) * source_farads)
    return 1 / (1 / np.asarray(node_volts) - 1 / source)


# commands

NOMINAL_DB = {"high": 20 * math.log10(2000), "low": 20 * math.log10(2000 / 10 ** (13 / 20))}


def _db(vector):
    return 20 * np.log10(np.abs(vector))


def command_zt(folder):
    """zt at 1 MHz, the high-pass corner and the buffer's share of the loss, from zt_high.dat and zt_low.dat."""
    for name in ("high", "low"):
        data = read_wrdata(Path(folder) / f"zt_{name}.dat")
        frequency, zt = data["frequency"].real, data["zt"]
        level = value_at(frequency, _db(zt), 1e6)
        print(f"zt_{name}_db = {level:.4f}")
        print(f"fhp_{name}_khz = {corner_below(frequency, _db(zt), 1e6) / 1e3:.4f}")
        entering = data["zin"] / buffer_impedance(frequency, data["zin"])
        buffer_loss = -value_at(frequency, _db(entering), 1e6)
        print(f"buffer_loss_{name}_db = {buffer_loss:.4f}")
        print(f"other_loss_{name}_db = {NOMINAL_DB[name] - level - buffer_loss:.4f}")


def command_zin(path):
    data = read_wrdata(path)
    frequency = data["frequency"].real
    impedance = np.abs(buffer_impedance(frequency, data["zin"]))
    print(f"zin_max_ohm = {band_worst(frequency, impedance, 1e6, 150e6, 'max'):.4f}")
    print(f"zin_1mhz_ohm = {float(np.interp(6, np.log10(frequency), impedance)):.4f}")


def command_startup(paths, supply, enable_at):
    for path in paths:
        data = read_wrdata(path)
        missing = [name for name in ("time", "outp", "outn", "shiftp", "shiftn") if name not in data]
        if missing:
            raise MeasureError(f"{path} lacks {', '.join(missing)}")
        outputs, shift = startup_times(data["time"].real, data["outp"].real, data["outn"].real,
                                       [data["shiftp"].real, data["shiftn"].real], supply, enable_at)
        print(f"output_settle_us = {outputs * 1e6:.3f}")
        print(f"shift_settle_us = {shift * 1e6:.3f}")
        print(f"settle_us = {worst([outputs, shift], 'max') * 1e6:.3f}")


def f3db_of(path):
    """The -3 dB corner above 1 MHz of the transimpedance zt in a wrdata file, in Hz."""
    data = read_wrdata(path)
    return corner_above(data["frequency"].real, _db(data["zt"]), 1e6)


def command_tone(path, frequency, current, periods, settle, name):
    data = read_wrdata(path)
    amplitude = tone_amplitude(data["time"].real, data["vout"].real, frequency, periods, settle)
    print(f"{name} = {20 * math.log10(amplitude / current):.4f}")


def command_im3(folder, ranges, tone):
    # 61.5, 120 and 3 MHz are whole multiples of 1.5 MHz, so the last 667 ns hold whole periods of all three
    f1, f2, resolution = 61.5e6, 120e6, 1.5e6
    for name in ranges:
        ac = read_wrdata(Path(folder) / f"im3_{name}_ac.dat")
        transimpedance = float(np.abs(ac["zt"][0]))
        data = read_wrdata(Path(folder) / f"im3_{name}.dat")
        time = data["time"].real
        start = time[-1] - 1 / resolution
        product = fit_tones(time, data["vout"].real, [2 * f1 - f2, f1, f2], start, time[-1])[0]
        print(f"im3_{name}_db = {im3_below_tone(product, transimpedance, tone):.3f}")
        print(f"im3_{name}_product_uv = {product * 1e6:.4f}")


# range change while running

def tracking_settle(time, value, reference_time, reference, start, stop, band):
    """Time after start at which value last lies more than band from the reference, over [start, stop), in s."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    reference_time, reference = np.asarray(reference_time, float), np.asarray(reference, float)
    for moments, samples in ((time, value), (reference_time, reference)):
        if moments.shape != samples.shape or moments.size < 2 or np.any(np.diff(moments) <= 0):
            raise MeasureError("time must rise, and match the values in length")
        if not np.all(np.isfinite(samples)):
            raise MeasureError("a waveform holds a value that is not finite")
    if not band > 0 or stop <= start:
        raise MeasureError("the band must be positive and the window must not be empty")
    for moments in (time, reference_time):
        if start < moments[0] or stop > moments[-1] + 1e-15:
            raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run, {moments[0]:g} to {moments[-1]:g} s")
    inside = (time >= start) & (time < stop)
    error = value[inside] - np.interp(time[inside], reference_time, reference)
    return settle_time(time[inside], [error], [0.0], [band], start) - start


def past_rails(values, supply):
    """{name: worst excursion beyond vss or the supply, in V}, 0 for a waveform that stays between them."""
    if not values:
        raise MeasureError("no waveform to hold to the rails")
    supply = np.asarray(supply, float)
    found = {}
    for name, value in values.items():
        value = np.asarray(value, float)
        if value.shape != supply.shape or not np.all(np.isfinite(value)):
            raise MeasureError(f"{name} does not match the supply or is not finite")
        found[name] = max(0.0, float(np.max(np.maximum(value - supply, -value))))
    return found


def range_change(toggle, high, low, low_at, high_at, stop, frequency, share=0.01, cm_band=5e-3):
    """Settling of the differential output and its common mode after each change of range, against runs held in the final range.

    Each run is {name: array} with time, vout and vcm. The toggle run is in the high range until low_at and from high_at,
    and in the low range between. A direction has settled once the output stays within share of the final amplitude (the
    held run's tone fitted over the window), and the common mode within cm_band, of the held run until the next change."""
    for run in (toggle, high, low):
        missing = [name for name in ("time", "vout", "vcm") if name not in run]
        if missing:
            raise MeasureError(f"a run lacks {', '.join(missing)}")
    if not 0 < low_at < high_at < stop:
        raise MeasureError("the changes must come in the order low, high, then the end of the run")
    figures = {}
    for name, held, start, end in (("low", low, low_at, high_at), ("high", high, high_at, stop)):
        amplitude = fit_tones(held["time"], held["vout"], [frequency], start, end)[0]
        if not amplitude > 0:
            raise MeasureError(f"the run held in the {name} range carries no tone")
        figures[f"amplitude_{name}_mv"] = amplitude * 1e3
        figures[f"settle_{name}_ns"] = tracking_settle(toggle["time"], toggle["vout"], held["time"], held["vout"],
                                                       start, end, share * amplitude) * 1e9
        figures[f"cm_settle_{name}_ns"] = tracking_settle(toggle["time"], toggle["vcm"], held["time"], held["vcm"],
                                                          start, end, cm_band) * 1e9
    figures["settle_ns"] = worst([figures["settle_low_ns"], figures["settle_high_ns"]], "max")
    figures["cm_settle_ns"] = worst([figures["cm_settle_low_ns"], figures["cm_settle_high_ns"]], "max")
    return figures


def command_range_change(folder, low_at, high_at, stop, frequency):
    """Figures of benches/range_change.sp: settling each way, nodes past the rails and the switch gates' largest voltage."""
    folder = Path(folder)
    toggle = read_wrdata(folder / "range_toggle.dat")
    runs = {name: read_wrdata(folder / f"range_{name}.dat") for name in ("high", "low")}
    real = {name: {key: vector.real for key, vector in data.items()} for name, data in (("toggle", toggle), *runs.items())}
    figures = range_change(real["toggle"], real["high"], real["low"], low_at, high_at, stop, frequency)

    if "supply" not in toggle:
        raise MeasureError("the toggled run lacks the supply")
    nodes = {name.removeprefix("node_"): vector.real for name, vector in toggle.items() if name.startswith("node_")}
    excursions = past_rails(nodes, toggle["supply"].real)
    gates = {name.removeprefix("gate_"): vector.real for name, vector in toggle.items() if name.startswith("gate_")}
    if not gates:
        raise MeasureError("the toggled run holds no switch gate voltages")
    stress = {name: float(np.max(np.abs(vector))) for name, vector in gates.items()}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    rail_node = max(excursions, key=excursions.get)
    print(f"rail_excursion_mv = {excursions[rail_node] * 1e3:.3f}")
    print(f"note: the node furthest past a rail is {rail_node}" if excursions[rail_node] > 0 else "note: no node passes a rail")
    gate = max(stress, key=stress.get)
    print(f"gate_stress_v = {stress[gate]:.4f}")
    print(f"note: the largest switch gate voltage is {gate}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nicbuf.measure")
    sub = parser.add_subparsers(dest="what", required=True)
    sub.add_parser("zt").add_argument("folder")
    sub.add_parser("zin").add_argument("path")
    startup = sub.add_parser("startup")
    startup.add_argument("paths", nargs="+")
    startup.add_argument("--supply", type=float, required=True)
    startup.add_argument("--enable-at", type=float, required=True)
    tone = sub.add_parser("tone")
    tone.add_argument("path")
    tone.add_argument("--frequency", type=float, required=True)
    tone.add_argument("--current", type=float, required=True)
    tone.add_argument("--periods", type=int, default=4)
    tone.add_argument("--settle", type=float, default=0.0)
    tone.add_argument("--name", default="zt_db")
    im3 = sub.add_parser("im3")
    im3.add_argument("folder")
    im3.add_argument("--ranges", nargs="+", default=["high", "low"])
    im3.add_argument("--tone", type=float, default=50e-6, help="peak current of each tone, A")
    change = sub.add_parser("range_change")
    change.add_argument("folder")
    change.add_argument("--low-at", type=float, required=True, help="time of the change to the low range, s")
    change.add_argument("--high-at", type=float, required=True, help="time of the change back to the high range, s")
    change.add_argument("--stop", type=float, required=True, help="end of the run, s")
    change.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    args = parser.parse_args(argv)
    try:
        if args.what == "zt":
            command_zt(args.folder)
        elif args.what == "zin":
            command_zin(args.path)
        elif args.what == "startup":
            command_startup(args.paths, args.supply, args.enable_at)
        elif args.what == "tone":
            command_tone(args.path, args.frequency, args.current, args.periods, args.settle, args.name)
        elif args.what == "im3":
            command_im3(args.folder, args.ranges, args.tone)
        else:
            command_range_change(args.folder, args.low_at, args.high_at, args.stop, args.frequency)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
