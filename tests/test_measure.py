import math

import numpy as np
import pytest

from nicbuf import measure
from nicbuf.measure import MeasureError


def biquad_with_highpass(frequency, gain_db=66.0, f0=13e6, q=1 / math.sqrt(2), fhp=8e3):
    s = 2j * np.pi * frequency
    w0, whp = 2 * np.pi * f0, 2 * np.pi * fhp
    return 10 ** (gain_db / 20) / (1 + s / (w0 * q) + (s / w0) ** 2) * s / (s + whp)


FREQUENCY = np.logspace(2, 8, 241)


def db(vector):
    return 20 * np.log10(np.abs(vector))


def test_corners_of_a_known_filter():
    response = db(biquad_with_highpass(FREQUENCY))
    assert measure.value_at(FREQUENCY, response, 1e6) == pytest.approx(66.0, abs=0.02)
    assert measure.corner_above(FREQUENCY, response) == pytest.approx(13e6, rel=0.01)
    assert measure.corner_below(FREQUENCY, response) == pytest.approx(8e3, rel=0.01)


def test_corners_catch_a_factor_of_two():
    response = db(biquad_with_highpass(FREQUENCY, f0=6.5e6, fhp=16e3))
    assert measure.corner_above(FREQUENCY, response) == pytest.approx(6.5e6, rel=0.01)
    assert measure.corner_below(FREQUENCY, response) == pytest.approx(16e3, rel=0.01)


def test_corner_that_the_sweep_does_not_reach_fails():
    response = db(biquad_with_highpass(FREQUENCY, fhp=10.0))
    with pytest.raises(MeasureError):
        measure.corner_below(FREQUENCY, response)
    with pytest.raises(MeasureError):
        measure.corner_above(FREQUENCY, db(biquad_with_highpass(FREQUENCY, f0=1e9)))


def test_garbled_sweeps_fail():
    with pytest.raises(MeasureError):
        measure.value_at(FREQUENCY[::-1], db(biquad_with_highpass(FREQUENCY)), 1e6)
    with pytest.raises(MeasureError):
        measure.value_at(FREQUENCY, np.full(FREQUENCY.size, np.nan), 1e6)
    with pytest.raises(MeasureError):
        measure.value_at(FREQUENCY, db(biquad_with_highpass(FREQUENCY)), 1e9)


def sampled(frequencies, amplitudes, stop=3e-6, step=0.05e-9, phases=None):
    time = np.arange(0, stop, step)
    time = np.concatenate([time, time[1:-1:7] + step / 3])
    time.sort()
    phases = phases or [0.3 * i for i in range(len(frequencies))]
    value = sum(a * np.sin(2 * np.pi * f * time + p) for f, a, p in zip(frequencies, amplitudes, phases))
    return time, value + 0.6


def test_tone_amplitude_and_its_sign_free_fit():
    time, value = sampled([1e6], [20e-3], stop=5e-6)
    assert measure.tone_amplitude(time, value, 1e6, 4, settle=0.5e-6) == pytest.approx(20e-3, rel=1e-3)
    assert measure.tone_amplitude(time, -value, 1e6, 4, settle=0.5e-6) == pytest.approx(20e-3, rel=1e-3)
    assert measure.tone_amplitude(time, value / 2, 1e6, 4) == pytest.approx(10e-3, rel=1e-3)


def write_two_tone(folder, name, product, zt=2000.0, stop=1.2e-6, ramp=0.0):
    time = np.linspace(0, stop, 30001)
    value = (0.1 * np.sin(2 * np.pi * 61.5e6 * time) + 0.03 * np.sin(2 * np.pi * 120e6 * time + 1)
             + product * np.cos(2 * np.pi * 3e6 * time + 0.4) + ramp * time / stop + 1e-3)
    (folder / f"im3_{name}.dat").write_text("time vout\n" + "\n".join(f"{t:.9e} {v:.9e}" for t, v in zip(time, value)) + "\n")
    (folder / f"im3_{name}_ac.dat").write_text(f"frequency zt zt\n3e6 {zt} 0\n")


def test_im3_command_finds_a_small_product_beside_large_tones(tmp_path, capsys):
    write_two_tone(tmp_path, "high", 10e-6, ramp=2e-3)
    write_two_tone(tmp_path, "low", 20e-6, zt=4000.0)
    assert measure.main(["im3", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["im3_high_db"]) == pytest.approx(20 * math.log10(50e-6 * 2000 / 10e-6), abs=0.01)
    assert float(printed["im3_low_db"]) == pytest.approx(20 * math.log10(50e-6 * 4000 / 20e-6), abs=0.01)
    assert float(printed["im3_high_product_uv"]) == pytest.approx(10.0, rel=1e-3)


def test_im3_command_fails_on_a_missing_or_short_run(tmp_path):
    write_two_tone(tmp_path, "high", 10e-6, stop=0.5e-6)
    assert measure.main(["im3", str(tmp_path), "--ranges", "high"]) == 1
    assert measure.main(["im3", str(tmp_path), "--ranges", "low"]) == 1


def test_im3_below_tone_known_answer_and_direction():
    assert measure.im3_below_tone(100e-6, 2000, 50e-6) == pytest.approx(60.0)
    assert measure.im3_below_tone(50e-6, 2000, 50e-6) == pytest.approx(66.02, abs=0.01)
    assert measure.im3_below_tone(100e-6, 4000, 50e-6) == pytest.approx(66.02, abs=0.01)
    for wrong in [(0, 2000, 50e-6), (1e-4, -2000, 50e-6), (float("nan"), 2000, 50e-6)]:
        with pytest.raises(MeasureError):
            measure.im3_below_tone(*wrong)


def test_worst_picks_by_sense_in_both_orders():
    assert measure.worst([30.0, 45.0], "max") == 45.0
    assert measure.worst([45.0, 30.0], "max") == 45.0
    assert measure.worst([30.0, 45.0], "min") == 30.0
    assert measure.worst([45.0, 30.0], "min") == 30.0
    for wrong in ([], [1.0, float("nan")], ["1"]):
        with pytest.raises(MeasureError):
            measure.worst(wrong, "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0], "largest")


def test_band_worst_looks_only_inside_the_band():
    frequency = np.array([0.5e6, 1e6, 50e6, 150e6, 300e6])
    rising = np.array([99.0, 20.0, 30.0, 40.0, 99.0])
    assert measure.band_worst(frequency, rising, 1e6, 150e6, "max") == 40.0
    assert measure.band_worst(frequency, rising[::-1], 1e6, 150e6, "max") == 40.0
    with pytest.raises(MeasureError):
        measure.band_worst(frequency[:3], rising[:3], 1e6, 150e6, "max")


def test_band_worst_reads_the_edge_between_grid_points():
    frequency = np.array([1e5, 1e6, 1e7, 1e8, 1e9])
    rising = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert measure.band_worst(frequency, rising, 1e6, 10 ** 8.5, "max") == pytest.approx(3.5)
    assert measure.band_worst(frequency, rising[::-1], 10 ** 5.5, 1e7, "max") == pytest.approx(3.5)
    assert measure.band_worst(frequency, rising, 10 ** 5.5, 1e7, "min") == pytest.approx(0.5)


def test_buffer_impedance_removes_the_source_branch():
    frequency = np.array([1e6, 150e6])
    buffer = np.array([30.0, 40.0 + 10j])
    source = 1 / (1 / 1e3 + 2j * np.pi * frequency * 0.3e-12)
    node = 1 / (1 / buffer + 1 / source)
    assert np.allclose(measure.buffer_impedance(frequency, node), buffer)


def write(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_read_wrdata_complex_columns(tmp_path):
    path = tmp_path / "a.dat"
    write(path, ["frequency", "zt", "zt"], [[1e3, 1.0, -2.0], [1e4, 0.5, 0.25]])
    data = measure.read_wrdata(path)
    assert data["zt"][0] == 1 - 2j and data["frequency"][1] == 1e4


def test_read_wrdata_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.dat")
    path = tmp_path / "b.dat"
    path.write_text("frequency zt\n1e3 abc\n1e4 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)
    write(path, ["frequency", "zt"], [[1e3, float("nan")], [1e4, 1.0]])
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_zt_command_on_a_known_filter(tmp_path, capsys):
    for name, gain in (("high", 66.0), ("low", 53.0)):
        zt = biquad_with_highpass(FREQUENCY, gain_db=gain)
        node = 1 / (1 / 30.0 + 1 / 1e3 + 2j * np.pi * FREQUENCY * 0.3e-12)
        write(tmp_path / f"zt_{name}.dat", ["frequency", "zt", "zt", "zin", "zin"],
              np.column_stack([FREQUENCY, zt.real, zt.imag, node.real, node.imag]))
    assert measure.main(["zt", str(tmp_path)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(values["zt_high_db"]) == pytest.approx(66.0, abs=0.02)
    assert float(values["zt_low_db"]) == pytest.approx(53.0, abs=0.02)
    assert float(values["fhp_low_khz"]) == pytest.approx(8.0, rel=0.01)
    assert float(values["buffer_loss_high_db"]) == pytest.approx(20 * math.log10(1030 / 1000), abs=0.01)


def test_zt_command_fails_on_a_missing_file(tmp_path):
    assert measure.main(["zt", str(tmp_path)]) == 1


def test_settle_time_of_a_known_decay():
    time = np.linspace(0, 100e-6, 10001)
    common = 0.6 - 0.6 * np.exp(-time / 10e-6)
    difference = 0.2 * np.exp(-time / 5e-6)
    settled = measure.settle_time(time, [common, difference], [0.6, 0.0], [30e-3, 20e-3])
    assert settled == pytest.approx(10e-6 * math.log(0.6 / 30e-3), rel=0.01)
    assert measure.settle_time(time, [difference, common], [0.0, 0.6], [20e-3, 30e-3]) == settled


def test_settle_time_refuses_a_run_that_never_settles():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError):
        measure.settle_time(time, [np.zeros(101)], [0.6], [30e-3])
    with pytest.raises(MeasureError):
        measure.settle_time(time, [np.zeros(100)], [0.0], [30e-3])


def test_f3db_of_a_known_filter_and_a_garbled_file(tmp_path):
    zt = biquad_with_highpass(FREQUENCY)
    write(tmp_path / "a.dat", ["frequency", "zt", "zt"], np.column_stack([FREQUENCY, zt.real, zt.imag]))
    assert measure.f3db_of(tmp_path / "a.dat") == pytest.approx(13e6, rel=0.01)
    (tmp_path / "b.dat").write_text("frequency zt zt\n1e6 1 x\n")
    with pytest.raises(MeasureError):
        measure.f3db_of(tmp_path / "b.dat")


def startup_run(output_tau=0.4e-6, shift_tau=0.7e-6, shift_delay=0.0, stop=40e-6, points=40001):
    """Outputs and level shifts that rise from 0 V after enable at 1 us with known time constants."""
    time = np.linspace(0, stop, points)
    after = np.clip(time - 1e-6, 0, None)
    outp = 0.6 - 0.6 * np.exp(-after / output_tau) + 0.1 * np.exp(-after / output_tau)
    outn = 0.6 - 0.6 * np.exp(-after / output_tau) - 0.1 * np.exp(-after / output_tau)
    late = np.clip(after - shift_delay, 0, None)
    shiftp = 0.38 * (1 - np.exp(-late / shift_tau))
    shiftn = 0.36 * (1 - np.exp(-late / shift_tau))
    return time, outp, outn, shiftp, shiftn


def test_startup_times_of_known_waveforms():
    time, outp, outn, shiftp, shiftn = startup_run()
    outputs, shift = measure.startup_times(time, outp, outn, [shiftp, shiftn], 1.2, 1e-6)
    assert outputs == pytest.approx(0.4e-6 * math.log(0.6 / 30e-3), rel=0.01)
    assert shift == pytest.approx(0.7e-6 * math.log(0.38 / 50e-3), rel=0.01)


def test_startup_settle_is_the_later_of_outputs_and_shift(tmp_path, capsys):
    for name, shift_tau in (("shift_late", 3e-6), ("shift_early", 0.1e-6)):
        time, outp, outn, shiftp, shiftn = startup_run(shift_tau=shift_tau)
        write(tmp_path / f"{name}.dat", ["time", "outp", "outn", "shiftp", "shiftn"],
              np.column_stack([time, outp, outn, shiftp, shiftn]))
    paths = [str(tmp_path / "shift_late.dat"), str(tmp_path / "shift_early.dat")]
    assert measure.main(["startup", *paths, "--supply", "1.2", "--enable-at", "1e-6"]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.strip().splitlines()]
    settle = [float(value) for name, value in lines if name == "settle_us"]
    shift = [float(value) for name, value in lines if name == "shift_settle_us"]
    outputs = [float(value) for name, value in lines if name == "output_settle_us"]
    assert settle[0] == pytest.approx(3 * math.log(0.38 / 50e-3), rel=0.01) == shift[0]
    assert settle[1] == pytest.approx(0.4 * math.log(0.6 / 30e-3), rel=0.01) == outputs[1]
    assert shift[1] < outputs[1] and outputs[0] < shift[0]


def test_startup_refuses_a_shift_that_has_not_settled():
    time, outp, outn, shiftp, shiftn = startup_run(shift_tau=30e-6)
    with pytest.raises(MeasureError):
        measure.startup_times(time, outp, outn, [shiftp, shiftn], 1.2, 1e-6)
    with pytest.raises(MeasureError):
        measure.startup_times(time, outp, outn, [], 1.2, 1e-6)


def test_startup_command_fails_on_missing_or_garbled_files(tmp_path):
    time, outp, outn, shiftp, shiftn = startup_run()
    write(tmp_path / "old.dat", ["time", "outp", "outn"], np.column_stack([time, outp, outn]))
    assert measure.main(["startup", str(tmp_path / "old.dat"), "--supply", "1.2", "--enable-at", "1e-6"]) == 1
    shiftn[2000] = float("nan")
    write(tmp_path / "nan.dat", ["time", "outp", "outn", "shiftp", "shiftn"], np.column_stack([time, outp, outn, shiftp, shiftn]))
    assert measure.main(["startup", str(tmp_path / "nan.dat"), "--supply", "1.2", "--enable-at", "1e-6"]) == 1
    assert measure.main(["startup", str(tmp_path / "none.dat"), "--supply", "1.2", "--enable-at", "1e-6"]) == 1
