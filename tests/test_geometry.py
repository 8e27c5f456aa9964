# ---------------------------------------------------------------------------
# test_geometry.py   Grid conversion, rectangles and cut arrays
# ---------------------------------------------------------------------------

import pytest

from nyara.geometry import Rect, cut_array, to_nm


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
