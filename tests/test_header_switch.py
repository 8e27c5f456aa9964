# ---------------------------------------------------------------------------
# test_header_switch.py   Header segment and row: pins, straps, refusals
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from nyara.catalog import primitives
from nyara.primitives.header_switch import header_row, header_switch
from nyara.primitives.mos import mos

ROOT = Path(__file__).resolve().parents[1]
DEVICE = "sky130_fd_pr__pfet_01v8_lvt"
STRAPS = {"VIN": ("met2", "met3"), "VREG": ("met2",)}


def header_cells(built):
    out, cells = built
    return out, [c for c in cells if c.name.startswith(("header_switch_", "header_row_"))]


def segments(built):
    chosen = [c for c in header_cells(built)[1] if c.name.startswith("header_switch_")]
    assert chosen
    return chosen


def row_cells(built):
    chosen = [c for c in header_cells(built)[1] if c.name.startswith("header_row_")]
    assert chosen
    return chosen


def spans(cell, layer, y):
    """Merged x-intervals of `layer` along the horizontal line at y."""
    pieces = sorted((r.x0, r.x1) for l, r in cell.flat_shapes() if l == layer and r.y0 <= y < r.y1)
    merged = []
    for x0, x1 in pieces:
        if merged and x0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
        else:
            merged.append((x0, x1))
    return merged


# catalog

def test_catalog_holds_two_segments_and_a_row_of_four():
    names = [cell.name for cell in primitives()]
    assert sum(name.startswith("header_switch_") for name in names) >= 2
    assert any(name.startswith("header_row_") and name.endswith("_x4") for name in names)


# ports and netlist

def test_segment_port_order_and_device_line():
    cell = header_switch(w=1.0, l=0.35, fingers=4)
    assert cell.name == "header_switch_w1p0_l0p35_f4"
    assert cell.port_order == ["VIN", "VREG", "GATE"]
    assert [p.name for p in cell.ports] == ["VIN", "VREG", "GATE"]
    text = cell.spice()
    assert f".subckt {cell.name} VIN VREG GATE" in text
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert devices == [f"XM1 VREG GATE VIN VIN {DEVICE} W=4 L=0.35 nf=4"]


def test_row_ports_and_one_device_per_segment():
    segment = header_switch(w=1.0, l=0.35, fingers=1)
    row = header_row(segment, 4)
    assert row.name == "header_row_w1p0_l0p35_f1_x4"
    assert row.port_order == ["VIN", "VREG", "GATE0", "GATE1", "GATE2", "GATE3"]
    lines = row.spice().splitlines()
    body = lines[lines.index(f".subckt {row.name} VIN VREG GATE0 GATE1 GATE2 GATE3") + 1:-1]
    assert body == [f"XS{k} VIN VREG GATE{k} {segment.name}" for k in range(4)]
    assert f".subckt {segment.name} VIN VREG GATE" in lines


def test_row_gates_sit_on_their_own_segments():
    segment = header_switch(w=1.0, l=0.35, fingers=1)
    row = header_row(segment, 4)
    pitch = segment.bbox().width
    for k in range(4):
        assert row.port(f"GATE{k}").rect == segment.port("GATE").rect.moved(k * pitch, 0)
    assert row.port("VIN").rect == segment.port("VIN").rect
    assert row.port("VREG").rect == segment.port("VREG").rect


# abutment

def test_straps_reach_both_cell_edges(built):
    for cell in segments(built):
        box = cell.bbox()
        assert box.x0 == 0 and box.y0 == 0
        for name, strap_layers in STRAPS.items():
            y = cell.port(name).rect.center[1]
            for layer in strap_layers:
                assert (box.x0, box.x1) in spans(cell, layer, y), (cell.name, name, layer)


def test_row_straps_run_through_every_junction(built):
    for row in row_cells(built):
        segment = row.placements[0].cell
        pitch = segment.bbox().width
        assert [(p.x, p.y) for p in row.placements] == [(k * pitch, 0) for k in range(len(row.placements))]
        for name, strap_layers in STRAPS.items():
            y = segment.port(name).rect.center[1]
            for layer in strap_layers:
                assert spans(row, layer, y) == [(0, row.bbox().x1)], (row.name, name, layer)


# refused parameters: the limit passes, a step past it fails

def test_limits_pass():
    cell = header_switch(w=0.42, l=0.35, fingers=1)
    assert cell.name == "header_switch_w0p42_l0p35_f1"
    header_row(cell, 1)


def test_finger_width_limit():
    with pytest.raises(ValueError, match=r"finger width w = 0.415 um is below the 0.42 um"):
        header_switch(w=0.415)


def test_length_limit():
    with pytest.raises(ValueError, match=r"gate length l = 0.345 um is below the 0.35 um"):
        header_switch(l=0.345)


@pytest.mark.parametrize("fingers", [0, -1, 2.0, True])
def test_bad_fingers_refused(fingers):
    with pytest.raises(ValueError, match="fingers = .* must be a whole number of at least 1"):
        header_switch(fingers=fingers)


@pytest.mark.parametrize("name,value", [("w", 1.0025), ("l", 0.3525)])
def test_off_grid_refused(name, value):
    with pytest.raises(ValueError, match=f"{name} = {value} um is off the 5 nm grid"):
        header_switch(**{name: value})


@pytest.mark.parametrize("count", [0, -1, 4.0, True])
def test_bad_row_count_refused(count):
    with pytest.raises(ValueError, match="count = .* must be a whole number of at least 1"):
        header_row(header_switch(fingers=1), count)


def test_row_of_other_cells_refused():
    with pytest.raises(ValueError, match="is not a header segment"):
        header_row(mos("pfet_01v8_lvt", fingers=1, dummies=0), 4)


def test_refused_before_drawing(monkeypatch):
    from nyara.primitives import header_switch as module
    monkeypatch.setattr(module, "draw_switch", lambda *a: pytest.fail("drawn before checking"))
    with pytest.raises(ValueError):
        module.header_switch(w=0.415)
    with pytest.raises(ValueError):
        module.header_switch(fingers=0)


# switch bench

def test_switch_bench_names_the_cell_and_its_twin():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    name = config["vars"]["switch_cell"]
    bench = next(b for b in config["bench"] if b["name"] == "switch")
    assert (bench["deck"], bench["cell"]) == ("benches/switch.sp", "$switch_cell")
    cell = next(c for c in primitives() if c.name == name)
    device = cell.instances[0]

    deck = (ROOT / "benches" / "switch.sp").read_text().splitlines()
    dut = next(l.split() for l in deck if l.startswith("Xdut"))
    kit = next(l.split() for l in deck if l.startswith("Xkit"))
    assert dut[-1] == name and len(dut) == 2 + len(cell.port_order)
    nets = dict(zip(cell.port_order, dut[1:-1]))

    # kit twin: own drain, the cell's gate, source and body on the cell's VIN
    assert kit[1] not in nets.values()
    assert kit[2:5] == [nets[net] for net in device.nets[1:]]
    assert kit[5] == device.model
    sizes = dict(word.split("=") for word in kit[6:])
    assert float(sizes["W"]) == device.params["W"]
    assert float(sizes["L"]) == device.params["L"]
    assert int(sizes["nf"]) == device.params["nf"]
