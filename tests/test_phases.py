import numpy as np
import pytest

from nicbuf import phases
from nicbuf.measure import MeasureError

VDD = 1.2
PERIOD = 1 / 2.6e9
EDGE = 10e-12
ENABLE = 1e-9


def pulse_train(time, first_rise, duty, start):
    """Pulses of one phase with straight edges centred on their vdd/2 crossings, from start on."""
    position = np.mod(time - first_rise, PERIOD)
    inside = np.maximum(np.minimum(position, duty * PERIOD - position), position - PERIOD)
    values = VDD * np.clip(0.5 + inside / EDGE, 0, 1)
    values[time < start - EDGE] = 0
    return values


def waveforms(duties=(0.25, 0.25, 0.25, 0.25), shifts=(0, 0, 0, 0), start=3e-9, order=(0, 1, 2, 3), stop=12e-9, early=None):
    time = np.arange(0, stop, 1e-12)
    found = {"time": time, "en": VDD * np.clip((time - ENABLE) / 20e-12 + 0.5, 0, 1)}
    for slot, name in zip(order, phases.PHASES):
        first = start + slot * PERIOD / 4 + shifts[slot] / 360 * PERIOD
        found[name] = pulse_train(time, first, duties[slot], start)
        if early is not None:
            settled = start + early * PERIOD
            found[name] = np.where(time < settled - PERIOD / 8, pulse_train(time, first, 0.30, start), found[name])
    found["supply"] = np.full(time.size, VDD)
    found["current"] = np.full(time.size, 5e-3)
    return found


def figures(found, band=0.01):
    return phases.figures(found["time"], found, band=band)


def test_ideal_phases():
    result = figures(waveforms())
    assert result["lo_duty_min_pct"] == pytest.approx(25, abs=0.01)
    assert result["lo_duty_max_pct"] == pytest.approx(25, abs=0.01)
    assert result["lo_phase_error_deg"] == pytest.approx(0, abs=0.01)
    assert result["lo_gap_min_ps"] == pytest.approx(0, abs=0.05)
    assert result["lo_power_mw"] == pytest.approx(6, rel=1e-6)
    assert result["lo_frequency_ghz"] == pytest.approx(2.6, rel=1e-4)
    assert result["lo_startup_ns"] == pytest.approx(2, abs=0.01)


def test_half_duty_reads_fifty():
    result = figures(waveforms(duties=(0.5, 0.5, 0.5, 0.5)), band=0.3)
    assert result["lo_duty_min_pct"] == pytest.approx(50, abs=0.01)
    assert result["lo_gap_max_ps"] == pytest.approx(-PERIOD / 4 * 1e12, abs=0.05)


@pytest.mark.parametrize("duties", [(0.25, 0.24, 0.25, 0.26), (0.25, 0.26, 0.25, 0.24)])
def test_worst_duty_in_either_order(duties):
    result = figures(waveforms(duties=duties), band=0.02)
    assert result["lo_duty_min_pct"] == pytest.approx(24, abs=0.01)
    assert result["lo_duty_max_pct"] == pytest.approx(26, abs=0.01)
    assert result["lo_gap_max_ps"] == pytest.approx(0.01 * PERIOD * 1e12, abs=0.05)
    assert result["lo_gap_min_ps"] == pytest.approx(-0.01 * PERIOD * 1e12, abs=0.05)


@pytest.mark.parametrize("shifts", [(0, 2, 0, 0), (0, 0, -2, 0)])
def test_worst_spacing_in_either_direction(shifts):
    result = figures(waveforms(shifts=shifts))
    assert result["lo_phase_error_deg"] == pytest.approx(2, abs=0.02)


def test_swapped_order_never_settles():
    with pytest.raises(MeasureError):
        figures(waveforms(order=(0, 3, 2, 1)))


def test_startup_counts_from_en_to_the_first_good_period():
    result = figures(waveforms(early=3))
    assert result["lo_startup_ns"] == pytest.approx((3e-9 + 3 * PERIOD - ENABLE) * 1e9, abs=0.01)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        figures(waveforms(stop=5e-9))


def write(path, found, names=("en", "lo0", "lo90", "lo180", "lo270", "supply", "current")):
    rows = np.column_stack([found["time"]] + [found[name] for name in names])
    text = " ".join(("time",) + names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows[::2])
    path.write_text(text + "\n")


def test_command_prints_figures(tmp_path, capsys):
    write(tmp_path / "lo.dat", waveforms())
    assert phases.main([str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["lo_duty_min_pct"]) == pytest.approx(25, abs=0.01)


def test_command_fails_on_a_missing_file(tmp_path):
    assert phases.main([str(tmp_path / "lo.dat")]) == 1


def test_command_fails_on_a_missing_phase(tmp_path):
    write(tmp_path / "lo.dat", waveforms(), names=("en", "lo0", "lo90", "lo180", "supply", "current"))
    assert phases.main([str(tmp_path / "lo.dat")]) == 1


def test_command_fails_on_a_garbled_file(tmp_path):
    write(tmp_path / "lo.dat", waveforms())
    lines = (tmp_path / "lo.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "lo.dat").write_text("\n".join(lines) + "\n")
    assert phases.main([str(tmp_path / "lo.dat")]) == 1


def test_command_fails_on_a_truncated_file(tmp_path):
    write(tmp_path / "lo.dat", waveforms())
    lines = (tmp_path / "lo.dat").read_text().splitlines()
    (tmp_path / "lo.dat").write_text("\n".join(lines[:-1] + [lines[-1][:40]]) + "\n")
    assert phases.main([str(tmp_path / "lo.dat")]) == 1
