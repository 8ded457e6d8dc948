import math

import numpy as np
import pytest

from nicbuf import measure, model
from nicbuf.model import ModelError

FREQUENCY = np.logspace(3, 9, 121)


def two_pole(dc_gain, unity_hz, second_pole_hz, frequency=FREQUENCY):
    s = 1j * frequency
    return dc_gain / ((1 + s * dc_gain / unity_hz) * (1 + s / second_pole_hz))


def test_single_pole_amplifier_gives_its_gain_and_unity_gain_frequency():
    fit = model.amplifier(FREQUENCY, two_pole(300, 400e6, math.inf))
    assert fit.dc_gain == pytest.approx(300, rel=1e-5)
    assert fit.unity_hz == pytest.approx(400e6, rel=1e-4)
    assert fit.second_pole_hz > 1e12


def test_second_pole_is_recovered():
    fit = model.amplifier(FREQUENCY, two_pole(262, 415e6, 240e6))
    assert (fit.dc_gain, fit.unity_hz, fit.second_pole_hz) == pytest.approx((262, 415e6, 240e6), rel=1e-4)


def test_inverted_amplifier_fails():
    with pytest.raises(ModelError, match="inverted"):
        model.amplifier(FREQUENCY, -two_pole(300, 400e6, math.inf))


def test_amplifier_sweep_must_start_low():
    with pytest.raises(ModelError):
        model.amplifier(FREQUENCY[80:], two_pole(300, 400e6, math.inf, FREQUENCY[80:]))


def test_input_impedance_of_known_network():
    s = 2j * math.pi * FREQUENCY
    rin, rx, inductance = 8.0, 250.0, 36e-9
    z = rin + rx * s * inductance / (rx + s * inductance)
    fit = model.impedance(FREQUENCY, z)
    assert fit.resistance == pytest.approx(rin, rel=1e-3)
    assert fit.inductance == pytest.approx(inductance, rel=1e-3)
    assert fit.parallel == pytest.approx(rx, rel=1e-2)


def test_impedance_that_does_not_rise_fails():
    with pytest.raises(ModelError):
        model.impedance(FREQUENCY, np.full(FREQUENCY.shape, 8.0 + 0j))


def test_garbled_sweep_fails():
    z = np.full(FREQUENCY.shape, 8.0 + 1j)
    z[5] = np.nan
    with pytest.raises(ModelError):
        model.impedance(FREQUENCY, z)
    with pytest.raises(ModelError):
        model.impedance(FREQUENCY[::-1], np.full(FREQUENCY.shape, 8.0 + 1j))


def test_current_gain_and_its_sign():
    assert model.current_gain(FREQUENCY, np.full(FREQUENCY.shape, 0.999 + 0j)) == pytest.approx(0.999)
    with pytest.raises(ModelError, match="inverted"):
        model.current_gain(FREQUENCY, np.full(FREQUENCY.shape, -0.999 + 0j))


def test_integrator_of_known_loop():
    frequency = np.logspace(-2, 7, 91)
    admittance = -0.13 / (1 + 1j * frequency / 60)
    fit = model.integrator(frequency, admittance)
    assert fit.dc == pytest.approx(0.13, rel=1e-4)
    assert fit.pole_hz == pytest.approx(60, rel=1e-4)


def test_integrator_with_positive_feedback_fails():
    frequency = np.logspace(-2, 7, 91)
    with pytest.raises(ModelError, match="not negative"):
        model.integrator(frequency, 0.13 / (1 + 1j * frequency / 60))


def test_noise_terms_of_known_spectrum():
    frequency = np.logspace(5, 6, 6)
    white, flicker = 8e-12, 1e-16
    fit = model.noise_terms(frequency, np.sqrt(white ** 2 + flicker / frequency))
    assert fit.white == pytest.approx(white, rel=1e-6)
    assert fit.flicker == pytest.approx(flicker, rel=1e-6)


def test_garbled_noise_fails():
    with pytest.raises(ModelError):
        model.noise_terms([1e5, 1e6], [1e-12, -1e-12])
    with pytest.raises(ModelError):
        model.noise_terms([1e6], [1e-12])


def test_cubic_of_known_curve():
    current = np.linspace(-100e-6, 100e-6, 41)
    voltage = 0.4 + 7 * current - 0.8 * current ** 2 + 3.3e6 * current ** 3
    assert model.cubic(current, voltage) == pytest.approx(3.3e6, rel=1e-6)
    assert model.cubic(current, -voltage) == pytest.approx(-3.3e6, rel=1e-6)


def test_cubic_needs_both_signs():
    current = np.linspace(0, 100e-6, 21)
    with pytest.raises(ModelError):
        model.cubic(current, 7 * current)


def test_resistor_with_its_unit_and_off_switch():
    frequency = np.linspace(1e6, 13e6, 13)
    high = 1 / 1000 + 2j * math.pi * frequency * 280e-15
    low = 1 / 1000 + 1 / 290 + 0 * frequency
    value, unit, across = model.resistor((frequency, high), (frequency, low))
    assert (value, unit, across) == pytest.approx((1000, 290, 280e-15), rel=1e-9)
    with pytest.raises(ModelError):
        model.resistor((frequency, low), (frequency, high))


def known_bank():
    values = {"cbase": 6e-12, "cl": 21e-12, "ct0": 0.4e-12, "ct1": 0.8e-12, "ct2": 1.5e-12, "ct3": 3e-12,
              "clt0": 1.3e-12, "clt1": 2.6e-12, "clt2": 5.2e-12, "clt3": 10.3e-12}
    capacitance = {("high", 0): values["cbase"], ("low", 0): values["cbase"] + values["cl"]}
    for bit, code in enumerate(model.BITS):
        capacitance[("high", code)] = values["cbase"] + values[f"ct{bit}"]
        capacitance[("low", code)] = values["cbase"] + values["cl"] + values[f"ct{bit}"] + values[f"clt{bit}"]
    return values, capacitance


def test_bank_units_from_single_bits():
    values, capacitance = known_bank()
    assert model.bank(capacitance) == pytest.approx(values, rel=1e-9)


def test_bank_with_a_missing_or_shrinking_unit_fails():
    _, capacitance = known_bank()
    del capacitance[("low", 4)]
    with pytest.raises(ModelError, match="lacks"):
        model.bank(capacitance)
    _, capacitance = known_bank()
    capacitance[("high", 8)] = capacitance[("high", 0)] - 1e-13
    with pytest.raises(ModelError, match="ct3"):
        model.bank(capacitance)


@pytest.mark.parametrize("first, second", [((66.1, 53.0), (66.0, 53.3)), ((66.0, 53.3), (66.1, 53.0))])
def test_worst_difference_in_both_orders(first, second):
    one = dict(zip(("high", "low"), first))
    other = dict(zip(("high", "low"), second))
    assert model.worst_difference(one, other) == pytest.approx((0.3, "low"))
    assert model.worst_difference(other, one) == pytest.approx((0.3, "low"))
    swapped = {"high": one["low"] - 13, "low": one["high"] - 13}
    reference = {"high": other["low"] - 13, "low": other["high"] - 13}
    assert model.worst_difference(swapped, reference) == pytest.approx((0.3, "high"))


def test_worst_difference_needs_the_same_finite_figures():
    with pytest.raises(ModelError):
        model.worst_difference({"high": 66.0}, {"high": 66.0, "low": 53.0})
    with pytest.raises(ModelError):
        model.worst_difference({"high": 66.0, "low": math.nan}, {"high": 66.0, "low": 53.0})
    with pytest.raises(ModelError):
        model.worst_difference({"high": True, "low": 53.0}, {"high": 66.0, "low": 53.0})


def test_model_card():
    text = model.card({"rin": 8.11, "r3": 1008.07})
    assert text.splitlines() == [".model nicbuf_corner nicbuf_model", "+ rin=8.11", "+ r3=1008.07"]
    with pytest.raises(ModelError):
        model.card({"rin": math.inf})
    with pytest.raises(ModelError):
        model.card({"r 3": 1.0})


def test_missing_block_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        model.parameters(tmp_path)


def test_behaviour_replaces_the_transistor_channel():
    text = model.behaviour("model.inc")
    assert "nicbuf.sp" not in text
    assert "nicbuf_behaviour\n" in text and ".include model.inc" in text
    assert text.count(" nicbuf_corner") == 1
