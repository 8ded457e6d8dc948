import math

import numpy as np
import pytest

from nicbuf import measure
from nicbuf.measure import MeasureError

TONE = 5e6
LOW_AT, HIGH_AT, STOP = 1e-6, 2e-6, 3e-6


def grid(stop, step=0.5e-9):
    time = np.arange(0, stop + step / 2, step)
    time = np.concatenate([time, time[1:-1:9] + step / 3])
    time.sort()
    return time


def held(stop, amplitude, level=0.6):
    time = grid(stop)
    return {"time": time, "vout": amplitude * np.sin(2 * np.pi * TONE * time + 0.4), "vcm": level + 0.002 * np.sin(4 * np.pi * TONE * time)}


def decay(time, start, size, tau):
    return np.where(time >= start, size * np.exp(-(time - start) / tau), 0.0)


def toggled(high, low, errors):
    """The toggled run: the held runs spliced at the changes, plus a decaying error (size, tau) after each change."""
    time = grid(STOP)
    high_out, low_out = (np.interp(time, run["time"], run["vout"]) for run in (high, low))
    high_cm, low_cm = (np.interp(time, run["time"], run["vcm"]) for run in (high, low))
    in_low = (time >= LOW_AT) & (time < HIGH_AT)
    vout = np.where(in_low, low_out, high_out)
    vcm = np.where(in_low, low_cm, high_cm)
    for name, (out, cm) in errors.items():
        start, end = (LOW_AT, HIGH_AT) if name == "low" else (HIGH_AT, STOP + 1)
        inside = (time >= start) & (time < end)
        vout = vout + np.where(inside, decay(time, start, *out), 0.0)
        vcm = vcm + np.where(inside, decay(time, start, *cm), 0.0)
    return {"time": time, "vout": vout, "vcm": vcm}


def settle_of(size, tau, band):
    return tau * math.log(abs(size) / band) * 1e9


HIGH, LOW = held(STOP, 60e-3), held(HIGH_AT, 13.5e-3, level=0.602)


def test_settling_of_known_decays_in_each_direction():
    errors = {"low": ((20e-3, 20e-9), (0.1, 10e-9)), "high": ((-30e-3, 40e-9), (-0.3, 5e-9))}
    figures = measure.range_change(toggled(HIGH, LOW, errors), HIGH, LOW, LOW_AT, HIGH_AT, STOP, TONE)
    assert figures["amplitude_low_mv"] == pytest.approx(13.5, rel=1e-3)
    assert figures["amplitude_high_mv"] == pytest.approx(60.0, rel=1e-3)
    assert figures["settle_low_ns"] == pytest.approx(settle_of(20e-3, 20e-9, 0.135e-3), abs=1.0)
    assert figures["settle_high_ns"] == pytest.approx(settle_of(30e-3, 40e-9, 0.6e-3), abs=1.0)
    assert figures["cm_settle_low_ns"] == pytest.approx(settle_of(0.1, 10e-9, 5e-3), abs=1.0)
    assert figures["cm_settle_high_ns"] == pytest.approx(settle_of(0.3, 5e-9, 5e-3), abs=1.0)
    assert figures["settle_ns"] == figures["settle_high_ns"]
    assert figures["cm_settle_ns"] == figures["cm_settle_low_ns"]


def test_worst_direction_in_both_orders():
    slow_low = {"low": ((20e-3, 40e-9), (0.1, 4e-9)), "high": ((20e-3, 10e-9), (0.1, 12e-9))}
    slow_high = {"low": ((20e-3, 10e-9), (0.1, 12e-9)), "high": ((20e-3, 40e-9), (0.1, 4e-9))}
    first = measure.range_change(toggled(HIGH, LOW, slow_low), HIGH, LOW, LOW_AT, HIGH_AT, STOP, TONE)
    second = measure.range_change(toggled(HIGH, LOW, slow_high), HIGH, LOW, LOW_AT, HIGH_AT, STOP, TONE)
    assert first["settle_ns"] == pytest.approx(first["settle_low_ns"]) and first["settle_low_ns"] > first["settle_high_ns"]
    assert second["settle_ns"] == pytest.approx(second["settle_high_ns"]) and second["settle_high_ns"] > second["settle_low_ns"]
    assert first["cm_settle_ns"] == pytest.approx(first["cm_settle_high_ns"])
    assert second["cm_settle_ns"] == pytest.approx(second["cm_settle_low_ns"])


def test_an_exact_copy_settles_at_once_and_a_swapped_or_inverted_one_never():
    exact = measure.range_change(toggled(HIGH, LOW, {}), HIGH, LOW, LOW_AT, HIGH_AT, STOP, TONE)
    assert exact["settle_ns"] == 0 and exact["cm_settle_ns"] == 0
    with pytest.raises(MeasureError):
        measure.range_change(toggled(HIGH, LOW, {}), HIGH, HIGH, LOW_AT, HIGH_AT, STOP, TONE)
    inverted = toggled(HIGH, LOW, {})
    inverted["vout"] = -inverted["vout"]
    with pytest.raises(MeasureError):
        measure.range_change(inverted, HIGH, LOW, LOW_AT, HIGH_AT, STOP, TONE)


def test_rails_and_gates_pick_the_worst_in_both_orders():
    supply = np.full(5, 1.2)
    above, below = np.array([0.6, 1.28, 0.6, 0.6, 0.6]), np.array([0.6, 0.6, -0.03, 0.6, 0.6])
    inside = np.array([0.1, 0.5, 1.1, 0.5, 0.1])
    for nodes in ({"above": above, "below": below, "inside": inside}, {"inside": inside, "below": below, "above": above}):
        found = measure.past_rails(nodes, supply)
        assert found["above"] == pytest.approx(0.08) and found["below"] == pytest.approx(0.03) and found["inside"] == 0


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def bench_folder(folder, gates=(1.2, -1.7)):
    errors = {"low": ((20e-3, 20e-9), (0.1, 10e-9)), "high": ((-30e-3, 40e-9), (-0.3, 5e-9))}
    run = toggled(HIGH, LOW, errors)
    time = run["time"]
    toggle = {**run, "supply": np.full(time.size, 1.2), "node_vg2p": 0.8 + decay(time, HIGH_AT, 0.45, 20e-9),
              "node_c1p_low": 0.8 - decay(time, LOW_AT, 0.83, 20e-9)}
    for index, peak in enumerate(gates):
        toggle[f"gate_{index}"] = decay(time, HIGH_AT, peak, 5e-9)
    write_wrdata(folder / "range_toggle.dat", toggle)
    write_wrdata(folder / "range_high.dat", HIGH)
    write_wrdata(folder / "range_low.dat", LOW)


ARGS = ["--low-at", "1e-6", "--high-at", "2e-6", "--stop", "3e-6", "--frequency", "5e6"]


def figures_printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


@pytest.mark.parametrize("gates", [(1.2, -1.7), (-1.7, 1.2)])
def test_command_prints_every_figure(tmp_path, capsys, gates):
    bench_folder(tmp_path, gates)
    assert measure.main(["range_change", str(tmp_path), *ARGS]) == 0
    figures = figures_printed(capsys.readouterr().out)
    assert figures["settle_ns"] == pytest.approx(settle_of(30e-3, 40e-9, 0.6e-3), abs=1.0)
    assert figures["rail_excursion_mv"] == pytest.approx(50.0, abs=0.5)
    assert figures["gate_stress_v"] == pytest.approx(1.7, abs=1e-3)


def test_command_fails_on_missing_and_garbled_runs(tmp_path):
    bench_folder(tmp_path)
    (tmp_path / "range_low.dat").unlink()
    assert measure.main(["range_change", str(tmp_path), *ARGS]) == 1

    bench_folder(tmp_path)
    text = (tmp_path / "range_high.dat").read_text().splitlines()
    text[40] = text[40].replace(text[40].split()[1], "nan")
    (tmp_path / "range_high.dat").write_text("\n".join(text) + "\n")
    assert measure.main(["range_change", str(tmp_path), *ARGS]) == 1

    bench_folder(tmp_path)
    write_wrdata(tmp_path / "range_low.dat", {"time": LOW["time"], "vout": LOW["vout"]})
    assert measure.main(["range_change", str(tmp_path), *ARGS]) == 1

    bench_folder(tmp_path, gates=())
    assert measure.main(["range_change", str(tmp_path), *ARGS]) == 1

    bench_folder(tmp_path)
    assert measure.main(["range_change", str(tmp_path), "--low-at", "2e-6", "--high-at", "1e-6", "--stop", "3e-6", "--frequency", "5e6"]) == 1
    assert measure.main(["range_change", str(tmp_path), "--low-at", "1e-6", "--high-at", "2e-6", "--stop", "4e-6", "--frequency", "5e6"]) == 1
