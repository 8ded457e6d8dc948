import math

import numpy as np
import pytest

from nicbuf.stability import StabilityError, loop_gain, margins

FREQUENCY = np.logspace(0, 10, 2001)
S = 2j * np.pi * FREQUENCY


def two_poles(dc_gain=1e4, first=1e3, second=20e6):
    return dc_gain / ((1 + S / (2 * np.pi * first)) * (1 + S / (2 * np.pi * second)))


def profile(points):
    """A loop gain whose magnitude (dB) and phase (deg) are straight lines in log frequency between the points."""
    logs = np.log10(FREQUENCY)
    frequencies, magnitudes, phases = (np.array(column, float) for column in zip(*points))
    magnitude = np.interp(logs, np.log10(frequencies), magnitudes)
    phase = np.interp(logs, np.log10(frequencies), phases)
    return 10 ** (magnitude / 20) * np.exp(1j * np.radians(phase))


# margins

def test_two_pole_loop_has_its_known_margin():
    found = margins(FREQUENCY, two_poles())
    crossover = 9.10e6
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.phase_deg == pytest.approx(90 - math.degrees(math.atan(crossover / 20e6)), abs=0.3)


def test_second_pole_at_half_the_frequency_lowers_the_margin():
    assert margins(FREQUENCY, two_poles(second=10e6)).phase_deg < margins(FREQUENCY, two_poles()).phase_deg - 10


def test_loop_of_the_wrong_sign_has_no_margin():
    assert margins(FREQUENCY, -two_poles()).phase_deg < 5


def test_three_pole_gain_margin():
    pole = 2 * np.pi * 1e6
    gain = 4 / (1 + S / pole) ** 3
    found = margins(FREQUENCY, gain)
    assert found.gain_db == pytest.approx(20 * math.log10(8 / 4), abs=0.05)
    assert found.gain_hz == pytest.approx(1e6 * math.sqrt(3), rel=0.01)


def test_worst_of_three_crossings_in_either_order():
    early_worse = profile([(1, 20, -150), (100, -20, -150), (1e3, 20, -100), (1e5, -20, -100), (1e10, -100, -100)])
    late_worse = profile([(1, 20, -100), (100, -20, -100), (1e3, 20, -150), (1e5, -20, -150), (1e10, -100, -150)])
    first, second = margins(FREQUENCY, early_worse), margins(FREQUENCY, late_worse)
    assert first.phase_deg == pytest.approx(30, abs=0.5) and first.crossover_hz == pytest.approx(10, rel=0.02)
    assert second.phase_deg == pytest.approx(30, abs=0.5) and second.crossover_hz == pytest.approx(1e4, rel=0.02)


@pytest.mark.parametrize("gain, message", [
    (np.full(FREQUENCY.size, 0.5 + 0j), "never crosses"),
    (np.full(FREQUENCY.size, 2 + 0j), "still"),
])
def test_sweep_without_a_crossing_fails(gain, message):
    with pytest.raises(StabilityError, match=message):
        margins(FREQUENCY, gain)


def test_garbled_sweeps_fail():
    gain = two_poles()
    with pytest.raises(StabilityError):
        margins(FREQUENCY[:-1], gain)
    broken = gain.copy()
    broken[10] = np.nan
    with pytest.raises(StabilityError):
        margins(FREQUENCY, broken)
    with pytest.raises(StabilityError):
        margins(FREQUENCY[::-1], gain)


# double injection

def bilateral(gain, driver_ohms, load_ohms):
    """Both runs of a break between a driver of output impedance Zo and a load of impedance ZL."""
    voltage_b = 1 / (1 + gain + driver_ohms / load_ohms)
    voltage_a = voltage_b - 1
    node = 1 / (1 / load_ohms + (gain + 1) / driver_ohms)
    current_ab = (-gain * node - node) / driver_ohms
    return voltage_a, voltage_b, current_ab


def test_double_injection_recovers_the_loop_gain_of_a_loaded_break():
    amplifier = 1e3 / (1 + S / (2 * np.pi * 1e5))
    driver, load = 500 + 0 * S, 1 / (1 / 2e3 + S * 1e-12)
    expected = amplifier * load / (load + driver)
    assert np.allclose(loop_gain(*bilateral(amplifier, driver, load)), expected, rtol=1e-9)


def test_runs_swapped_give_another_gain():
    amplifier = 1e3 / (1 + S / (2 * np.pi * 1e5))
    driver, load = 500 + 0 * S, 1 / (1 / 2e3 + S * 1e-12)
    voltage_a, voltage_b, current_ab = bilateral(amplifier, driver, load)
    assert not np.allclose(loop_gain(voltage_b, voltage_a, current_ab), amplifier * load / (load + driver), rtol=0.01)


def test_injection_that_misses_the_loop_fails():
    voltage_a, voltage_b, current_ab = bilateral(100 + 0 * S, 500 + 0 * S, 2e3 + 0 * S)
    with pytest.raises(StabilityError):
        loop_gain(voltage_a, np.zeros_like(voltage_b), current_ab)
    with pytest.raises(StabilityError):
        loop_gain(voltage_a[:-1], voltage_b, current_ab)
