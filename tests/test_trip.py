# ---------------------------------------------------------------------------
# test_trip.py   Trip point testbench on stand-in cells and the detector
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyara.blocks import detector
from nyara.errors import CheckError
from nyara.ngspice import read_figures

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ["trip_mv", "offset_mv", "pair_ut"]
STEP = 0.1 / 2 ** 14            # V, the bracket after 14 halvings
BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
CODES = {"trim1": 4, "trim2": 4}


def standin(bench, trip, gain=-50.0, codes=(0, 0), vdd=1.2, pair=(0.25, 0.45, 0.40),
            drop=0.05, temp=27, folder="."):
    source, diode, output = pair
    cell = bench.cell("trip/standin_cell.sp", trip=trip, gain=gain, source=source,
                      diode=diode, output=output, drop=drop)
    return bench("benches/trip.sp", cell, folder, temp, vdd=vdd, trim1=codes[0],
                 trim2=codes[1])


# ---------------------------------------------------------------------------
# Search and interpolation
# ---------------------------------------------------------------------------

def test_interpolation_lands_between_the_bisection_points(bench):
    """A quarter of the way into a bracket, where a bare bisection is 1.5 uV or more off."""
    trip = 0.70 + 6000.25 * STEP
    figures = read_figures(standin(bench, trip), FIGURES)
    assert figures["trip_mv"] == pytest.approx(trip * 1000, abs=5e-4)
    assert figures["offset_mv"] == pytest.approx(trip * 1000 - 750, abs=5e-4)


def test_a_sharp_switch_is_found_within_one_bracket(bench):
    trip = 0.7534567
    figures = read_figures(standin(bench, trip, gain=-1e6), FIGURES)
    assert figures["trip_mv"] == pytest.approx(trip * 1000, abs=STEP * 1000)


@pytest.mark.parametrize("trip", [0.7001, 0.7999])
def test_trip_just_inside_the_window(bench, trip):
    figures = read_figures(standin(bench, trip), FIGURES)
    assert figures["trip_mv"] == pytest.approx(trip * 1000, abs=5e-4)


@pytest.mark.parametrize("trip", [0.6999, 0.8001])
def test_trip_just_outside_the_window_prints_no_figure(bench, trip):
    log = standin(bench, trip)
    with pytest.raises(CheckError):
        read_figures(log, ["trip_mv"])
    with pytest.raises(CheckError):
        read_figures(log, ["offset_mv"])


def test_droop_rising_with_vreg_gives_no_trip_point(bench):
    log = standin(bench, 0.75, gain=50.0)
    with pytest.raises(CheckError):
        read_figures(log, ["trip_mv"])
    with pytest.raises(CheckError):
        read_figures(log, ["offset_mv"])


def test_flat_droop_at_half_supply_gives_no_trip_point(bench):
    with pytest.raises(CheckError):
        read_figures(standin(bench, 0.75, gain=0.0), ["trip_mv"])


@pytest.mark.parametrize("vdd", [0.9, 1.2])
def test_trim_pins_bit_zero_first_at_vin_levels(bench, vdd):
    base = 0.74
    nominal = read_figures(standin(bench, base, codes=(4, 4), vdd=vdd, folder="nominal"), FIGURES)
    other = read_figures(standin(bench, base, codes=(1, 6), vdd=vdd, folder="other"), FIGURES)
    assert nominal["trip_mv"] == pytest.approx(740 + 4 + 0.4, abs=5e-4)
    assert other["trip_mv"] == pytest.approx(740 + 1 + 0.6, abs=5e-4)


# ---------------------------------------------------------------------------
# Bias loop
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("drop", [0.009, 0.0002])
def test_a_bias_loop_that_does_not_conduct_gives_no_trip_point(bench, drop):
    log = standin(bench, 0.75, drop=drop)
    for name in FIGURES:
        with pytest.raises(CheckError):
            read_figures(log, [name])


def test_a_bias_loop_just_conducting_prints_the_trip_point(bench):
    figures = read_figures(standin(bench, 0.75, drop=0.011), FIGURES)
    assert figures["trip_mv"] == pytest.approx(750, abs=5e-4)


def test_a_bias_loop_off_at_one_halving_gives_no_trip_point(bench):
    """The ends of the window conduct; the first halving, at 750 mV, does not."""
    log = standin(bench, 0.7437, drop="abs(v(vreg) - 0.75) < 1u ? 0.005 : 0.05")
    with pytest.raises(CheckError):
        read_figures(log, ["trip_mv"])


def test_a_bias_loop_off_at_the_trip_point_gives_no_headroom(bench):
    """Every halving conducts, so the trip point is printed, but not the pair's
    headroom read at the trip point itself."""
    trip = 0.70 + 6000.25 * STEP
    log = standin(bench, trip, drop=f"abs(v(vreg) - {trip}) < 0.1u ? 0.005 : 0.05")
    assert read_figures(log, ["trip_mv"])["trip_mv"] == pytest.approx(trip * 1000, abs=5e-4)
    with pytest.raises(CheckError):
        read_figures(log, ["pair_ut"])


# ---------------------------------------------------------------------------
# Shared search called again
# ---------------------------------------------------------------------------

def search_calls(bench, deck="tests/cases/trip/search_calls.sp"):
    cell = bench.cell("trip/standin_cell.sp", trip=0.7437, gain=-50.0, source=0.25,
                      diode=0.45, output=0.40, drop=0.05)
    return bench(deck, cell, vdd=1.2, trim1=0, trim2=0)


def test_the_search_serves_any_supply_and_window_in_one_deck(bench):
    """A found, a missed and a found trip point in turn, so that no call keeps the last
    one's result, then the window the wrong way round."""
    names = [f"{name}_{call}" for call in (1, 2, 3) for name in ("vin", "found", "trip")]
    figures = read_figures(search_calls(bench), names + ["found_4"])
    assert [figures[f"vin_{call}"] for call in (1, 2, 3)] == pytest.approx([0.9, 1.2, 1.2])
    assert [figures[f"found_{call}"] for call in (1, 2, 3, 4)] == [1, 0, 1, 0]
    assert figures["trip_1"] == pytest.approx(0.7437, abs=5e-7)
    assert figures["trip_2"] == 0
    assert figures["trip_3"] == pytest.approx(0.7437, abs=5e-7)


def test_a_search_without_its_window_fails(bench, tmp_path):
    deck = (ROOT / "tests" / "cases" / "trip" / "search_calls.sp").read_text()
    lines = [line for line in deck.splitlines() if not line.startswith("set search_low")]
    (tmp_path / "no_window.sp").write_text("\n".join(lines) + "\n")
    with pytest.raises(CheckError, match="search_low"):
        search_calls(bench, tmp_path / "no_window.sp")


# ---------------------------------------------------------------------------
# Pair headroom
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("pair, smaller", [((0.25, 0.45, 0.40), 0.15),
                                           ((0.25, 0.38, 0.45), 0.13)])
def test_pair_headroom_is_the_smaller_device_in_either_order(bench, pair, smaller):
    ut = BOLTZMANN * 300.15 / CHARGE
    figures = read_figures(standin(bench, 0.75, pair=pair), FIGURES)
    assert figures["pair_ut"] == pytest.approx(smaller / ut, rel=1e-4)


def test_pair_headroom_follows_the_temperature(bench):
    ut = BOLTZMANN * 398.15 / CHARGE
    figures = read_figures(standin(bench, 0.75, temp=125), FIGURES)
    assert figures["pair_ut"] == pytest.approx(0.15 / ut, rel=1e-4)


# ---------------------------------------------------------------------------
# Missing or garbled cell
# ---------------------------------------------------------------------------

def test_a_garbled_cell_fails(bench):
    with pytest.raises(CheckError):
        log = bench("benches/trip.sp", bench.cell("trip/garbled_cell.sp"), vdd=1.2, **CODES)
        read_figures(log, FIGURES)


def test_a_missing_cell_fails(bench):
    with pytest.raises(CheckError):
        log = bench("benches/trip.sp", "", vdd=1.2, **CODES)
        read_figures(log, FIGURES)


# ---------------------------------------------------------------------------
# Detector against a DC sweep
# ---------------------------------------------------------------------------

def test_detector_trip_point_matches_a_dc_sweep(bench):
    """tt, 1.2 V, codes 4 and 4, no mismatch."""
    cell = detector.netlist()
    trip = read_figures(bench("benches/trip.sp", cell, "trip", vdd=1.2, **CODES), FIGURES)
    sweep = read_figures(bench("tests/cases/trip/sweep.sp", cell, "sweep", vdd=1.2, **CODES),
                         ["sweep_mv"])
    assert abs(trip["offset_mv"]) < 15
    assert trip["trip_mv"] == pytest.approx(sweep["sweep_mv"], abs=0.5)
