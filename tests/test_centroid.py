# ---------------------------------------------------------------------------
# test_centroid.py   Common-centroid check on drawn and hand-made gates
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyara.catalog import primitives
from nyara.checks import centroid
from nyara.primitives.diff_pair import diff_pair
from nyara.primitives.mirror_row import mirror_row

CASES = Path(__file__).resolve().parent / "cases" / "centroid"


def output(capsys):
    captured = capsys.readouterr()
    return captured.out + captured.err


def run(*cases):
    argv = []
    for case in cases:
        argv += ["--file", str(CASES / case)]
    return centroid.main(argv)


def test_every_listed_pair_and_mirror_shares_its_centroid():
    cells = [cell for cell in primitives() if cell.name.startswith(("pair_", "mirror_"))]
    assert len(cells) >= 4
    for cell in cells:
        worst, centres = centroid.offset(cell.gates)
        assert worst <= centroid.TOLERANCE, (cell.name, centres)


@pytest.mark.parametrize("make", [
    lambda: diff_pair(fingers=12, pattern="ABBA"),
    lambda: diff_pair("pfet_01v8_lvt", fingers=16, pattern="ABBA/BAAB", dummies=3),
    lambda: mirror_row(ratios=[4, 8, 1, 2, 4]),
    lambda: mirror_row(ratios=[1, 6]),
])
def test_other_sizes_share_their_centroid(make):
    assert centroid.offset(make().gates)[0] <= centroid.TOLERANCE


def test_hand_made_unbalanced_order_fails(capsys):
    assert run("abba.txt") == 0
    assert run("aabb.txt") == 1
    text = output(capsys)
    assert "aabb.txt: 2 devices, centroids 1280 nm apart  FAIL" in text
    assert "centroid: FAIL: 1 of 1 off by more than 5 nm" in text


# one grid step passes, two fail, whichever device is off and in either axis

@pytest.mark.parametrize("case", ["a_off_5.txt", "b_off_5.txt"])
def test_one_grid_step_passes(case):
    assert run(case) == 0


@pytest.mark.parametrize("case, apart", [("a_off_10.txt", "10"), ("b_off_10.txt", "10"),
                                         ("b_off_y_10.txt", "5.0495")])
def test_two_grid_steps_fail(case, apart, capsys):
    assert run(case) == 1
    assert f"{case}: 2 devices, centroids {apart} nm apart  FAIL" in output(capsys)


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "line 2 is not 'label x0 y0 x1 y1'"),
    ("not_integer.txt", "line 5: invalid literal for int()"),
    ("one_device.txt", "1 device(s) drawn; a centroid needs two or more"),
    ("empty.txt", "empty.txt lists no gates"),
    ("no_such_file.txt", "cannot read the gate list"),
])
def test_bad_input_fails(case, message, capsys):
    assert run(case) == 1
    assert message in output(capsys)


@pytest.mark.parametrize("order", [("abba.txt", "aabb.txt"), ("aabb.txt", "abba.txt")])
def test_good_file_does_not_hide_a_bad_one(order, capsys):
    assert run(*order) == 1
    assert "centroid: FAIL: 1 of 2 off by more than 5 nm" in output(capsys)


def test_recorded_gates_lie_on_drawn_gates():
    cells = [cell for cell in primitives() if cell.gates]
    assert cells
    for cell in cells:
        shapes = list(cell.flat_shapes())
        for label, gate in cell.gates:
            for layer in ("poly", "diff"):
                assert any(r.contains(gate) for l, r in shapes if l == layer), \
                    (cell.name, label, gate, layer)
