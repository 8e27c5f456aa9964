# ---------------------------------------------------------------------------
# test_netlist.py   Subcircuit writer: names, order, sizes, no m=
# ---------------------------------------------------------------------------

import pytest
from spicelib import SpiceEditor

from nyara.netlist import Instance, instance_line, mos_instance, subckt
from nyara.primitives.mos import mos


def test_mos_subcircuit_order_and_sizes(tmp_path):
    cell = mos("pfet_01v8_lvt", w=2.0, l=1.0, fingers=2, dummies=2)
    text = cell.spice()
    assert f".subckt {cell.name} D G S B" in text
    line = next(l for l in text.splitlines() if l.startswith("XM1"))
    assert line == "XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=2"

    # a second reader agrees on the subcircuit and its one device
    path = tmp_path / "cell.spice"
    path.write_text("* reader check\n" + text + ".end\n")
    editor = SpiceEditor(str(path))
    sub = editor.get_subcircuit_named(cell.name)
    assert sub.get_components() == ["XM1"]
    assert sub.get_component_nodes("XM1") == ["D", "G", "S", "B"]
    params = sub.get_component_parameters("XM1")
    assert (params["W"], params["L"], params["nf"]) == (4, 1, 2)


def test_kit_instance_line_carries_total_width():
    inst = mos_instance("MA", "sky130_fd_pr__nfet_01v8_lvt", ("d", "g", "s", "b"), 1000, 1145, 8)
    assert instance_line(inst) == "XMA d g s b sky130_fd_pr__nfet_01v8_lvt W=8 L=1.145 nf=8"
    inst = mos_instance("A_0", "sky130_fd_pr__pfet_01v8_lvt", "dgsb", 420, 350, 1, sa=0.29, sb=5.0)
    assert instance_line(inst) == "XA_0 d g s b sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 " \
                                  "sa=0.29 sb=5"


def test_about_heads_each_subcircuit():
    cell = mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1)
    lines = cell.spice().splitlines()
    header = lines.index(f".subckt {cell.name} D G S B")
    assert lines[header - 1] == f"* {cell.about}"
    assert cell.about.startswith("sky130_fd_pr__nfet_01v8_lvt 4 x 1.0 / 0.35 um")


def test_dummies_are_not_in_the_netlist():
    text = mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=2).spice()
    assert sum(1 for l in text.splitlines() if l.startswith("X")) == 1


def test_m_refused_on_own_subcircuit():
    with pytest.raises(ValueError, match="m= on own subcircuit"):
        Instance("X1", "mos_nlvt_w1p0_l0p35_f4_d1", ("a", "b", "c", "d"), {"m": 2})
    with pytest.raises(ValueError, match="repeat the instance"):
        Instance("X1", "my_block", ("a",), {"M": 1})


def test_m_allowed_on_kit_device():
    inst = Instance("M1", "sky130_fd_pr__nfet_01v8_lvt", ("d", "g", "s", "b"), {"W": 1.0, "m": 1})
    assert "m=1" in subckt("t", ["d", "g", "s", "b"], [inst])


def test_ports_must_match_layout():
    cell = mos()
    cell.port_order = ["D", "G", "S"]
    with pytest.raises(ValueError, match="differ"):
        cell.spice()
