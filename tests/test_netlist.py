import pytest

from nicbuf.netlist import Cut, NetlistError, instance, leaf_ports, logical_lines, parent_of, rewired, subcircuits

LEAVES = """
.subckt amp inp inn out cmo cmi vdd vss
m1 out inp vss vss nmos
.ends amp
.subckt load a b
r1 a b 1k
.ends load
"""

PARENT = """
.subckt top in out vdd vss
* first stage
xamp in fb mid cm cm vdd vss amp ; closed through cm
xfb mid
+ fb load
xout mid fb2 out cm2 cm2 vdd vss amp
xwire mid vss cparasitic c=10f
.include wires.sp
.ends top
"""


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "leaves.sp").write_text(LEAVES)
    (tmp_path / "top.sp").write_text(PARENT)
    (tmp_path / "wires.sp").write_text("xwout out vss cparasitic c=20f\n")
    return tmp_path


def test_continuations_and_comments(folder):
    lines = logical_lines(PARENT)
    assert "xfb mid fb load" in lines
    assert not any(line.startswith("*") or ";" in line for line in lines)


def test_ports_of_every_cell(folder):
    assert leaf_ports(folder / "leaves.sp") == {"amp": ["inp", "inn", "out", "cmo", "cmi", "vdd", "vss"], "load": ["a", "b"]}


def test_instance_with_parameters_and_unknown_cell():
    known = {"amp": ["inp", "inn", "out", "cmo", "cmi", "vdd", "vss"]}
    assert instance("xamp in fb mid cm cm vdd vss amp", known).nodes[4] == "cm"
    wire = instance("xwire mid vss cparasitic c=10f", known)
    assert (wire.nodes, wire.cell, wire.rest) == (("mid", "vss"), "cparasitic", ("c=10f",))


def test_cut_moves_only_that_port(folder):
    text, ports, nets = rewired(parent_of(folder / "top.sp", "top"), leaf_ports(folder / "leaves.sp"),
                                [Cut("xamp", "cmi"), Cut("xout", "out")], "top_open", folder)
    lines = logical_lines(text)
    assert "xamp in fb mid cm cm_cut vdd vss amp" in lines
    assert "xout mid fb2 out_cut cm2 cm2 vdd vss amp" in lines
    assert "xwout out vss cparasitic c=20f" in lines
    assert ports == ["in", "out", "vdd", "vss", "cm", "cm_cut", "out_cut"]
    assert nets == {Cut("xamp", "cmi"): "cm", Cut("xout", "out"): "out"}
    assert len(subcircuits(text)["top_open"].ports) == 7


@pytest.mark.parametrize("cut", [Cut("xamp", "nothing"), Cut("xmissing", "cmi")])
def test_cut_that_names_nothing_fails(folder, cut):
    with pytest.raises(NetlistError):
        rewired(parent_of(folder / "top.sp", "top"), leaf_ports(folder / "leaves.sp"), [cut], "top_open", folder)


def test_broken_text_fails(folder):
    with pytest.raises(NetlistError):
        subcircuits(".subckt a x\n.subckt b y\n.ends b\n.ends a\n")
    with pytest.raises(NetlistError):
        subcircuits(".subckt a x\nr1 x 0 1k\n")
    with pytest.raises(NetlistError):
        parent_of(folder / "top.sp", "other")
    (folder / "wires.sp").unlink()
    with pytest.raises(NetlistError):
        rewired(parent_of(folder / "top.sp", "top"), leaf_ports(folder / "leaves.sp"), [], "top_open", folder)
