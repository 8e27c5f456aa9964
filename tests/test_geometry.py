# ---------------------------------------------------------------------------
# test_geometry.py   Grid conversion, rectangles and cut arrays
# ---------------------------------------------------------------------------

import pytest

from nyara.cell import Cell
from nyara.geometry import Rect, bounding, cut_array, draw_cuts, to_nm


def test_microns_on_grid_convert():
    assert to_nm(0.35) == 350
    assert to_nm(1) == 1000
    assert to_nm(0.005) == 5


@pytest.mark.parametrize("value", [0.0025, 0.351, 1.0001, 0.42 + 0.002])
def test_off_grid_refused(value):
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        to_nm(value, "w")


@pytest.mark.parametrize("value", ["0.35", None, True])
def test_non_numbers_refused(value):
    with pytest.raises(ValueError, match="must be a number"):
        to_nm(value, "w")


def test_rect_needs_integer_nm_and_area():
    with pytest.raises(TypeError):
        Rect(0, 0, 1.5, 2)
    with pytest.raises(ValueError):
        Rect(0, 0, 0, 10)
    assert Rect(0, 0, 10, 20).grow(5) == Rect(-5, -5, 15, 25)


def test_cut_array_packs_and_centres():
    # 1000 nm with 60 nm margins holds three 170 nm cuts at 170 nm spacing
    starts = cut_array(0, 1000, 170, 170, 60)
    assert starts == [75, 415, 755]
    assert starts[0] - 0 >= 60 and 1000 - (starts[-1] + 170) >= 60
    assert cut_array(0, 289, 170, 170, 60) == []
    assert cut_array(0, 290, 170, 170, 60) == [60]


# drawn cut arrays

def test_cuts_drawn_rows_first_inside_their_margins():
    # three columns and two rows, centred with 20 nm and 70 nm to spare
    cell = Cell("cuts")
    area = Rect(0, 0, 1000, 780)
    cuts = draw_cuts(cell, "via", area, 150, 170, 85)
    assert [rect for _, rect in cell.shapes] == cuts
    assert [(cut.x0, cut.y0) for cut in cuts] == [(105, 155), (425, 155), (745, 155),
                                                  (105, 475), (425, 475), (745, 475)]
    assert bounding(cuts) == Rect(105, 155, 895, 625)
    assert all(area.grow(-85).contains(cut) for cut in cuts)


def test_cuts_fill_an_exact_fit():
    # 2 cuts and 1 space across, 1 cut up, with the margins
    cell = Cell("exact")
    area = Rect(0, 0, 2 * 150 + 170 + 2 * 55, 150 + 2 * 85)
    cuts = draw_cuts(cell, "via", area, 150, 170, (55, 85))
    assert cuts == [Rect(55, 85, 205, 235), Rect(375, 85, 525, 235)]


def test_cuts_refused_where_none_fits():
    cell = Cell("narrow")
    with pytest.raises(ValueError, match=r"narrow: no via cut of 150 nm fits in .* margin of 85"):
        draw_cuts(cell, "via", Rect(0, 0, 150 + 2 * 85 - 5, 1000), 150, 170, 85)
    assert cell.shapes == []
    assert draw_cuts(cell, "via", Rect(0, 0, 100, 1000), 150, 170, 85, optional=True) == []
