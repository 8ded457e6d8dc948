import cmath
import math

import numpy as np
import pytest

from nicbuf import frontend
from nicbuf.measure import MeasureError

OFFSET, CARRIER = 3e6, 2.603e9


def rippled(time, amplitude, phase, frequency=OFFSET):
    """A baseband tone with lo ripple at 2.6 and 5.2 GHz, an offset and a slow ramp."""
    return (amplitude * np.cos(2 * np.pi * frequency * time + phase) + 1e-3 + 2e-3 * time / time[-1]
            + 5 * amplitude * np.cos(2 * np.pi * 2.6e9 * time + 0.3) + 2 * amplitude * np.cos(2 * np.pi * 5.2e9 * time))


def uneven_time(stop=0.4e-6, step=2e-12):
    time = np.arange(0, stop, step)
    return np.sort(np.concatenate([time, time[3:-3:11] + step / 3]))


def test_phasor_of_a_rippled_tone():
    time = uneven_time()
    start, stop, period = 0.05e-6, 0.05e-6 + 1 / OFFSET, 1 / 2.6e9
    found = frontend.phasor(time, rippled(time, 20e-6, 0.7), OFFSET, start, stop, average=period)
    assert abs(found) == pytest.approx(20e-6, rel=1e-3)
    assert cmath.phase(found) == pytest.approx(0.7, abs=1e-3)
    halved = frontend.phasor(time, rippled(time, 10e-6, -0.7), OFFSET, start, stop, average=period)
    assert abs(halved) == pytest.approx(10e-6, rel=1e-3)
    assert cmath.phase(halved) == pytest.approx(-0.7, abs=1e-3)
    # without the average the 2.6 GHz ripple, five times the tone, leaks into it
    assert abs(frontend.phasor(time, rippled(time, 20e-6, 0.7), OFFSET, start, stop)) != pytest.approx(20e-6, rel=1e-3)


def test_phasor_refuses_a_short_or_outside_window():
    time = uneven_time()
    value = rippled(time, 20e-6, 0.7)
    with pytest.raises(MeasureError):
        frontend.phasor(time, value, OFFSET, 0.2e-6, 0.3e-6)
    with pytest.raises(MeasureError):
        frontend.phasor(time, value, OFFSET, 0.1e-6, 0.5e-6)
    with pytest.raises(MeasureError):
        frontend.phasor(time[::-1], value, OFFSET, 0, 1 / OFFSET)
    with pytest.raises(MeasureError):
        frontend.phasor(time, value, OFFSET, 0, 1 / OFFSET, average=1 / 2.6e9)
    broken = value.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        frontend.phasor(time, broken, OFFSET, 0, 1 / OFFSET)


def test_imbalance_and_phase_error_in_both_orders():
    in_phase, quadrature = cmath.rect(1.0, 0.2), cmath.rect(0.5, 0.2 + math.radians(92))
    assert frontend.imbalance_db(in_phase, quadrature) == pytest.approx(6.0206, abs=1e-3)
    assert frontend.imbalance_db(quadrature, in_phase) == pytest.approx(-6.0206, abs=1e-3)
    assert frontend.phase_error_deg(in_phase, quadrature) == pytest.approx(2.0)
    assert frontend.phase_error_deg(quadrature, in_phase) == pytest.approx(2.0)
    assert frontend.phase_error_deg(in_phase, cmath.rect(1, 0.2 - math.radians(88))) == pytest.approx(-2.0)
    # i and q swapped into the same phase, or opposite, are 90 degrees off
    assert frontend.phase_error_deg(in_phase, in_phase) == pytest.approx(-90.0)
    assert frontend.phase_error_deg(in_phase, -in_phase) == pytest.approx(90.0)
    with pytest.raises(MeasureError):
        frontend.imbalance_db(in_phase, 0)


def test_gain_from_conversion_and_transimpedance():
    assert frontend.gain_db(15e-3, 2000) == pytest.approx(20 * math.log10(30))
    assert frontend.gain_db(7.5e-3, 2000) == pytest.approx(20 * math.log10(15))
    with pytest.raises(MeasureError):
        frontend.gain_db(-15e-3, 2000)
    with pytest.raises(MeasureError):
        frontend.gain_db(15e-3, float("nan"))


def test_noise_figure_of_known_densities():
    # a noiseless stage and channel leave only the source's folded harmonics: 0.5 / (4 / pi^2)
    assert frontend.noise_figure_db(1e-22, 0, 0) == pytest.approx(10 * math.log10(0.5 * math.pi ** 2 / 4))
    # stage noise equal to the source's doubles the folded part
    assert frontend.noise_figure_db(1e-22, 1e-22, 0) == pytest.approx(10 * math.log10(math.pi ** 2 / 4))
    channel = 2 * frontend.MIXER_GAIN ** 2 * 1e-22
    assert frontend.noise_figure_db(1e-22, 0, channel) == pytest.approx(
        10 * math.log10(0.5 * math.pi ** 2 / 4 + 1), abs=1e-9)
    with pytest.raises(MeasureError):
        frontend.noise_figure_db(0, 1e-22, 0)
    with pytest.raises(MeasureError):
        frontend.noise_figure_db(1e-22, -1e-22, 0)


def test_iip3_of_a_known_tone_and_product():
    # 0.2 v peak in 100 ohm is -7 dBm, and a product 40 dB below puts the intercept 20 dB higher
    assert frontend.iip3_dbm(0.2, 40.0) == pytest.approx(10 * math.log10(0.2 ** 2 / 200 / 1e-3) + 20)
    assert frontend.iip3_dbm(0.1, 40.0) == pytest.approx(frontend.iip3_dbm(0.2, 40.0) - 6.0206, abs=1e-3)
    assert frontend.iip3_dbm(0.2, 60.0) == pytest.approx(frontend.iip3_dbm(0.2, 40.0) + 10)
    with pytest.raises(MeasureError):
        frontend.iip3_dbm(0, 40.0)


def write_iq_run(folder, i_amplitude=30e-6, q_amplitude=30e-6, q_phase=-math.pi / 2, rf=2e-3):
    time = uneven_time(stop=0.4e-6, step=5e-12)
    columns = {
        "vrf": rf * np.cos(2 * np.pi * CARRIER * time + 0.1),
        "ii": rippled(time, i_amplitude, 0.4),
        "iq": rippled(time, q_amplitude, 0.4 + q_phase),
    }
    lines = ["time " + " ".join(columns)]
    lines += [" ".join(f"{v:.12e}" for v in row) for row in zip(time, *columns.values())]
    (folder / "rf.dat").write_text("\n".join(lines) + "\n")
    (folder / "carrier.txt").write_text(f"{CARRIER}\n")
    (folder / "zt_high.dat").write_text("frequency zt zt\n3e6 1900 -300\n")
    (folder / "zt_low.dat").write_text("frequency zt zt\n3e6 425 -70\n")


def printed(capsys):
    return {key: float(value) for key, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_iq_command_on_a_known_run(tmp_path, capsys):
    write_iq_run(tmp_path, q_amplitude=27e-6, q_phase=-math.radians(91))
    assert frontend.main(["iq", str(tmp_path)]) == 0
    figures = printed(capsys)
    assert figures["conversion_i_ms"] == pytest.approx(15.0, rel=1e-3)
    assert figures["conversion_q_ms"] == pytest.approx(13.5, rel=1e-3)
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(30 / 27), abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(1.0, abs=0.02)
    assert figures["gain_high_db"] == pytest.approx(20 * math.log10(13.5e-3 * abs(1900 - 300j)), abs=0.03)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(13.5e-3 * abs(425 - 70j)), abs=0.03)


def test_iq_command_fails_on_missing_or_garbled_runs(tmp_path):
    assert frontend.main(["iq", str(tmp_path)]) == 1
    write_iq_run(tmp_path)
    (tmp_path / "carrier.txt").unlink()
    assert frontend.main(["iq", str(tmp_path)]) == 1
    write_iq_run(tmp_path)
    (tmp_path / "zt_low.dat").unlink()
    assert frontend.main(["iq", str(tmp_path)]) == 1
    write_iq_run(tmp_path)
    text = (tmp_path / "rf.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "rf.dat").write_text("\n".join(text) + "\n")
    assert frontend.main(["iq", str(tmp_path)]) == 1


def test_phasor_beside_a_near_tone():
    # 2.6615 and 2.72 GHz over 667 ns are not whole periods, so a lone fit of one leaks the other
    time = uneven_time(stop=0.7e-6, step=2e-12)
    value = 0.1 * np.cos(2 * np.pi * 2.6615e9 * time + 0.3) + 0.1 * np.cos(2 * np.pi * 2.72e9 * time)
    start, stop = 0.02e-6, 0.02e-6 + 1 / 1.5e6
    found = frontend.phasor(time, value, 2.6615e9, start, stop, others=(2.72e9,))
    assert abs(found) == pytest.approx(0.1, rel=1e-4)
    assert cmath.phase(found) == pytest.approx(0.3, abs=1e-3)


def test_full_command_on_known_outputs(tmp_path, capsys):
    time = uneven_time(stop=0.4e-6, step=5e-12)
    rf = 2e-3 * np.cos(2 * np.pi * CARRIER * time)
    in_phase = rippled(time, 60e-3, 0.2)
    quadrature = rippled(time, 57e-3, 0.2 + math.radians(89.5))
    lines = ["time vrf vi vq"] + [f"{t:.12e} {a:.12e} {b:.12e} {c:.12e}" for t, a, b, c in zip(time, rf, in_phase, quadrature)]
    (tmp_path / "full.dat").write_text("\n".join(lines) + "\n")
    assert frontend.main(["full", str(tmp_path / "full.dat")]) == 0
    figures = printed(capsys)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(30), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(28.5), abs=0.01)
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(60 / 57), abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(0.5, abs=0.02)
    assert frontend.main(["full", str(tmp_path / "missing.dat")]) == 1


def test_full_iip3_command_on_a_known_product(tmp_path, capsys):
    time = uneven_time(stop=0.75e-6, step=4e-12)
    lo = 2.6e9
    tone, small = 44.72e-3, 1.414e-3
    rf = (tone * np.cos(2 * np.pi * (lo + 61.5e6) * time) + tone * np.cos(2 * np.pi * (lo + 120e6) * time)
          + small * np.cos(2 * np.pi * (lo + 4.5e6) * time))
    gain = 30.0
    # a product 50 dB below a tone referred to the input, beside the blockers that the filter leaves
    product = gain * tone * 10 ** (-50 / 20)
    output = (gain * small * np.cos(2 * np.pi * 4.5e6 * time + 0.3) + product * np.cos(2 * np.pi * 3e6 * time)
              + 0.02 * np.cos(2 * np.pi * 61.5e6 * time) + 0.01 * np.cos(2 * np.pi * 120e6 * time) + 0.05)
    lines = ["time vrf vi"] + [f"{t:.12e} {a:.12e} {b:.12e}" for t, a, b in zip(time, rf, output)]
    (tmp_path / "iip3.dat").write_text("\n".join(lines) + "\n")
    assert frontend.main(["full-iip3", str(tmp_path / "iip3.dat")]) == 0
    figures = printed(capsys)
    assert figures["im3_below_tone_db"] == pytest.approx(50.0, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(10 * math.log10(tone ** 2 / 200 / 1e-3) + 25, abs=0.05)
