import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location("merge", pathlib.Path(__file__).parent.parent / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

FINGERS = [
    "X0 outp firstp vdd vdd sg13_lv_pmos ad=0.9405p pd=5.33u as=0.9405p ps=5.33u w=4.95u l=0.25u pre_layout=0",
    "X1 vdd firstp outp vdd sg13_lv_pmos ad=1.683p pd=10.58u as=0.9405p ps=5.33u w=4.95u l=0.25u pre_layout=0",
    "X2 outn firstn vdd vdd sg13_lv_pmos ad=0.9405p pd=5.33u as=0.9405p ps=5.33u w=4.95u l=0.25u pre_layout=0",
    "C0 outp vss 1.5e-15",
]


def test_fingers_in_either_orientation_join():
    lines, fingers, devices = merge.merge(FINGERS)
    assert (fingers, devices) == (3, 2)
    joined = [line for line in lines if line.startswith("XM")]
    assert joined[0].split()[1:6] == ["outp", "firstp", "vdd", "vdd", "sg13_lv_pmos"]
    assert "m=2" in joined[0] and "w=4.95u" in joined[0] and "ng=1" in joined[0]
    assert "m=1" in joined[1]
    assert "C0 outp vss 1.5e-15" in lines


def test_z1_gives_the_mean_junction_area():
    lines, _, _ = merge.merge(FINGERS[:2])
    z1 = merge.number(lines[0].split("z1=")[1].split()[0])
    assert z1 * 4.95e-6 == pytest.approx((0.9405 + 0.9405 + 1.683 + 0.9405) * 1e-12 / 4)


def test_different_lengths_stay_apart():
    longer = FINGERS[0].replace("l=0.25u", "l=0.5u")
    _, _, devices = merge.merge([FINGERS[0], longer])
    assert devices == 2


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        merge.merge(["X0 outp firstp vdd vdd sg13_lv_pmos ad=abc as=1p w=4.95u l=0.25u"])
    with pytest.raises(ValueError):
        merge.merge(["X0 outp firstp vdd vdd sg13_lv_pmos ad=1p as=1p w=4.95u l=0.25u ng=2"])
