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


def test_hand_made_unbalanced_order_fails():
    assert run("abba.txt") == 0
    assert run("aabb.txt") == 1


# one grid step passes, two fail, whichever device is off and in either axis

@pytest.mark.parametrize("case", ["a_off_5.txt", "b_off_5.txt"])
def test_one_grid_step_passes(case):
    assert run(case) == 0


@pytest.mark.parametrize("case", ["a_off_10.txt", "b_off_10.txt", "b_off_y_10.txt"])
def test_two_grid_steps_fail(case):
    assert run(case) == 1


@pytest.mark.parametrize("case", ["garbled.txt", "not_integer.txt", "one_device.txt",
                                  "empty.txt", "no_such_file.txt"])
def test_bad_input_fails(case):
    assert run(case) == 1


def test_good_file_does_not_hide_a_bad_one():
    assert run("abba.txt", "aabb.txt") == 1
    assert run("aabb.txt", "abba.txt") == 1


def test_recorded_gates_lie_on_drawn_gates():
    cells = [cell for cell in primitives() if cell.gates]
    for cell in cells:
        shapes = list(cell.flat_shapes())
        for label, gate in cell.gates:
            for layer in ("poly", "diff"):
                assert any(r.contains(gate) for l, r in shapes if l == layer), \
                    (cell.name, label, gate, layer)
