"""Duty, spacing, start-up and power of the four LO phases from the lo bench's wrdata file."""

import argparse
import sys
from pathlib import Path

import numpy as np

from nicbuf.measure import MeasureError, read_wrdata

PHASES = ("lo0", "lo90", "lo180", "lo270")
DUTY = 0.25


def crossings(time, values, level):
    """Rising and falling crossing times of one level, interpolated between samples."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values need the same length, two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    above = values >= level
    steps = np.flatnonzero(above[1:] != above[:-1])
    share = (level - values[steps]) / (values[steps + 1] - values[steps])
    moments = time[steps] + share * (time[steps + 1] - time[steps])
    rising = above[steps + 1]
    return moments[rising], moments[~rising]


def pulses(rising, falling):
    """(rise, fall, next rise) of every whole period, each rise paired with the first fall after it."""
    found = []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if fall.size:
            found.append((first, fall[0], second))
    return np.array(found).reshape(-1, 3)


class Phases:
    """Edges of the four phases at one level; each period is counted from a rising edge of lo0."""

    def __init__(self, time, waveforms, level):
        missing = [name for name in PHASES if name not in waveforms]
        if missing:
            raise MeasureError(f"the phases {', '.join(missing)} are missing")
        self.edges = [crossings(time, waveforms[name], level) for name in PHASES]
        self.end = float(np.asarray(time, float)[-1])

    def cycles(self, after=0.0):
        """Per period of lo0 after a moment: its start and length, and each phase's (rise, fall), or None
        where a phase lacks exactly one rise in its quarters' window or a fall before its next rise."""
        starts = self.edges[0][0]
        starts = starts[starts >= after]
        found = []
        for start, stop in zip(starts[:-1], starts[1:]):
            period = stop - start
            edges = []
            for index, (rising, falling) in enumerate(self.edges):
                opening = start + (index - 0.5) * period / 4
                inside = rising[(rising >= opening) & (rising < opening + period)]
                fall = falling[falling > inside[0]] if inside.size == 1 else np.empty(0)
                following = rising[rising > inside[0]] if inside.size == 1 else np.empty(0)
                if fall.size == 0 or (following.size and following[0] < fall[0]):
                    edges.append(None)
                else:
                    edges.append((float(inside[0]), float(fall[0])))
            found.append((float(start), float(period), edges))
        return found


def duties(cycle):
    start, period, edges = cycle
    return [None if edge is None else (edge[1] - edge[0]) / period for edge in edges]


def spacings(cycle, following):
    """Spacing in degrees from each phase's rise to the next phase's rise (lo270 to the next lo0)."""
    start, period, edges = cycle
    rises = [edge[0] for edge in edges] + [following[2][0][0]]
    return [(second - first) / period * 360 for first, second in zip(rises[:-1], rises[1:])]


def gaps(cycle, following):
    """Time from each phase's fall to the next phase's rise, negative where they overlap."""
    start, period, edges = cycle
    rises = [edge[0] for edge in edges[1:]] + [following[2][0][0]]
    return [rise - edge[1] for edge, rise in zip(edges, rises)]


def good(cycle, band):
    values = duties(cycle)
    if any(value is None for value in values):
        return False
    rises = [edge[0] for edge in cycle[2]]
    return all(np.diff(rises) > 0) and all(abs(value - DUTY) <= band for value in values)


def settle(cycles, band):
    """Start of the first period from which every later period is good."""
    index = len(cycles)
    while index > 0 and good(cycles[index - 1], band):
        index -= 1
    if index == len(cycles):
        raise MeasureError("the last period is not good: the phases never settle within the run")
    return cycles[index][0]


def mean(time, values, begin, end):
    """Average over a window, from the samples inside it."""
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {begin:g} and {end:g} s")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def figures(time, waveforms, periods=8, band=0.01):
    """The lo bench's figures: duty and spacing over the last periods, start-up from en, power."""
    time = np.asarray(time, float)
    for name in ("en", "supply", "current"):
        if name not in waveforms:
            raise MeasureError(f"the waveform {name} is missing")
    supply = np.asarray(waveforms["supply"], float)
    level = float(np.median(supply)) / 2
    if not level > 0:
        raise MeasureError("the supply is not positive")
    enable, _ = crossings(time, waveforms["en"], level)
    if enable.size == 0:
        raise MeasureError("en never rises")
    phases = Phases(time, waveforms, level)
    cycles = phases.cycles(after=enable[0])
    if len(cycles) < periods + 1:
        raise MeasureError(f"the run holds {len(cycles)} periods after en, fewer than {periods + 1}")
    window = cycles[-periods - 1:]
    if not all(all(edge is not None for edge in cycle[2]) for cycle in window):
        raise MeasureError(f"a phase lacks a pulse in the last {periods} periods")
    last, following = window[:-1], window[1:]
    duty = [value for cycle in last for value in duties(cycle)]
    spacing = [value for pair in zip(last, following) for value in spacings(*pair)]
    gap = [value for pair in zip(last, following) for value in gaps(*pair)]
    power = supply * np.asarray(waveforms["current"], float)
    average = mean(time, power, last[0][0], last[-1][0] + last[-1][1])
    idle = mean(time, power, 0.1 * enable[0], 0.9 * enable[0])
    before = time < enable[0]
    idle_level = max(float(np.max(np.asarray(waveforms[name], float)[before])) for name in PHASES)
    return {
        "lo_duty_min_pct": 100 * min(duty),
        "lo_duty_max_pct": 100 * max(duty),
        "lo_phase_error_deg": max(abs(value - 90) for value in spacing),
        "lo_gap_min_ps": 1e12 * min(gap),
        "lo_gap_max_ps": 1e12 * max(gap),
        "lo_startup_ns": 1e9 * (settle(cycles, band) - enable[0]),
        "lo_power_mw": 1e3 * average,
        "lo_idle_power_uw": 1e6 * idle,
        "lo_idle_level_mv": 1e3 * idle_level,
        "lo_frequency_ghz": 1e-9 / np.mean([cycle[1] for cycle in last]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nicbuf.phases")
    parser.add_argument("path", help="wrdata file with en, lo0, lo90, lo180, lo270, supply and current, or the run folder that holds lo.dat")
    parser.add_argument("--periods", type=int, default=8, help="periods at the end of the run to judge")
    parser.add_argument("--band", type=float, default=1.0, help="duty band about 25 %% for start-up, in %%")
    arguments = parser.parse_args(argv)
    try:
        path = Path(arguments.path)
        waveforms = read_wrdata(path / "lo.dat" if path.is_dir() else path)
        if "time" not in waveforms:
            raise MeasureError(f"{arguments.path} has no time column")
        results = figures(waveforms["time"], waveforms, arguments.periods, arguments.band / 100)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
