# ---------------------------------------------------------------------------
# test_mos.py   Multi-finger MOS geometry, pins and refused parameters
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from nyara.catalog import primitives
from nyara.primitives.mos import mos

ROOT = Path(__file__).resolve().parents[1]


def test_mos_ports(built):
    _, cells = built
    chosen = [c for c in cells if c.name.startswith("mos_")]
    assert chosen
    for cell in chosen:
        assert cell.port_order[:4] == ["D", "G", "S", "B"]


def test_mos_bench_names_the_cell_and_its_twin():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    name = config["vars"]["mos_cell"]
    cell = next(c for c in primitives() if c.name == name)
    device = cell.instances[0]
    deck = (ROOT / "benches" / "mos.sp").read_text().splitlines()
    dut = next(l.split() for l in deck if l.startswith("Xdut"))
    kit = next(l.split() for l in deck if l.startswith("Xkit"))
    assert dut[-1] == name
    assert kit[5] == device.model
    sizes = dict(word.split("=") for word in kit[6:])
    assert float(sizes["W"]) == device.params["W"]
    assert float(sizes["L"]) == device.params["L"]
    assert int(sizes["nf"]) == device.params["nf"]


def test_at_least_two_sizes_per_device_with_dummies():
    cells = primitives()
    for short in ("nlvt", "plvt", "nnvt"):
        assert sum(c.name.startswith(f"mos_{short}_") for c in cells) >= 2
    assert any("_f4_d1" in c.name or "_f4_d2" in c.name for c in cells)


# refused parameters: the limit passes, a step past it fails

@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_lvt_length_limit(device):
    mos(device, l=0.35, fingers=1, dummies=0)
    with pytest.raises(ValueError, match=r"gate length l = 0.345 um is below the 0.35 um"):
        mos(device, l=0.345, fingers=1, dummies=0)


def test_native_length_window():
    mos("nfet_03v3_nvt", l=0.5, fingers=1, dummies=0)
    mos("nfet_03v3_nvt", l=0.9, fingers=1, dummies=0)
    with pytest.raises(ValueError, match=r"l = 0.495 um is below the 0.5 um"):
        mos("nfet_03v3_nvt", l=0.495)
    with pytest.raises(ValueError, match=r"l = 0.905 um is above the 0.9 um maximum"):
        mos("nfet_03v3_nvt", l=0.905)
    with pytest.raises(ValueError, match=r"l = 0.95 um is above the 0.9 um maximum"):
        mos("nfet_03v3_nvt", l=0.95)


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"])
def test_finger_width_limit(device):
    l = 0.5 if "nvt" in device else 0.35
    mos(device, w=0.42, l=l, fingers=1, dummies=0)
    with pytest.raises(ValueError, match=r"finger width w = 0.415 um is below the 0.42 um"):
        mos(device, w=0.415, l=l)


@pytest.mark.parametrize("name,value", [("w", 1.0025), ("l", 0.3525)])
def test_off_grid_refused(name, value):
    with pytest.raises(ValueError, match=f"{name} = {value} um is off the 5 nm grid"):
        mos(**{name: value})


def test_unknown_device_refused():
    with pytest.raises(ValueError, match="device 'nokit' is not a Nyara MOS device"):
        mos("nokit")


@pytest.mark.parametrize("fingers", [0, -1, 2.0, True])
def test_bad_fingers_refused(fingers):
    with pytest.raises(ValueError, match="fingers = .* must be a whole number of at least 1"):
        mos(fingers=fingers)


@pytest.mark.parametrize("dummies", [-1, 1.0])
def test_bad_dummies_refused(dummies):
    with pytest.raises(ValueError, match="dummies = .* must be a whole number of at least 0"):
        mos(dummies=dummies)


def test_limits_pass():
    mos(fingers=1, dummies=0)


def test_refused_before_drawing(monkeypatch):
    from nyara.primitives import mos as module
    monkeypatch.setattr(module, "draw_mos", lambda *a: pytest.fail("drawn before checking"))
    with pytest.raises(ValueError):
        module.mos(fingers=0)
