# ---------------------------------------------------------------------------
# test_decap_hand.py   Decap hand check against hand-made figures
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyara.checks import decap_hand

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "decap_hand"
CONFIG = ROOT / "signoff" / "primitives.toml"
KIT_LINES = ROOT / "tests" / "fixtures" / "decap_hand"


@pytest.fixture(autouse=True)
def kit_copy(monkeypatch):
    """The kit's parameter lines from a copy, so a kit update cannot move these tests."""
    monkeypatch.setenv("PDK_ROOT", str(KIT_LINES))


def run(case, *extra):
    return decap_hand.main(["--config", str(CONFIG), "--values", str(CASES / case), *extra])


def test_hand_figures_from_the_kit():
    tile, footprint, rows = decap_hand.compare(CONFIG, CASES / "signoff_run.csv")
    assert tile.name == "mim_decap_w8p0_l8p0"
    assert footprint == pytest.approx(8.84 * 8.84)
    by_corner = {row[0]: row for row in rows}
    assert set(by_corner) == {"tt", "ff_cold"}
    assert by_corner["tt"][4] == pytest.approx(2.0 * 8.15 * 8.15)
    assert by_corner["ff_cold"][4] == pytest.approx(1.78 * 8.055 * 8.055)


def test_signoff_figures_pass():
    assert run("signoff_run.csv") == 0


# tolerance: 10% of the hand figure, just inside and just past in both directions

@pytest.mark.parametrize("case", ["inside_high_tt_low_ff.csv", "inside_low_tt_high_ff.csv"])
def test_just_inside_passes(case):
    assert run(case) == 0


@pytest.mark.parametrize("case", ["above_tt.csv", "below_tt.csv", "above_ff.csv", "below_ff.csv"])
def test_just_past_fails(case, capsys):
    assert run(case) == 1
    assert "outside 10%" in capsys.readouterr().err


# missing or garbled input

@pytest.mark.parametrize("case,message", [
    ("no_such_file.csv", "cannot read signoff's figures"),
    ("missing_corner.csv", "no decap_density figure at ff_cold"),
    ("missing_row.csv", "no decap_density figure at tt"),
    ("garbled.csv", "line 7 has 3 fields"),
    ("not_number.csv", "'1.79x' is not a number"),
    ("wrong_unit.csv", "in 'F/m2', not fF/um2"),
    ("repeated.csv", "repeats decap_density at tt"),
    ("no_header.csv", "line 1 is not the header"),
])
def test_bad_input_fails(case, message, capsys):
    assert run(case) == 1
    assert message in capsys.readouterr().err


def test_unknown_corner_fails(capsys):
    assert run("signoff_run.csv", "--corner", "sf_cold") == 1
    assert "corner sf_cold is not in the corner table" in capsys.readouterr().err


def test_kit_missing_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert run("signoff_run.csv") == 1
    assert "cannot read the kit's model file" in capsys.readouterr().err


def test_kit_root_unset_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert run("signoff_run.csv") == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_changed_model_formula_fails(monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "perimeter_kit"))
    assert run("signoff_run.csv") == 1
    assert "no longer has the area formula" in capsys.readouterr().err
