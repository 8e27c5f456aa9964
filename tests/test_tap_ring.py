# ---------------------------------------------------------------------------
# test_tap_ring.py   Tap rings, deep n-well option and refusals
# ---------------------------------------------------------------------------

import pytest

from nyara.catalog import primitives
from nyara.geometry import Rect, bounding
from nyara.primitives.mos import mos
from nyara.primitives.tap_ring import tap_ring


def covered(cell, layer, point):
    x, y = point
    return any(r.x0 <= x < r.x1 and r.y0 <= y < r.y1
               for l, r in cell.flat_shapes() if l == layer)


def test_ring_is_closed():
    cell = tap_ring("ptap", 2.0, 3.0)
    taps = [r for l, r in cell.flat_shapes() if l == "tap"]
    outer = taps[0]
    for r in taps[1:]:
        outer = outer.union(r)
    # every point on the ring's centre line lies on tap
    step = 25
    x0, y0, x1, y1 = outer.x0 + 85, outer.y0 + 85, outer.x1 - 85, outer.y1 - 85
    for x in range(x0, x1 + 1, step):
        assert covered(cell, "tap", (x, y0)) and covered(cell, "tap", (x, y1 - 1))
    for y in range(y0, y1 + 1, step):
        assert covered(cell, "tap", (x0, y)) and covered(cell, "tap", (x1 - 1, y))
    assert not covered(cell, "tap", outer.center)


def test_ntap_ring_sits_in_nwell():
    cell = tap_ring("ntap", 2.0, 2.0)
    well = next(r for l, r in cell.flat_shapes() if l == "nwell")
    taps = [r for l, r in cell.flat_shapes() if l == "tap"]
    assert all(well.grow(-180).contains(r) for r in taps)


def test_deep_nwell_overlaps_its_edge():
    cell = tap_ring("ptap", 3.0, 2.0, deep_nwell=True)
    dnwell = next(r for l, r in cell.flat_shapes() if l == "dnwell")
    wells = [r for l, r in cell.flat_shapes() if l == "nwell"]
    outer = wells[0]
    for r in wells[1:]:
        outer = outer.union(r)
    hole = Rect(wells[2].x1, wells[0].y1, wells[3].x0, wells[1].y0)
    assert outer.grow(-400) == dnwell
    assert dnwell.grow(-1030).contains(hole)
    assert [p.name for p in cell.ports] == ["B", "NW"]


def test_every_ring_kind_listed_twice_around_one_finger():
    cells = [c for c in primitives() if c.name.startswith("mos_") and "_f1_" in c.name]
    kinds = {"ptap": 0, "ntap": 0, "dnw": 0}
    for c in cells:
        if "_dnw" in c.name:
            kinds["dnw"] += 1
        elif c.name.startswith("mos_plvt"):
            kinds["ntap"] += 1
        else:
            kinds["ptap"] += 1
    assert min(kinds.values()) >= 2, kinds


# refused parameters: the limit passes, a step past it fails

def test_ring_width_limit():
    tap_ring("ptap", ring_width=0.17)
    mos(fingers=1, dummies=0, ring_width=0.17)
    with pytest.raises(ValueError, match=r"ring width 0.165 um is too narrow for a contact"):
        tap_ring("ptap", ring_width=0.165)
    with pytest.raises(ValueError, match=r"ring width 0.165 um is too narrow for a contact"):
        mos(ring_width=0.165)


def test_well_ring_limit():
    tap_ring("ptap", deep_nwell=True, well_ring=1.43)
    mos(fingers=1, dummies=0, deep_nwell=True, well_ring=1.43)
    with pytest.raises(ValueError, match=r"n-well ring width 1.425 um would not enclose its p-well"):
        tap_ring("ptap", deep_nwell=True, well_ring=1.425)
    with pytest.raises(ValueError, match=r"n-well ring width 1.425 um would not enclose its p-well"):
        mos(deep_nwell=True, well_ring=1.425)


def test_deep_nwell_needs_a_p_well():
    with pytest.raises(ValueError, match="needs a ptap ring"):
        tap_ring("ntap", deep_nwell=True)
    with pytest.raises(ValueError, match="needs an n-channel device"):
        mos("pfet_01v8_lvt", deep_nwell=True)


def test_unknown_ring_kind():
    with pytest.raises(ValueError, match="ring kind 'nokind' is not one of ptap, ntap"):
        tap_ring("nokind")


@pytest.mark.parametrize("width,height", [(0, 2.0), (2.0, -1.0), (0.265, 2.0), (2.0, 0.265)])
def test_opening_under_the_tap_spacing_refused(width, height):
    with pytest.raises(ValueError, match=r"below the 0.27 um tap spacing \(difftap.3\)"):
        tap_ring("ptap", width, height)


def test_opening_at_the_tap_spacing_passes():
    tap_ring("ptap", 0.27, 0.27)


# random draws whose implant hole fell under the implant spacing (psdm.1, nsdm.1)

@pytest.mark.parametrize("kind,width,height,ring_width", [
    ("ptap", 0.5, 3.85, 0.7), ("ntap", 0.5, 3.165, 0.2), ("ptap", 0.625, 0.625, 0.17)])
def test_narrow_opening_fills_its_implant(kind, width, height, ring_width):
    cell = tap_ring(kind, width, height, ring_width)
    implant = "psdm" if kind == "ptap" else "nsdm"
    pieces = [rect for layer, rect in cell.shapes if layer == implant]
    assert len(pieces) == 1
    taps = [rect for layer, rect in cell.shapes if layer == "tap"]
    assert pieces[0].contains(bounding(taps).grow(125))


def test_opening_at_the_implant_spacing_keeps_its_hole():
    cell = tap_ring("ptap", 0.63, 0.63, 0.17)
    assert len([1 for layer, _ in cell.shapes if layer == "psdm"]) == 4
