# ---------------------------------------------------------------------------
# test_trip.py   Trip point testbench on stand-in cells and the detector
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyara.blocks import detector
from nyara.errors import CheckError
from nyara.ngspice import check_log, model_library, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trip"
FIGURES = ["trip_mv", "offset_mv", "pair_ut"]
STEP = 0.1 / 2 ** 14            # V, the bracket after 14 halvings
BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C


def fill(text, fields):
    for key, value in fields.items():
        text = text.replace("{" + key + "}", str(value))
    return text


def run_deck(deck, cell_text, fields, folder, temp=None):
    """The deck with its fields as parameters, as sign-off sets them."""
    body = (ROOT / deck).read_text().split("\n", 1)[1]
    lines = [f"* {Path(deck).name} in a test", f".lib {model_library()} tt", cell_text]
    lines += [f".param {key}={value}" for key, value in fields.items()]
    if temp is not None:
        lines.append(f".temp {temp}")
    log = run_ngspice("\n".join(lines + [body]), folder)
    check_log(log)
    return log


def standin(folder, trip, gain=-50.0, codes=(0, 0), vdd=1.2, pair=(0.25, 0.45, 0.40),
            temp=None):
    source, diode, output = pair
    cell = fill((CASES / "standin_cell.sp").read_text(),
                {"trip": trip, "gain": gain, "source": source, "diode": diode,
                 "output": output})
    fields = {"vdd": vdd, "trim1": codes[0], "trim2": codes[1]}
    return run_deck("benches/trip.sp", cell, fields, folder, temp)


# ---------------------------------------------------------------------------
# Search and interpolation
# ---------------------------------------------------------------------------

def test_interpolation_lands_between_the_bisection_points(tmp_path):
    """A quarter of the way into a bracket, where a bare bisection is 1.5 uV or more off."""
    trip = 0.70 + 6000.25 * STEP
    figures = read_figures(standin(tmp_path, trip), FIGURES)
    assert figures["trip_mv"] == pytest.approx(trip * 1000, abs=5e-4)
    assert figures["offset_mv"] == pytest.approx(trip * 1000 - 750, abs=5e-4)


def test_a_sharp_switch_is_found_within_one_bracket(tmp_path):
    trip = 0.7534567
    figures = read_figures(standin(tmp_path, trip, gain=-1e6), FIGURES)
    assert figures["trip_mv"] == pytest.approx(trip * 1000, abs=STEP * 1000)


@pytest.mark.parametrize("trip", [0.7001, 0.7999])
def test_trip_just_inside_the_window(tmp_path, trip):
    figures = read_figures(standin(tmp_path, trip), FIGURES)
    assert figures["trip_mv"] == pytest.approx(trip * 1000, abs=5e-4)


@pytest.mark.parametrize("trip", [0.6999, 0.8001])
def test_trip_just_outside_the_window_prints_no_figure(tmp_path, trip):
    log = standin(tmp_path, trip)
    with pytest.raises(CheckError):
        read_figures(log, ["trip_mv"])
    with pytest.raises(CheckError):
        read_figures(log, ["offset_mv"])


def test_droop_rising_with_vreg_gives_no_trip_point(tmp_path):
    log = standin(tmp_path, 0.75, gain=50.0)
    with pytest.raises(CheckError):
        read_figures(log, ["trip_mv"])
    with pytest.raises(CheckError):
        read_figures(log, ["offset_mv"])


def test_flat_droop_at_half_supply_gives_no_trip_point(tmp_path):
    with pytest.raises(CheckError):
        read_figures(standin(tmp_path, 0.75, gain=0.0), ["trip_mv"])


@pytest.mark.parametrize("vdd", [0.9, 1.2])
def test_trim_pins_bit_zero_first_at_vin_levels(tmp_path, vdd):
    base = 0.74
    nominal = read_figures(standin(tmp_path / "nominal", base, codes=(4, 4), vdd=vdd), FIGURES)
    other = read_figures(standin(tmp_path / "other", base, codes=(1, 6), vdd=vdd), FIGURES)
    assert nominal["trip_mv"] == pytest.approx(740 + 4 + 0.4, abs=5e-4)
    assert other["trip_mv"] == pytest.approx(740 + 1 + 0.6, abs=5e-4)


# ---------------------------------------------------------------------------
# Pair headroom
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pair, smaller", [((0.25, 0.45, 0.40), 0.15),
                                           ((0.25, 0.38, 0.45), 0.13)])
def test_pair_headroom_is_the_smaller_device_in_either_order(tmp_path, pair, smaller):
    ut = BOLTZMANN * 300.15 / CHARGE
    figures = read_figures(standin(tmp_path, 0.75, pair=pair), FIGURES)
    assert figures["pair_ut"] == pytest.approx(smaller / ut, rel=1e-4)


def test_pair_headroom_follows_the_temperature(tmp_path):
    ut = BOLTZMANN * 398.15 / CHARGE
    figures = read_figures(standin(tmp_path, 0.75, temp=125), FIGURES)
    assert figures["pair_ut"] == pytest.approx(0.15 / ut, rel=1e-4)


# ---------------------------------------------------------------------------
# Missing or garbled cell
# ---------------------------------------------------------------------------

def test_a_garbled_cell_fails(tmp_path):
    with pytest.raises(CheckError):
        log = run_deck("benches/trip.sp", (CASES / "garbled_cell.sp").read_text(),
                       {"vdd": 1.2, "trim1": 4, "trim2": 4}, tmp_path)
        read_figures(log, FIGURES)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(CheckError):
        log = run_deck("benches/trip.sp", "", {"vdd": 1.2, "trim1": 4, "trim2": 4}, tmp_path)
        read_figures(log, FIGURES)


# ---------------------------------------------------------------------------
# Detector against a DC sweep
# ---------------------------------------------------------------------------

def test_detector_trip_point_matches_a_dc_sweep(tmp_path):
    """tt, 1.2 V, codes 4 and 4, no mismatch."""
    cell = detector.netlist()
    fields = {"vdd": 1.2, "trim1": 4, "trim2": 4}
    trip = read_figures(run_deck("benches/trip.sp", cell, fields, tmp_path / "trip"),
                        FIGURES)
    sweep = read_figures(run_deck("tests/cases/trip/sweep.sp", cell, fields,
                                  tmp_path / "sweep"), ["sweep_mv"])
    assert abs(trip["offset_mv"]) < 15
    assert trip["trip_mv"] == pytest.approx(sweep["sweep_mv"], abs=0.5)
