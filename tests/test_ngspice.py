# ---------------------------------------------------------------------------
# test_ngspice.py   Corner table, corner lines and one batch run
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyara.errors import CheckError
from nyara.ngspice import (LIMITS, Corner, check_log, corner_lines, read_corners, read_figures,
                           run_ngspice)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ngspice"
LIBRARY = Path("/kit/combined/sky130.lib.spice")


# ---------------------------------------------------------------------------
# Corner table
# ---------------------------------------------------------------------------

def test_locked_corners_with_nom_where_the_limits_say_nothing():
    corners = {corner.name: corner for corner in read_corners(ROOT / LIMITS)}
    assert list(corners) == ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert corners["tt_cold"] == Corner("tt_cold", "tt", -40.0, "nom", "nom")
    assert (corners["ss_hot"].res, corners["ss_hot"].cap) == ("high", "high")
    assert (corners["ff_cold"].res, corners["ff_cold"].cap) == ("low", "low")


@pytest.mark.parametrize("name, message", [
    ("limits_empty.toml", "holds no \\[\\[corner\\]\\] entries"),
    ("limits_no_temp.toml", "corner tt gives no temp"),
    ("limits_typ.toml", "corner tt names res typ, which is not one of nom, low, high"),
    ("limits_repeated.toml", "repeats a corner name"),
    ("limits_garbled.toml", "limits_garbled.toml"),
    ("no_such_limits.toml", "cannot read the limits file"),
])
def test_bad_limits_fail(name, message):
    with pytest.raises(CheckError, match=message):
        read_corners(CASES / name)


def test_corner_lines_move_the_passives_off_nom_only():
    assert corner_lines(Corner("tt", "tt", 27.0), LIBRARY) == [
        f".lib {LIBRARY} tt", ".temp 27"]
    ss = Corner("ss_hot", "ss", 125.0, "high", "high")
    assert corner_lines(ss, LIBRARY) == [
        f".lib {LIBRARY} ss", ".include /kit/combined/continuous/parameters_res_high.spice",
        ".include /kit/combined/continuous/parameters_cap_high.spice", ".temp 125"]
    assert len(corner_lines(ss, LIBRARY, parts=("res",))) == 3


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_run_in_its_own_folder_on_one_thread(tmp_path):
    deck = (CASES / "divider.sp").read_text()
    log = run_ngspice(deck, tmp_path / "run", ("set ngbehavior=hsa", "set num_threads=1"))
    assert log == tmp_path / "run" / "run.log"
    assert (tmp_path / "run" / ".spiceinit").read_text().splitlines() == [
        "set num_threads=1", "set ngbehavior=hsa"]
    check_log(log)
    assert read_figures(log, ["half_mv"]) == {"half_mv": 500.0}


def test_run_with_an_error_in_its_log_fails(tmp_path):
    deck = (CASES / "divider.sp").read_text().replace("v(b) * 1000", "v(nowhere) * 1000")
    log = run_ngspice(deck, tmp_path)
    with pytest.raises(CheckError, match="invalid"):
        check_log(log)
