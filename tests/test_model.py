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


def known_parameters():
    values, _ = known_bank()
    values.update(r2=1000.0, r2u=290.0, cr2=280e-15, r3=1008.0, r3u=291.0, cr3=260e-15,
                  r4=2000.0, r4u=578.0, cr4=140e-15, rcm=2000.0, rcmu=574.0)
    return values


def test_bank_value_at_mid_code_in_both_ranges():
    values = known_parameters()
    assert model.bank_value(values) == pytest.approx(9e-12)
    assert model.bank_value(values, low=True) == pytest.approx(9e-12 + 21e-12 + 10.3e-12)
    assert model.bank_value(values, code=5) == pytest.approx(6e-12 + 0.4e-12 + 1.5e-12)


@pytest.mark.parametrize("which", ["ota1", "ota2"])
@pytest.mark.parametrize("low", [False, True])
def test_virtual_ground_shunt_of_known_network(which, low):
    values = known_parameters()
    frequency = np.logspace(3, 9, 121)
    gain = two_pole(260, 410e6, 240e6, frequency)
    s = 2j * math.pi * frequency
    drive = model.modelled_admittance(values, which, frequency, gain, low) + 1.2e-4 + s * 7.9e-12
    fit = model.shunt(frequency, drive - model.modelled_admittance(values, which, frequency, gain, low))
    assert (fit.conductance, fit.capacitance) == pytest.approx((1.2e-4, 7.9e-12), rel=1e-6)


def test_modelled_admittance_of_the_first_integrator():
    values = known_parameters()
    frequency = np.array([13e6])
    s = 2j * math.pi * 13e6
    expected = (1 / 1000 + s * (9e-12 + 280e-15)) * 31 + 1 / 1008 + s * 260e-15 + 1 / 2000
    assert model.modelled_admittance(values, "ota1", frequency, 30, False)[0] == pytest.approx(expected, rel=1e-12)
    with pytest.raises(ModelError):
        model.modelled_admittance(values, "ota3", frequency, 30, False)


def test_feedback_admittance_of_r2_and_c1():
    values = known_parameters()
    s = 2j * math.pi * 61.5e6
    assert model.feedback_admittance(values, 61.5e6) == pytest.approx(1 / 1000 + s * (9e-12 + 280e-15))
    assert model.feedback_admittance(values, 61.5e6, low=True) == pytest.approx(1 / 1000 + 1 / 290 + s * 40.3e-12)


def test_shunt_that_is_not_capacitive_fails():
    frequency = np.logspace(6, 8, 41)
    s = 2j * math.pi * frequency
    with pytest.raises(ModelError, match="not capacitive"):
        model.shunt(frequency, -(1.2e-4 + s * 7.9e-12))
    with pytest.raises(ModelError):
        model.shunt(frequency[:5], 1.2e-4 + s[:5] * 7.9e-12)
    garbled = 1.2e-4 + s * 7.9e-12
    garbled[3] = np.nan
    with pytest.raises(ModelError):
        model.shunt(frequency, garbled)


ADMITTANCES = (1e-3 + 3.47e-3j, 1e-3 + 6.77e-3j)


def two_tone_run(k, transimpedance, lag_degrees=0.0):
    """vg1 and v1 of a half circuit, doubled as differential: tones across c1, and the product of k v^3."""
    time = np.linspace(0, model.TONE_RUN, 20001)
    first, second = model.TONES
    across = {first: 7.6e-3 * np.exp(0.4j), second: 4.4e-3 * np.exp(-1.1j)}
    gate = {first: 1.2e-3 * np.exp(2.0j), second: 1.3e-3 * np.exp(2.6j)}
    feedback = {tone: across[tone] * admittance for tone, admittance in zip(model.TONES, ADMITTANCES)}
    current = k * 0.75 * feedback[first] ** 2 * np.conj(feedback[second]) * np.exp(1j * math.radians(lag_degrees))
    vin = sum(2 * abs(gate[tone]) * np.cos(2 * math.pi * tone * time + np.angle(gate[tone])) for tone in model.TONES)
    vout = sum(2 * abs(across[tone] - gate[tone]) * np.cos(2 * math.pi * tone * time + np.angle(across[tone] - gate[tone]))
               for tone in model.TONES)
    product = current * transimpedance
    vout += abs(product) * np.cos(2 * math.pi * (2 * first - second) * time + np.angle(product))
    return time, vin, vout


@pytest.mark.parametrize("k", [-1.6e3, 450.0])
def test_integrator_cubic_of_known_product(k):
    transimpedance = 1950 * np.exp(-1j * math.radians(11))
    time, vin, vout = two_tone_run(k, transimpedance)
    assert model.integrator_cubic(time, vin, vout, transimpedance, ADMITTANCES) == pytest.approx(k, rel=1e-2)


def test_integrator_cubic_keeps_the_magnitude_of_a_lagging_product():
    transimpedance = 1950 * np.exp(-1j * math.radians(11))
    time, vin, vout = two_tone_run(-1.6e3, transimpedance, lag_degrees=30)
    assert model.integrator_cubic(time, vin, vout, transimpedance, ADMITTANCES) == pytest.approx(-1.6e3, rel=1e-2)


def test_integrator_cubic_in_quadrature_fails():
    transimpedance = 1950 + 0j
    time, vin, vout = two_tone_run(-1.6e3, transimpedance, lag_degrees=90)
    with pytest.raises(ModelError, match="not a cubic"):
        model.integrator_cubic(time, vin, vout, transimpedance, ADMITTANCES)


def test_garbled_two_tone_run_fails():
    transimpedance = 1950 + 0j
    time, vin, vout = two_tone_run(-1.6e3, transimpedance)
    with pytest.raises(ModelError):
        model.integrator_cubic(time[:5000], vin[:5000], vout[:5000], transimpedance, ADMITTANCES)
    with pytest.raises(ModelError):
        model.integrator_cubic(time, vin, vout, 0j, ADMITTANCES)
    with pytest.raises(ModelError):
        model.integrator_cubic(time, vin[:-1], vout, transimpedance, ADMITTANCES)
    broken = vout.copy()
    broken[100] = np.nan
    with pytest.raises(ModelError):
        model.integrator_cubic(time, vin, broken, transimpedance, ADMITTANCES)
    with pytest.raises(ModelError):
        model.integrator_cubic(time[::-1], vin, vout, transimpedance, ADMITTANCES)
    with pytest.raises(ModelError):
        model.integrator_cubic(time, vin, vout, transimpedance, (ADMITTANCES[0], 0j))
    with pytest.raises(ModelError, match="no tones"):
        model.integrator_cubic(time, 0 * vin, 0 * vout, transimpedance, ADMITTANCES)


@pytest.mark.parametrize("first, second", [((12.55, 12.60), (12.51, 12.72)), ((12.51, 12.72), (12.55, 12.60))])
def test_worst_percent_in_both_orders(first, second):
    model_corners = dict(zip(("high", "low"), first))
    transistor_corners = dict(zip(("high", "low"), second))
    error, name = model.worst_percent(model_corners, transistor_corners)
    assert name == "low"
    assert error == pytest.approx(100 * abs(model_corners["low"] / transistor_corners["low"] - 1))
    swapped = {"high": first[1], "low": first[0]}
    reference = {"high": second[1], "low": second[0]}
    assert model.worst_percent(swapped, reference)[1] == "high"


def test_worst_percent_of_known_corners():
    assert model.worst_percent({"high": 12.375, "low": 12.6}, {"high": 12.5, "low": 12.6}) == pytest.approx((1.0, "high"))
    assert model.worst_percent({"high": 25.0, "low": 12.6}, {"high": 12.5, "low": 12.6})[0] == pytest.approx(100.0)


def test_worst_percent_needs_positive_finite_figures():
    with pytest.raises(ModelError):
        model.worst_percent({"high": 12.5, "low": 12.6}, {"high": 0.0, "low": 12.6})
    with pytest.raises(ModelError):
        model.worst_percent({"high": 12.5, "low": math.inf}, {"high": 12.5, "low": 12.6})
    with pytest.raises(ModelError):
        model.worst_percent({"high": 12.5}, {"high": 12.5, "low": 12.6})


def test_im3_of_tones_reads_the_product_past_a_recovery_ramp():
    time = np.linspace(0, 2 / model.RESOLUTION, 40001)
    first, second = model.TONES
    product = 2 * first - second
    vout = 1e-3 * np.sin(2 * np.pi * first * time) + 0.5e-3 * np.sin(2 * np.pi * second * time + 1)
    vout = vout + 2e-8 * np.sin(2 * np.pi * product * time + 0.3) + 1e-4 * (1 - time / 20e-6)
    expected = 20 * np.log10(50e-6 * 2000 / 2e-8)
    assert model.im3_of_tones(time, vout, 2000, 50e-6) == pytest.approx(expected, abs=0.05)
    assert model.im3_of_tones(time, 2 * vout, 2000, 50e-6) == pytest.approx(expected - 6.02, abs=0.05)
    assert model.im3_of_tones(time, -vout, 2000, 50e-6) == pytest.approx(expected, abs=0.05)


def test_im3_of_tones_refuses_a_silent_product():
    time = np.linspace(0, 2 / model.RESOLUTION, 40001)
    with pytest.raises(measure.MeasureError):
        model.im3_of_tones(time, np.zeros_like(time), 2000, 50e-6)
