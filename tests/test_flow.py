import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import ctrl_spice  # noqa: E402
import run  # noqa: E402

CELLS = ctrl_spice.kit_cells((CASES / "cells.spice").read_text())
ROUTED = (CASES / "nicbuf_ctrl_routed.v").read_text()


def convert(text, cells=CELLS):
    return ctrl_spice.convert(text, cells, "tests/cases/nicbuf_ctrl_routed.v")


# generator

def test_routed_netlist_gives_the_known_subcircuit():
    assert convert(ROUTED) == (CASES / "nicbuf_ctrl_routed.sp").read_text()


def test_fill_goes_and_decap_stays():
    text = convert(ROUTED)
    assert "FILLER_0" not in text
    assert "xDECAP_1 vdd vss sg13g2_decap_4" in text


def test_pins_follow_names_not_positions():
    swapped = ROUTED.replace(".Y(tb[3]),\n    .A(net1),\n    .B(trim[3])", ".B(trim[3]),\n    .Y(tb[3]),\n    .A(net1)")
    assert swapped != ROUTED
    assert convert(swapped) == convert(ROUTED)


def test_kit_port_order_sets_the_node_order():
    text = (CASES / "cells.spice").read_text().replace("sg13g2_nand2_1 Y A B", "sg13g2_nand2_1 A B Y")
    assert "x_05_ net1 trim3 tb3 vdd vss sg13g2_nand2_1" in convert(ROUTED, ctrl_spice.kit_cells(text))


def test_swapped_connection_changes_the_netlist():
    swapped = ROUTED.replace(".A(net1),\n    .B(trim[1])", ".A(trim[1]),\n    .B(net1)")
    assert swapped != ROUTED
    assert "x_07_ tb1 trim1 net1 vdd vss sg13g2_nand2_1" in convert(swapped)


@pytest.mark.parametrize("text, message", [
    (ROUTED.replace("endmodule", ""), "no module"),
    (ROUTED.replace(" output lob;\n", ""), "ports differ"),
    (ROUTED.replace(" input range;", " output range;"), "direction"),
    (ROUTED.replace("sg13g2_inv_1 _04_", "sg13g2_inv_9 _04_"), "sg13g2_inv_9"),
    (ROUTED.replace(".A(net1),\n    .B(trim[0])", ".A(net1)"), "pin B of _08_"),
    (ROUTED.replace(".B(trim[1])", ".B(1'b0)"), "constant"),
    (ROUTED.replace("(.X(lo),", "(lo,"), "not by pin name"),
    (ROUTED.replace(" sg13g2_decap_4 DECAP_1 ();", " assign lo = net1;"), "unreadable statement"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ctrl_spice.NetlistError, match=message):
        convert(text)


def test_missing_netlist_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "ctrl_spice.py"), str(tmp_path / "6_final.v"),
                           "--cells", str(CASES / "cells.spice"), "--out", str(tmp_path / "ctrl.sp")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "error" in done.stderr
    assert not (tmp_path / "ctrl.sp").exists()


# reports

def test_report_gives_counts_slacks_and_cells():
    figures, cells = run.parse_report((CASES / "report.txt").read_text())
    assert figures["antenna"] == 0 and figures["unrouted"] == 0
    assert (figures["max_slew"], figures["max_cap"]) == (2, 3)
    assert figures["setup_slow"] == pytest.approx(8.3903, abs=1e-4)
    assert figures["hold_fast"] == pytest.approx(0.2625, abs=1e-4)
    assert cells[0] == ("sg13g2_buf_16", 45.36) and len(cells) == 5


@pytest.mark.parametrize("old, new", [
    ("result hold_fast 0.2625414682189213\n", ""),
    ("result unrouted 0", "result unrouted none"),
    ("result setup_slow 8.390335774750842", "result setup_slow 1e+30"),
    ("result setup_slow 8.390335774750842", "result setup_slow inf"),
    ("result antenna 0", "result antenna 0\nresult antenna 1"),
])
def test_missing_or_garbled_report_fails(old, new):
    text = (CASES / "report.txt").read_text()
    assert old in text
    with pytest.raises(run.ReportError):
        run.parse_report(text.replace(old, new))


def test_empty_report_fails():
    with pytest.raises(run.ReportError):
        run.parse_report("")


def test_drc_report_counts_violations():
    assert run.count_drc((CASES / "drc_violations.rpt").read_text()) == 4
    assert run.count_drc("") == 0
    with pytest.raises(run.ReportError):
        run.count_drc("Short at (1, 2)\n")


# comparison and decode

def test_differing_lines_count_both_sides():
    committed = run.subcircuit((CASES / "nicbuf_ctrl_routed.sp").read_text())
    changed = [line.replace("x_07_ tb1 net1 trim1", "x_07_ tb1 trim1 net1") for line in committed]
    assert run.differing_lines(committed, committed) == 0
    assert run.differing_lines(changed, committed) == 2
    with pytest.raises(run.ReportError):
        run.subcircuit("* nothing here\n")


def test_truth_table():
    off = run.expected_outputs(0b001111)
    assert off == {"bias_en": 0, "bias_enb": 1, "lo": 0, "lob": 1, "tb3": 1, "tb2": 1, "tb1": 1, "tb0": 1,
                   "ltb3": 1, "ltb2": 1, "ltb1": 1, "ltb0": 1}
    low = run.expected_outputs(0b100101)
    assert (low["lo"], low["lob"], low["tb2"], low["tb1"], low["ltb2"], low["ltb1"]) == (1, 0, 0, 1, 0, 1)
    high = run.expected_outputs(0b111000)
    assert (high["lo"], high["tb3"], high["ltb3"]) == (0, 0, 1)


def table(levels, vdd=1.2):
    names = ctrl_spice.PORTS[6:-2]
    rows = [" time " + " ".join(f"v({name})" for name in names)]
    for code in range(64):
        time = ((code + 1) * run.STEP_NS - 5) * 1e-9
        rows.append(f" {time:.6e} " + " ".join(f"{levels(code, name) * vdd:.4f}" for name in names))
    return "\n".join(rows) + "\n"


def test_decode_errors_flag_wrong_and_middle_levels():
    assert run.decode_errors(table(lambda code, name: run.expected_outputs(code)[name]), 1.2) == []
    wrong = table(lambda code, name: 1 - run.expected_outputs(code)[name] if (code, name) == (5, "tb0") else
                  0.5 if (code, name) == (9, "lob") else run.expected_outputs(code)[name])
    errors = run.decode_errors(wrong, 1.2)
    assert len(errors) == 2 and "tb0" in errors[0] and "lob" in errors[1]


def test_loads_come_from_the_constraints():
    found = run.loads((ROOT / "flow" / "nicbuf_ctrl.sdc").read_text())
    assert set(found) == set(ctrl_spice.PORTS[6:-2])
    assert found["lob"] == pytest.approx(0.124)
    assert found["bias_en"] == pytest.approx(0.020)
    assert max(found, key=found.get) == "lob"


def test_committed_netlist_has_the_generator_line():
    first = (ROOT / "circuits" / "ctrl.sp").read_text().splitlines()[0]
    assert first.startswith("* generated by flow/ctrl_spice.py from ")
    assert os.path.basename(first.split(" from ")[1].split(",")[0]) == "6_final.v"
