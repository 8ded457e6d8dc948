"""Loop gain from a double injection at a break point, and its phase and gain margins.

At the break the loop's driving side is node a and its loaded side node b. A voltage source
in series sets v(b) - v(a) = 1 in the first run; in the second it is zero and a unit current
enters node b. With ix the current from a to b, Middlebrook's two ratios Tv = -va/vb and
Ti = -ix/(ix + 1) give the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), exact for any impedances
at the break.
"""

import dataclasses
import math

import numpy as np


class StabilityError(ValueError):
    pass


def loop_gain(voltage_a, voltage_b, current_ab):
    """T from the first run's va and vb and the second run's current from a to b."""
    voltage_a, voltage_b, current_ab = (np.asarray(value, complex) for value in (voltage_a, voltage_b, current_ab))
    if not voltage_a.shape == voltage_b.shape == current_ab.shape or voltage_a.ndim != 1 or voltage_a.size < 2:
        raise StabilityError("the two runs need vectors of one length, two points or more")
    if not all(np.all(np.isfinite(value)) for value in (voltage_a, voltage_b, current_ab)):
        raise StabilityError("a probe value is not finite")
    if np.any(voltage_b == 0) or np.any(current_ab == -1):
        raise StabilityError("the injection did not reach the loop")
    by_voltage = -voltage_a / voltage_b
    by_current = -current_ab / (current_ab + 1)
    denominator = by_voltage + by_current + 2
    if np.any(denominator == 0):
        raise StabilityError("the two injections give no loop gain at some frequency")
    return (by_voltage * by_current - 1) / denominator


@dataclasses.dataclass(frozen=True)
class Margins:
    phase_deg: float
    crossover_hz: float
    gain_db: float | None
    gain_hz: float | None


def _crossings(frequency, values, level):
    """Frequencies, interpolated on a log axis, where values pass level going up in frequency."""
    found = []
    for index in range(len(values) - 1):
        low, high = values[index] - level, values[index + 1] - level
        if low == 0 or low * high < 0:
            share = 0.0 if low == 0 else low / (low - high)
            logs = np.log10(frequency[index:index + 2])
            found.append((index, share, float(10 ** (logs[0] + share * (logs[1] - logs[0])))))
    return found


def margins(frequency, gain):
    """Phase margin at the worst unity-gain crossing and gain margin at the worst phase crossing above it.

    The phase is unwrapped from the lowest frequency, where a loop with negative feedback lies
    near zero. A loop whose phase starts beyond 90 degrees has positive feedback there, and its
    phase is taken from -180 down, so its margin comes out negative.
    A sweep with no unity-gain crossing, or with gain above one at its top, is an error.
    """
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.shape != gain.shape or frequency.ndim != 1 or frequency.size < 2:
        raise StabilityError("frequency and loop gain need the same length, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise StabilityError("a frequency or loop gain is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise StabilityError("frequencies must be positive and rising")
    if np.any(gain == 0):
        raise StabilityError("the loop gain is zero at some frequency")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.floor((phase[0] + 180) / 360)
    if phase[0] > 90:
        phase -= 360
    if magnitude_db[-1] >= 0:
        raise StabilityError(f"the loop gain is still {magnitude_db[-1]:.1f} dB at {frequency[-1]:g} Hz, the sweep's end")
    unity = _crossings(frequency, magnitude_db, 0.0)
    if not unity:
        raise StabilityError("the loop gain never crosses 0 dB in the sweep")
    worst = None
    for index, share, at in unity:
        phase_there = phase[index] + share * (phase[index + 1] - phase[index])
        margin = 180 + phase_there
        if worst is None or margin < worst[0]:
            worst = (margin, at)
    last_unity = unity[-1][2]
    gain_margin = None
    for level in (-180.0 - 360 * turn for turn in range(-2, 4)):
        for index, share, at in _crossings(frequency, phase, level):
            if at < last_unity:
                continue
            margin_db = -(magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index]))
            if gain_margin is None or margin_db < gain_margin[0]:
                gain_margin = (margin_db, at)
    return Margins(float(worst[0]), float(worst[1]), *(gain_margin if gain_margin else (None, None)))
