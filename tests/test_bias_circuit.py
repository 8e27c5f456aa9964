# ---------------------------------------------------------------------------
# test_bias_circuit.py   Bias cell slots and netlist from one circuit
# ---------------------------------------------------------------------------

import re
from collections import Counter
from pathlib import Path

import pytest

from nyara.blocks import bias
from nyara.errors import CheckError

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "sizing" / "detector.toml"


@pytest.fixture(scope="module")
def sizing():
    return bias.read_sizing(SIZING)


def slots(sizing):
    pmos, nmos = bias.rows(*sizing)
    return pmos + nmos


def test_every_slot_port_names_a_circuit_net(sizing):
    nets = {net for nets, _ in bias.circuit().values() for net in nets}
    for slot in slots(sizing):
        assert {port.name for port in slot.cell.ports} == set(slot.nets), slot.name
        assert set(slot.nets.values()) <= nets, slot.name


def test_every_circuit_device_is_placed_once(sizing):
    placed = Counter(device for slot in slots(sizing) for device in slot.devices)
    assert placed == Counter(list(bias.circuit()))


def test_netlist_writes_each_transistor_on_its_circuit_nets(sizing):
    geometries, _ = sizing
    lines = {line.split()[0]: line.split()[1:5] for line in bias.netlist(*sizing).splitlines()
             if line.startswith("X")}
    for name, (nets, key) in bias.circuit().items():
        if key in bias.PASSIVES or name in bias.STACKS:
            continue
        fingers = [lines.pop(f"X{name}{k}") for k in range(geometries[key].fingers)]
        assert all(tuple(finger) == nets for finger in fingers), name
    # what is left: the passives, the stacks' fingers and the beta row's dummies
    assert {re.sub(r"\d+$", "", name) for name in lines if not name.startswith("Xmnmd")} == \
        {"Xrb", "Xcc", "Xmsu", "Xmsn"}


def changed(name, nets):
    return tuple((row[0], nets, row[2]) if row[0] == name else row for row in bias.CIRCUIT)


# a net typed wrong in the circuit cannot reach one view alone
@pytest.mark.parametrize("name, nets, message", [
    ("mp1b", "pb pc vin vin", "slot mp1: port G would join pb and pc"),
    ("mn2", "nb vbn r vin", "slot mn: port B would join vin and vss"),
    ("cc", "f vss vss", "slot cc: port TOP is no terminal of cc"),
])
def test_disagreeing_row_fails(sizing, monkeypatch, name, nets, message):
    monkeypatch.setattr(bias, "CIRCUIT", changed(name, nets))
    with pytest.raises(CheckError, match=message):
        bias.rows(*sizing)


def test_device_left_out_or_placed_twice_fails(sizing):
    every = slots(sizing)
    with pytest.raises(CheckError, match="leave out mq and place no device"):
        bias.check_placement([slot for slot in every if slot.name != "mq"])
    with pytest.raises(CheckError, match="leave out no device and place md more than once"):
        bias.check_placement(every + [slot for slot in every if slot.name == "md"])


def test_slot_of_an_unknown_device_fails(sizing):
    cell = slots(sizing)[1].cell
    with pytest.raises(CheckError, match="slot mx holds mx, which the circuit lacks"):
        bias.placed("mx", cell)
    with pytest.raises(CheckError, match="slot mq holds 2 devices"):
        bias.placed("mq", cell, "mq", "md")
