import math

import pytest

from nicbuf import trim
from nicbuf.trim import Bank, TrimError, codes

BANK = Bank()


def butterworth_corner(scale, code, bank=BANK):
    """-3 dB corner of the ideal biquad: 13 MHz at code 6 when scale is 1, and 1/(R C) in general."""
    return 13e6 * bank.capacitance(6) / bank.capacitance(code) / scale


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


def test_ideal_biquad_with_bank_trims_to_13_mhz():
    c_mid = BANK.capacitance(8)
    measured = ideal_biquad_corner(1000, 2000, 1000, c_mid)
    found = codes({"high": measured, "low": measured})
    assert found["high"].code == 6
    trimmed = ideal_biquad_corner(1000, 2000, 1000, BANK.capacitance(found["high"].code))
    assert trimmed == pytest.approx(13e6, rel=0.002)


@pytest.mark.parametrize("scale", [0.82, 0.9, 1.0, 1.1, 1.2])
def test_known_filters_land_within_half_a_step(scale):
    measured = butterworth_corner(scale, 8)
    found = codes({"high": measured, "low": measured})["high"]
    best = min(range(16), key=lambda code: abs(math.log(butterworth_corner(scale, code) / 13e6)))
    assert found.code == best
    assert found.corner_hz == pytest.approx(butterworth_corner(scale, found.code), rel=1e-9)
    assert abs(found.corner_hz / 13e6 - 1) < 0.0186
    assert not found.clamped


def test_code_that_gives_exactly_13_mhz():
    measured = 13e6 * BANK.capacitance(11) / BANK.capacitance(8)
    assert codes({"high": measured, "low": measured})["low"].code == 11


def test_unequal_inputs_in_both_orders():
    fast, slow = 14.5e6, 11.5e6
    one = codes({"high": fast, "low": slow})
    other = codes({"high": slow, "low": fast})
    assert one["high"].code > one["low"].code
    assert one["high"].code == other["low"].code
    assert one["low"].code == other["high"].code


def test_swapped_keys_give_the_same_result():
    assert codes({"high": 12e6, "low": 13.4e6}) == codes({"low": 13.4e6, "high": 12e6})


def test_higher_corner_needs_more_capacitance():
    assert codes({"high": 13.5e6, "low": 13.5e6})["high"].code > codes({"high": 12.5e6, "low": 12.5e6})["high"].code


def test_clamps_at_both_ends_and_says_so():
    low = codes({"high": 9e6, "low": 9e6})["high"]
    high = codes({"high": 20e6, "low": 20e6})["high"]
    assert (low.code, low.clamped) == (0, "0")
    assert (high.code, high.clamped) == (15, "15")
    assert "clamped" in str(low) and "clamped" in str(high)


def test_end_codes_inside_reach_are_not_clamped():
    top = 13e6 * BANK.capacitance(15) / BANK.capacitance(8)
    bottom = 13e6 * BANK.capacitance(0) / BANK.capacitance(8)
    found = codes({"high": top / 1.001, "low": bottom * 1.001})
    assert (found["high"].code, found["high"].clamped) == (15, "")
    assert (found["low"].code, found["low"].clamped) == (0, "")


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


def test_refuses_a_list_and_a_broken_bank():
    with pytest.raises(TrimError):
        codes([12e6, 12e6])
    with pytest.raises(TrimError):
        codes({"high": 12e6, "low": 12e6}, Bank(fixed=-1.0))


def test_command_line(capsys):
    assert trim.main(["--high", "12.3e6", "--low", "12.2e6"]) == 0
    out = capsys.readouterr().out
    assert "high: code" in out and "low: code" in out
    assert trim.main(["--high", "abc", "--low", "12e6"]) == 2
    assert trim.main(["--high", "nan", "--low", "12e6"]) == 2
