# ---------------------------------------------------------------------------
# test_mirror_hand.py   Mirror ratios by hand against hand-made run logs
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyara.checks import mirror_hand
from nyara.checks.common import catalogued

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mirror_hand"
CONFIG = ROOT / "signoff" / "primitives.toml"


def run(case):
    return mirror_hand.main(["--config", str(CONFIG), "--log", str(CASES / case)])


def test_drawn_ratios_of_the_bench_cell():
    cell = catalogued("mirror_nlvt_w1p0_l1p0_r2x1x2x4_d2")
    assert mirror_hand.drawn_ratios(cell) == [1.0, 0.5, 1.0, 2.0]


def test_signoff_run_passes():
    assert run("signoff_tt.log") == 0


def test_swapped_output_fails():
    assert run("swapped.log") == 1


@pytest.mark.parametrize("case", ["inside_high.log", "inside_low.log"])
def test_just_inside_passes(case):
    assert run(case) == 0


@pytest.mark.parametrize("case", ["past_high.log", "past_low.log"])
def test_just_past_fails(case):
    assert run(case) == 1


@pytest.mark.parametrize("case", ["printed_differs.log", "missing_output.log", "garbled.log",
                                  "repeated.log", "zero_reference.log", "no_such_file.log"])
def test_bad_input_fails(case):
    assert run(case) == 1
