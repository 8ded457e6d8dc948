import importlib.util
from pathlib import Path

import numpy as np
import pytest

from nicbuf.measure import MeasureError

spec = importlib.util.spec_from_file_location("sweeps", Path(__file__).resolve().parent.parent / "model" / "sweeps.py")
sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweeps)


def write_response(path, frequency, response):
    rows = [f"{f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(frequency, response)]
    path.write_text("frequency zt zt\n" + "\n".join(rows) + "\n")


def channel(frequency, corner=13e6, highpass=8e3, peak=0.0):
    s = 1j * frequency / corner
    lowpass = 1 / (1 + np.sqrt(2) * s + s * s)
    bump = 1 + peak * np.exp(-np.log(frequency / 3e6) ** 2)
    return 2000 * lowpass * (1j * frequency / highpass) / (1 + 1j * frequency / highpass) * bump


FREQUENCY = np.logspace(4, np.log10(30e6), 400)


def test_passband_of_a_butterworth_channel(tmp_path):
    write_response(tmp_path / "zt.dat", FREQUENCY, channel(FREQUENCY))
    corner, highest, lowest = sweeps.passband(tmp_path / "zt.dat")
    assert corner == pytest.approx(13e6, rel=2e-3)
    assert lowest == pytest.approx(-10 * np.log10(1 + (9 / 13) ** 4), abs=0.01)
    assert highest == pytest.approx(0.0, abs=0.01)


def test_passband_sees_a_peak_and_a_dip_alike(tmp_path):
    fine = np.logspace(5, np.log10(9e6), 4000)
    for peak in (0.1, -0.1):
        write_response(tmp_path / "zt.dat", FREQUENCY, channel(FREQUENCY, peak=peak))
        _, highest, lowest = sweeps.passband(tmp_path / "zt.dat")
        level = 20 * np.log10(np.abs(channel(fine, peak=peak) / channel(np.array([1e6]), peak=peak)))
        assert highest == pytest.approx(level.max(), abs=0.02)
        assert lowest == pytest.approx(level.min(), abs=0.02)
        assert (highest > 0.3) == (peak > 0)


def test_passband_halves_the_corner_with_twice_the_capacitance(tmp_path):
    write_response(tmp_path / "zt.dat", FREQUENCY, channel(FREQUENCY, corner=6.5e6))
    corner, _, lowest = sweeps.passband(tmp_path / "zt.dat")
    assert corner == pytest.approx(6.5e6, rel=2e-3)
    assert lowest < -5


def test_passband_refuses_a_short_or_missing_sweep(tmp_path):
    short = FREQUENCY[FREQUENCY < 5e6]
    write_response(tmp_path / "zt.dat", short, channel(short))
    with pytest.raises(MeasureError):
        sweeps.passband(tmp_path / "zt.dat")
    with pytest.raises(MeasureError):
        sweeps.passband(tmp_path / "missing.dat")
    (tmp_path / "garbled.dat").write_text("frequency zt zt\n1e6 nan x\n")
    with pytest.raises(MeasureError):
        sweeps.passband(tmp_path / "garbled.dat")
