import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from nicbuf import measure
from nicbuf.measure import MeasureError

spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parent.parent / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

K = 4.467
CFIX, CUNIT = 5.82e-12, 0.355e-12


def sampled(amplitudes, stop=3e-6, step=0.5e-9, offset=0.6, slope=0.0):
    time = np.arange(0, stop + step / 2, step)
    time = np.concatenate([time, time[1:-1:7] + step / 3])
    time.sort()
    value = offset + slope * time
    for (frequency, amplitude), phase in zip(amplitudes.items(), (0.4, 2.1)):
        value = value + amplitude * np.sin(2 * np.pi * frequency * time + phase)
    return time, value


def test_fit_of_known_tones():
    time, value = sampled({1e6: 20e-3, 13e6: 14e-3}, slope=2e3)
    assert measure.fit_tones(time, value, (1e6, 13e6), 1e-6, 3e-6) == pytest.approx([20e-3, 14e-3], rel=1e-3)


def test_fit_catches_a_factor_of_two_and_swapped_tones():
    time, value = sampled({1e6: 20e-3, 13e6: 10e-3})
    assert measure.fit_tones(time, value, (1e6, 13e6), 1e-6, 3e-6) == pytest.approx([20e-3, 10e-3], rel=1e-3)
    time, value = sampled({1e6: 10e-3, 13e6: 20e-3})
    assert measure.fit_tones(time, value, (1e6, 13e6), 1e-6, 3e-6) == pytest.approx([10e-3, 20e-3], rel=1e-3)


def test_fit_of_an_inverted_output_gives_the_same_amplitudes():
    time, value = sampled({1e6: 20e-3, 13e6: 14e-3}, offset=0.0)
    assert measure.fit_tones(time, -value, (1e6, 13e6), 1e-6, 3e-6) == pytest.approx([20e-3, 14e-3], rel=1e-3)


def test_fit_of_a_silent_output():
    time, value = sampled({})
    assert max(measure.fit_tones(time, value, (1e6, 13e6), 1e-6, 3e-6)) < 1e-12


def test_fit_refuses_a_bad_window_or_waveform():
    time, value = sampled({1e6: 20e-3})
    with pytest.raises(MeasureError):
        measure.fit_tones(time, value, (1e6, 13e6), 1e-6, 2.5e-6)
    with pytest.raises(MeasureError):
        measure.fit_tones(time, value, (1e6, 13e6), 2e-6, 4e-6)
    with pytest.raises(MeasureError):
        measure.fit_tones(time[::-1], value, (1e6, 13e6), 1e-6, 3e-6)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_tones(time, value, (1e6, 13e6), 1e-6, 3e-6)


def test_corner_from_drop():
    assert logic.corner_from_drop(10 * math.log10(2), 13e6) == pytest.approx(13e6)
    drop = 10 * math.log10(1 + 2 ** 4)
    assert logic.corner_from_drop(drop, 13e6) == pytest.approx(6.5e6)
    with pytest.raises(MeasureError):
        logic.corner_from_drop(-1.0, 13e6)


def butterworth(ohms, corner):
    return [ohms / math.sqrt(1 + (frequency / corner) ** 4) for frequency in logic.TONES]


def channel(low_follows=True, low_ohms=446.0, high_ohms=1995.0, codes=(0, 8, 15), leak=0.0):
    """Transimpedances of an ideal channel whose bank is cfix + code cunit, and k times that in the low range."""
    middle = CFIX + 8 * CUNIT
    zt = {"off_high": [leak, leak], "off_low": [0.0, 0.0]}
    for code in codes:
        zt[f"high_{code}"] = butterworth(high_ohms, 13e6 * middle / (CFIX + code * CUNIT))
        bank = K * (CFIX + code * CUNIT) if low_follows else K * CFIX + code * CUNIT
        zt[f"low_{code}"] = butterworth(low_ohms, 13e6 * K * middle / bank)
    return zt


def failed(zt):
    return {check.name for check in logic.judge(zt) if not check.passed}


def test_ideal_channel_passes():
    checks = logic.judge(channel())
    assert len(checks) == 11
    assert failed(channel()) == set()


def test_low_range_at_twice_its_transimpedance_fails():
    assert failed(channel(low_ohms=892.0)) == {"low_zt"}


def test_low_range_trim_units_that_do_not_follow_fail():
    assert "low_trim_follows" in failed(channel(low_follows=False))


def test_response_rising_at_13_mhz_fails():
    zt = channel()
    zt["high_8"] = zt["high_8"][::-1]
    assert "high_drop" in failed(zt)


def test_swapped_codes_fail():
    zt = channel()
    zt["high_0"], zt["high_15"] = zt["high_15"], zt["high_0"]
    assert failed(zt) >= {"high_code_15_lower", "high_code_0_higher"}


def test_signal_with_enable_low_fails():
    assert failed(channel(leak=10.0)) == {"off_high_silent"}


def test_dead_channel_fails_every_enabled_check():
    zt = {name: [0.0, 0.0] for name in channel()}
    assert failed(zt) == {check.name for check in logic.judge(channel())} - {"off_high_silent", "off_low_silent"}


def test_judge_refuses_a_garbled_level():
    zt = channel()
    zt["high_8"] = [math.nan, 1.0]
    with pytest.raises(MeasureError):
        logic.judge(zt)


def test_judge_refuses_a_missing_step():
    zt = channel()
    del zt["low_15"]
    with pytest.raises(MeasureError):
        logic.judge(zt)


def test_pins_put_trim3_first_and_follow_the_steps():
    assert logic.pins(logic.Step("x", 1, 0, 8)) == {"en": 1, "range": 0, "trim3": 1, "trim2": 0, "trim1": 0, "trim0": 0}
    steps = [logic.Step("a", 0, 1, 8), logic.Step("b", 1, 1, 8)]
    assert logic.pin_source("en", steps) == f"ven en_pin 0 pwl(0 0 3e-06 0 {3e-6 + logic.EDGE:.6g} {{vdd}})"
    assert logic.pin_source("range", steps) == "vrange range_pin 0 pwl(0 {vdd})"


def test_figures_of_a_testbench():
    assert logic.figures("mismatch: en=1\nvectors = 128\nfailures = 3\n", ("vectors", "failures")) == {"vectors": 128, "failures": 3}
    with pytest.raises(MeasureError):
        logic.figures("vectors = 128\n", ("vectors", "failures"))
    with pytest.raises(MeasureError):
        logic.figures("failures = 0\nfailures = 0\n", ("failures",))
    with pytest.raises(MeasureError):
        logic.figures("failures = x\n", ("failures",))
