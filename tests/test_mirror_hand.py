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


def output(capsys):
    captured = capsys.readouterr()
    return captured.out + captured.err


def run(case):
    return mirror_hand.main(["--config", str(CONFIG), "--log", str(CASES / case)])


def test_drawn_ratios_of_the_bench_cell():
    cell = catalogued("mirror_nlvt_w1p0_l1p0_r2x1x2x4_d2")
    assert mirror_hand.drawn_ratios(cell) == [1.0, 0.5, 1.0, 2.0]


def test_signoff_run_passes():
    assert run("signoff_tt.log") == 0


def test_swapped_output_fails(capsys):
    assert run("swapped.log") == 1
    text = output(capsys)
    assert "D1 carries 2.0002 times the reference, against 0.500 drawn" in text
    assert "D3 carries 0.5000 times the reference, against 2.000 drawn" in text


@pytest.mark.parametrize("case", ["inside_high.log", "inside_low.log"])
def test_just_inside_passes(case):
    assert run(case) == 0


@pytest.mark.parametrize("case, message", [
    ("past_high.log", "D3 carries 2.1005 times the reference, against 2.000 drawn"),
    ("past_low.log", "D3 carries 1.8995 times the reference, against 2.000 drawn"),
])
def test_just_past_fails(case, message, capsys):
    assert run(case) == 1
    assert f"mirror_hand: FAIL: {message}" in output(capsys)


@pytest.mark.parametrize("case, message", [
    ("printed_differs.log", "the bench prints ratio_error_pct = 0.5000, but its currents"),
    ("missing_output.log", "prints no i2_ua"),
    ("garbled.log", "line 4: '1.0o003' is not a number"),
    ("repeated.log", "line 9 prints i3_ua a second time"),
    ("zero_reference.log", "the reference current i0_ua = 0.0 is not positive"),
    ("no_such_file.log", "cannot read the bench's run log"),
])
def test_bad_input_fails(case, message, capsys):
    assert run(case) == 1
    assert message in output(capsys)
