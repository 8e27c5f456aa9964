# ---------------------------------------------------------------------------
# test_comparator.py   Comparator and detector netlists from the sizing file
# ---------------------------------------------------------------------------

import re
from collections import Counter

import pytest

from nyara.blocks import bias, comparator, detector
from nyara.errors import CheckError

from test_bias import SIZING


def lines(text, name):
    """Instance lines of one subcircuit."""
    body = text.split(f".subckt {name} ", 1)[1].split(f".ends {name}", 1)[0]
    return [line for line in body.splitlines() if line.startswith("X")]


def test_ports_in_the_order_of_the_architecture():
    text = detector.netlist(SIZING)
    head = next(line for line in text.splitlines() if line.startswith(".subckt droop_detector"))
    assert head.split()[2:] == ["vin", "vss", "vreg", "vref_droop", "droop",
                                "tail1_trim0", "tail1_trim1", "tail1_trim2",
                                "tail2_trim0", "tail2_trim1", "tail2_trim2"]


def test_one_kit_instance_per_finger_and_no_multiplier():
    devices = lines(comparator.netlist(comparator.read_sizing(SIZING)), comparator.NAME)
    assert devices and all("sky130_fd_pr__" in line and " nf=1 " in line for line in devices)
    assert not any(re.search(r"\bm=", line) for line in devices)


def test_each_trim_bit_switches_its_binary_share_of_units():
    geometries = comparator.read_sizing(SIZING)
    devices = lines(comparator.netlist(geometries), comparator.NAME)
    gates = Counter(line.split()[2] for line in devices if line.startswith("Xs"))
    switch = geometries["MS"].fingers
    for tail in (1, 2):
        for bit in range(3):
            assert gates[f"tail{tail}_trim{bit}"] == (1 << bit) * switch


def test_vreg_on_the_diode_side_so_droop_rises_as_vreg_falls():
    devices = lines(comparator.netlist(comparator.read_sizing(SIZING)), comparator.NAME)
    pair = {line.split()[0].rstrip("0123456789"): line.split()[1:5] for line in devices
            if line.startswith(("Xad", "Xao", "Xld"))}
    assert pair["Xad"][1] == "vreg" and pair["Xad"][0] == pair["Xld"][0] == pair["Xld"][1]
    assert pair["Xao"][1] == "vref_droop"


def test_detector_joins_the_bias_and_the_comparator_on_vbn_and_vcas():
    text = detector.netlist(SIZING)
    top = lines(text, detector.NAME)
    assert top[0].split()[1:5] == ["vin", "vss", "vbn", "vcas"]
    assert top[1].split()[6:8] == ["vbn", "vcas"]
    assert f".subckt {bias.NAME} " in text and f".subckt {comparator.NAME} " in text


def test_device_missing_from_sizing_file_fails(tmp_path):
    path = tmp_path / "short.toml"
    path.write_text(re.sub(r"\[droop_comparator\.MP2\][^\[]*", "", SIZING.read_text()))
    with pytest.raises(CheckError, match="MP2 missing"):
        comparator.read_sizing(path)
