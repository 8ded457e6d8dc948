import dataclasses
import importlib.util
import math
import os
from pathlib import Path

import pytest

from nicbuf import sizing, trim
from nicbuf.trim import BANKS, TrimError, codes

HIGH = BANKS["high"]
PLAIN = {name: dataclasses.replace(bank, lift_hz=math.inf) for name, bank in BANKS.items()}


def ideal_biquad_corner(r3, r4, r2, c):
    """Numerical -3 dB corner of 1/(1 + s/(w0 q) + s^2/w0^2) with the Tow-Thomas element values."""
    w0 = 1 / (c * math.sqrt(r3 * r4))
    q = w0 * r2 * c

    def gain(f):
        s = 2j * math.pi * f
        return abs(1 / (1 + s / (w0 * q) + (s / w0) ** 2))

    low, high = 1e5, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain(middle) > 1 / math.sqrt(2) else (low, middle)
    return low


def channel_corner(bank, scale, code):
    """A channel, lifted by its amplifiers, that reaches 13 MHz at scale times the range's trimmed capacitance."""
    trimmed = sizing.C_TRIMMED * (sizing.K if bank.fixed > 2 * HIGH.capacitance(15) else 1)
    ideal = trim.unlifted(13e6, bank.lift_hz) * scale * trimmed / bank.capacitance(code)
    return trim.lifted(ideal, bank.lift_hz)


def half_steps(bank, first=1, last=14):
    return [math.log(bank.capacitance(code + 1) / bank.capacitance(code)) / 2 for code in range(first, last)]


def test_ideal_biquad_with_bank_trims_to_13_mhz():
    c = sizing.C_TRIMMED * 1.1
    scale = c / HIGH.capacitance(8)
    measured = ideal_biquad_corner(1000, 2000, 1000, c)
    found = codes({"high": measured, "low": measured}, PLAIN)["high"]
    trimmed = ideal_biquad_corner(1000, 2000, 1000, HIGH.capacitance(found.code) * scale)
    assert trimmed == pytest.approx(found.corner_hz, rel=1e-6)
    assert abs(math.log(trimmed / 13e6)) <= max(half_steps(HIGH, 0, 15)) + 1e-9


@pytest.mark.parametrize("name", ["high", "low"])
@pytest.mark.parametrize("scale", [0.75, 0.82, 0.9, 1.0, 1.1, 1.2, 1.31])
def test_known_channels_land_within_half_a_step(name, scale):
    bank = BANKS[name]
    measured = channel_corner(bank, scale, 8)
    found = codes({"high": measured, "low": measured})[name]
    best = min(range(16), key=lambda code: abs(math.log(channel_corner(bank, scale, code) / 13e6)))
    assert found.code == best
    assert found.corner_hz == pytest.approx(channel_corner(bank, scale, found.code), rel=1e-9)
    assert abs(math.log(found.corner_hz / 13e6)) < 0.0285
    assert not found.clamped


def test_lift_round_trip_and_direction():
    for lift in (150e6, 185e6):
        assert trim.unlifted(trim.lifted(11.7e6, lift), lift) == pytest.approx(11.7e6, rel=1e-12)
        assert trim.lifted(13e6, lift) > 13e6
    assert trim.unlifted(13e6, math.inf) == 13e6


def test_lift_moves_the_code_toward_less_change():
    measured = 16.5e6
    lifted = codes({"high": measured, "low": measured})["high"].code
    plain = codes({"high": measured, "low": measured}, PLAIN)["high"].code
    assert lifted < plain


def test_code_that_gives_exactly_13_mhz():
    measured = trim.lifted(trim.unlifted(13e6, HIGH.lift_hz) * HIGH.capacitance(11) / HIGH.capacitance(8), HIGH.lift_hz)
    found = codes({"high": measured, "low": 12e6})["high"]
    assert found.code == 11
    assert found.corner_hz == pytest.approx(13e6, rel=1e-12)


def test_unequal_inputs_in_both_orders():
    fast, slow = 14.5e6, 11.5e6
    one = codes({"high": fast, "low": slow}, PLAIN)
    other = codes({"high": slow, "low": fast}, PLAIN)
    assert one["high"].code > one["low"].code
    assert one["high"].code == other["low"].code
    assert one["low"].code == other["high"].code


def test_swapped_keys_give_the_same_result():
    assert codes({"high": 12e6, "low": 13.4e6}) == codes({"low": 13.4e6, "high": 12e6})


def test_higher_corner_needs_more_capacitance():
    assert codes({"high": 13.5e6, "low": 13.5e6})["high"].code > codes({"high": 12.5e6, "low": 12.5e6})["high"].code


def test_clamps_at_both_ends_and_says_so():
    low = codes({"high": 6e6, "low": 6e6})["high"]
    high = codes({"high": 25e6, "low": 25e6})["low"]
    assert (low.code, low.clamped) == (0, "0")
    assert (high.code, high.clamped) == (15, "15")
    assert "clamped" in str(low) and "clamped" in str(high)


def test_end_codes_inside_reach_are_not_clamped():
    def mid_for(code):
        return trim.lifted(trim.unlifted(13e6, HIGH.lift_hz) * HIGH.capacitance(code) / HIGH.capacitance(8), HIGH.lift_hz)

    top, bottom = mid_for(15), mid_for(0)
    found = codes({"high": top / 1.001, "low": 12e6})["high"]
    assert (found.code, found.clamped) == (15, "")
    found = codes({"high": bottom * 1.001, "low": 12e6})["high"]
    assert (found.code, found.clamped) == (0, "")


@pytest.mark.parametrize("name", ["high", "low"])
def test_bank_reaches_every_crossing_with_a_code_to_spare(name):
    bank = PLAIN[name]
    for scale in sizing.TRIM_REACH:
        measured = channel_corner(bank, scale, 8)
        found = codes({"high": measured, "low": measured}, PLAIN)[name]
        assert 1 <= found.code <= 14 and not found.clamped
    for measured in (9.5e6, 16.5e6):
        found = codes({"high": measured, "low": measured})[name]
        assert 1 <= found.code <= 14 and not found.clamped


@pytest.mark.parametrize("name", ["high", "low"])
def test_step_leaves_room_in_the_window(name):
    steps = half_steps(BANKS[name])
    assert max(steps) < 0.0285
    assert min(steps) > 0.015
    assert steps == sorted(steps, reverse=True)


def test_low_range_bank_is_k_times_the_high_range_bank():
    for code in range(16):
        ratio = BANKS["low"].capacitance(code) / HIGH.capacitance(code)
        assert ratio == pytest.approx(sizing.K, rel=0.003)


def test_off_switches_count_in_the_prediction():
    assert all(0 < off < 0.05 * on for on, off in zip(HIGH.on, HIGH.off))
    assert HIGH.capacitance(8) - HIGH.capacitance(7) == pytest.approx(HIGH.on[3] - HIGH.off[3] - sum(HIGH.on[:3]) + sum(HIGH.off[:3]))
    bare = dataclasses.replace(HIGH, off=(0.0,) * 4)
    assert trim.corner_at(0, 12e6, HIGH) != pytest.approx(trim.corner_at(0, 12e6, bare), rel=1e-3)


@pytest.mark.parametrize("measured", [
    {"high": 12e6},
    {"low": 12e6},
    {"high": "12e6", "low": 12e6},
    {"high": float("nan"), "low": 12e6},
    {"high": 12e6, "low": 0.0},
    {"high": -12e6, "low": 12e6},
    {"high": 12e6, "low": 12e6, "middle": 12e6},
    {"high": None, "low": 12e6},
    {"high": True, "low": 12e6},
    {"high": float("inf"), "low": 12e6},
])
def test_garbled_inputs_are_refused(measured):
    with pytest.raises(TrimError):
        codes(measured)


@pytest.mark.parametrize("change", [
    {"fixed": -1.0},
    {"fixed": float("nan")},
    {"on": HIGH.on[:3]},
    {"off": HIGH.off + (0.0,)},
    {"off": (HIGH.on[0],) + HIGH.off[1:]},
    {"off": (-1e-15,) + HIGH.off[1:]},
    {"lift_hz": 0.0},
    {"lift_hz": -150e6},
])
def test_broken_banks_are_refused(change):
    broken = dict(BANKS, high=dataclasses.replace(HIGH, **change))
    with pytest.raises(TrimError):
        codes({"high": 12e6, "low": 12e6}, broken)


def test_refuses_a_list_and_missing_banks():
    with pytest.raises(TrimError):
        codes([12e6, 12e6])
    with pytest.raises(TrimError):
        codes({"high": 12e6, "low": 12e6}, {"high": HIGH})
    with pytest.raises(TrimError):
        codes({"high": 12e6, "low": 12e6}, HIGH)
    with pytest.raises(TrimError):
        HIGH.capacitance(16)


def test_command_line(capsys):
    assert trim.main(["--high", "12.3e6", "--low", "12.2e6"]) == 0
    out = capsys.readouterr().out
    assert "high: code" in out and "low: code" in out
    assert trim.main(["--high", "abc", "--low", "12e6"]) == 2
    assert trim.main(["--high", "nan", "--low", "12e6"]) == 2


def load_bench():
    spec = importlib.util.spec_from_file_location("trim_bench", Path(__file__).resolve().parent.parent / "benches" / "trim.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


@pytest.mark.parametrize("log, fails", [
    ("Note: Simulation executed from .control section", False),
    ("Note: Transient op started\nNote: Transient op finished successfully", True),
    ("Error: Transient op failed, timestep too small", True),
])
def test_bench_fails_on_a_transient_operating_point(tmp_path, monkeypatch, log, fails):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nprintf '%s\\n' '{log}'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    bench = load_bench()
    if fails:
        with pytest.raises(SystemExit):
            bench.simulate(tmp_path, "step", "* deck\n.end\n")
    else:
        bench.simulate(tmp_path, "step", "* deck\n.end\n")
