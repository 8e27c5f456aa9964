# ---------------------------------------------------------------------------
# test_mim_decap.py   MiM decap tile geometry, pins, netlist and limits
# ---------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import gdstk
import pytest

from nyara import layers
from nyara.catalog import primitives
from nyara.primitives import mim_decap as module
from nyara.primitives.mim_decap import mim_decap
from nyara.rules import rule

ROOT = Path(__file__).resolve().parents[1]


def mim_cells(built):
    out, cells = built
    chosen = [cell for cell in cells if cell.name.startswith("mim_decap_")]
    assert len(chosen) >= 3
    return out, chosen


def test_catalog_has_two_tiles_and_an_array():
    names = [cell.name for cell in primitives()]
    assert {"mim_decap_w8p0_l8p0", "mim_decap_w10p0_l16p0", "mim_decap_w8p0_l8p0_2x2"} <= set(names)


def test_mim_cells_extract_without_resistance():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    own = {entry["name"]: entry.get("parasitics") for entry in config.get("cell", [])}
    names = [name for name in config["library"]["cells"] if name.startswith("mim_decap_")]
    assert names
    for name in names:
        assert own.get(name) == "c", name


# geometry

def test_tile_fills_its_pitch():
    tile = mim_decap(10.0, 16.0)
    pitch_x, pitch_y = 10000 + rule("capm.2a"), 16000 + rule("capm.2a")
    shapes = {layer: [r for l, r in tile.flat_shapes() if l == layer]
              for layer in ("met3", "capm", "via3", "met4")}
    box = tile.bbox()
    assert (box.x0, box.y0, box.width, box.height) == (0, 0, pitch_x, pitch_y)
    assert any(r == box for r in shapes["met3"])
    (plate,) = shapes["capm"]
    assert (plate.width, plate.height) == (10000, 16000)
    assert plate.x0 == pitch_x - plate.x1 == plate.y0 == pitch_y - plate.y1
    assert plate.x0 >= rule("capm.3")
    assert module.MET3_KEEPOUT + plate.x0 == rule("capm.11")
    (top,) = shapes["met4"]
    assert len(shapes["via3"]) > 100
    for via in shapes["via3"]:
        assert via.width == via.height == rule("via3.1")
        assert plate.grow(-rule("capm.4")).contains(via)
        assert top.grow(-rule("m4.3")).contains(via)


def test_array_abuts_on_the_pitch():
    tile = mim_decap(8.0, 8.0)
    array = mim_decap(8.0, 8.0, columns=3, rows=2)
    pitch = tile.bbox().width
    assert array.bbox().width == 3 * pitch and array.bbox().height == 2 * pitch
    assert sorted((p.x, p.y) for p in array.placements) == sorted(
        (i * pitch, j * pitch) for i in range(3) for j in range(2))
    assert all(p.cell is array.placements[0].cell for p in array.placements)
    plates = sorted((r.x0, r.y0) for l, r in array.flat_shapes() if l == "capm")
    assert plates[1][1] - plates[0][1] - 8000 == rule("capm.2a")
    top = array.port("TOP").rect
    for l, r in array.flat_shapes():
        if l == "met4":
            assert top.contains(r)


# pins and labels

def test_pins_in_netlist_order_on_their_plates(built):
    out, cells = mim_cells(built)
    for cell in cells:
        rows = [line.split() for line in (out / "pins" / f"{cell.name}.pins").read_text().splitlines()
                if line and not line.startswith("#")]
        assert [(row[0], row[2]) for row in rows] == [("TOP", "met4"), ("BOT", "met3")]


def test_labels_in_top_cell_and_bot_clear_of_the_plate(built):
    out, cells = mim_cells(built)
    for cell in cells:
        top = gdstk.read_gds(str(out / "gds" / f"{cell.name}.gds")).top_level()[0]
        labels = {label.text: (label.layer, label.texttype, label.origin) for label in top.labels}
        assert set(labels) == {"TOP", "BOT"}
        assert labels["TOP"][:2] == layers.label("met4")
        assert labels["BOT"][:2] == layers.label("met3")
        x, y = (round(v * 1000) for v in labels["BOT"][2])
        for l, r in cell.flat_shapes():
            if l == "capm":
                assert not (r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1)


# netlist

def test_top_plate_first():
    text = mim_decap(10.0, 16.0).spice()
    assert ".subckt mim_decap_w10p0_l16p0 TOP BOT" in text
    devices = [l for l in text.splitlines() if l.startswith("X")]
    assert devices == ["XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 W=10 L=16"]


def test_array_repeats_one_instance_per_tile():
    array = mim_decap(8.0, 8.0, columns=2, rows=2)
    text = array.spice()
    assert ".subckt mim_decap_w8p0_l8p0_2x2 TOP BOT" in text
    body = text.split(".subckt mim_decap_w8p0_l8p0_2x2")[1]
    assert [l for l in body.splitlines() if l.startswith("X")] == [
        f"XC{k} TOP BOT mim_decap_w8p0_l8p0" for k in range(1, 5)]
    assert not re.search(r"\bm\s*=", text, re.I)


# decap bench

def test_bench_names_the_tile_and_its_footprint():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    name = config["vars"]["decap_tile"]
    tile = next(c for c in primitives() if c.name == name)
    deck = (ROOT / "benches" / "decap.sp").read_text().splitlines()
    dut = next(l.split() for l in deck if l.startswith("Xdut"))
    assert dut[-1] == name
    footprint = next(float(l.split("=")[1]) for l in deck if l.startswith("let footprint_um2"))
    box = tile.bbox()
    assert footprint == pytest.approx(box.width * box.height / 1e6, abs=1e-9)


# refused parameters: the limit passes, a step past it fails

@pytest.mark.parametrize("name", ["width", "length"])
def test_plate_minimum(name):
    mim_decap(**{name: 8.0})
    with pytest.raises(ValueError, match=rf"plate {name} = 7.995 um is below the 8.0 um minimum"):
        mim_decap(**{name: 7.995})


@pytest.mark.parametrize("name", ["width", "length"])
def test_plate_maximum(name):
    mim_decap(**{name: 30.0})
    with pytest.raises(ValueError, match=rf"plate {name} = 30.005 um is above the 30.0 um maximum"):
        mim_decap(**{name: 30.005})


@pytest.mark.parametrize("name", ["width", "length"])
def test_off_grid_refused(name):
    with pytest.raises(ValueError, match=rf"plate {name} = 8.0025 um is off the 5 nm grid"):
        mim_decap(**{name: 8.0025})
    with pytest.raises(ValueError, match=rf"plate {name} must be a number"):
        mim_decap(**{name: "8"})


@pytest.mark.parametrize("name", ["columns", "rows"])
@pytest.mark.parametrize("value", [0, -1, 2.0, True, None])
def test_bad_counts_refused(name, value):
    with pytest.raises(ValueError, match=rf"{name} = .* must be a whole number of at least 1"):
        mim_decap(**{name: value})


def test_refused_before_drawing(monkeypatch):
    monkeypatch.setattr(module, "draw_tile", lambda *a: pytest.fail("drawn before checking"))
    with pytest.raises(ValueError):
        module.mim_decap(width=8.0, rows=0)
    with pytest.raises(ValueError):
        module.mim_decap(width=7.995)
