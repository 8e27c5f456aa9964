# ---------------------------------------------------------------------------
# test_rejection.py   Supply rejection testbenches on stand-in cells
# ---------------------------------------------------------------------------

import math

import pytest

from nyara.checks import rejection_cross
from nyara.errors import CheckError
from nyara.ngspice import read_figures

AC_FIGURES = ["dc_db", "at_10mhz_db", "trip_slope", "servo_pm_deg"]
STEP_FIGURES = ["dc_db", "worst_shift_mv", "worst_step_v", "trip_090_mv", "trip_120_mv"]
RESOLUTION = 0.1 / 2 ** 14          # V, the wide window after 14 halvings
LOCAL_RESOLUTION = 0.004 / 2 ** 14  # V, the narrow window about the 0.9 V trip point
LEVELS = (0.9, 1.0, 1.1, 1.2)


def standin(bench, deck, slope, trip=0.75, curve=0.0, gain=-50.0, drop=0.05, vdd=1.2):
    cell = bench.cell("rejection/standin_cell.sp", trip=trip, slope=slope, curve=curve,
                      gain=gain, drop=drop)
    return bench(f"benches/{deck}.sp", cell, vdd=vdd, trim1=4, trim2=4)


def decibels(ratio):
    return 20 * math.log10(abs(ratio))


# ---------------------------------------------------------------------------
# Small signal, with the servo
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [0.01, -0.01])
def test_ac_gives_the_set_slope_with_its_sign(bench, slope):
    figures = read_figures(standin(bench, "rejection_ac", slope), AC_FIGURES)
    assert figures["dc_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["at_10mhz_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["trip_slope"] == pytest.approx(slope, rel=1e-3)
    assert figures["servo_pm_deg"] == pytest.approx(90.0, abs=1.0)


def test_ac_just_past_the_limit(bench):
    """A slope of -29.9 dB, which the row's -30 dB must refuse."""
    slope = 10 ** (-29.9 / 20)
    figures = read_figures(standin(bench, "rejection_ac", slope), ["dc_db"])
    assert figures["dc_db"] == pytest.approx(-29.9, abs=0.01)
    assert figures["dc_db"] > -30


def test_ac_servo_locks_away_from_the_regulated_level(bench):
    figures = read_figures(standin(bench, "rejection_ac", 0.002, trip=0.7604, vdd=0.9),
                           ["dc_db", "servo_vreg"])
    assert figures["servo_vreg"] == pytest.approx(0.7604, abs=1e-5)
    assert figures["dc_db"] == pytest.approx(decibels(0.002), abs=0.01)


@pytest.mark.parametrize("case", [
    {"trip": 0.85},             # DROOP never rises inside the window
    {"gain": 50.0},             # wrong sense: positive feedback
    {"gain": 0.0},              # no gain: DROOP sits at VIN/2
    {"drop": 0.0},              # bias loop off
])
def test_ac_without_a_locked_stable_servo_prints_no_figure(bench, case):
    log = standin(bench, "rejection_ac", 0.01, **case)
    for name in ("dc_db", "at_10mhz_db", "trip_slope"):
        with pytest.raises(CheckError):
            read_figures(log, [name])


# ---------------------------------------------------------------------------
# Stepped supply
# ---------------------------------------------------------------------------

def test_step_gives_the_set_slope(bench):
    figures = read_figures(standin(bench, "rejection_step", 0.01), STEP_FIGURES + ["local_slope"])
    assert figures["dc_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["trip_090_mv"] == pytest.approx(750.0, abs=1e-3)
    assert figures["trip_120_mv"] == pytest.approx(753.0, abs=1e-3)
    assert figures["local_slope"] == pytest.approx(0.01, rel=1e-3)


def test_step_local_slope_keeps_its_sign(bench):
    figures = read_figures(standin(bench, "rejection_step", -0.004), ["local_slope", "dc_db"])
    assert figures["local_slope"] == pytest.approx(-0.004, rel=1e-3)
    assert figures["dc_db"] == pytest.approx(decibels(0.004), abs=0.01)


def test_step_zero_shift_prints_the_resolution_bound(bench):
    figures = read_figures(standin(bench, "rejection_step", 0.0),
                           ["dc_db", "worst_step_v", "local_db"])
    assert figures["dc_db"] == pytest.approx(decibels(RESOLUTION / 0.1), abs=0.01)
    assert figures["worst_step_v"] == pytest.approx(0.1, abs=1e-9)
    assert figures["local_db"] == pytest.approx(decibels(LOCAL_RESOLUTION / 0.01), abs=0.01)


def test_step_just_past_the_limit(bench):
    """9.51 mV across the 0.3 V of the whole range, -29.98 dB."""
    slope = 9.51e-3 / 0.3
    figures = read_figures(standin(bench, "rejection_step", slope), ["dc_db"])
    assert figures["dc_db"] == pytest.approx(decibels(slope), abs=0.01)
    assert figures["dc_db"] > -30


def pair_slopes(trip):
    trips = [trip(level) for level in LEVELS]
    return max(abs(trips[j] - trips[i]) / (LEVELS[j] - LEVELS[i])
               for i in range(4) for j in range(i + 1, 4))


@pytest.mark.parametrize("slope, curve, steepest", [
    (0.0, 0.02, 0.1),            # steepest between 1.1 V and 1.2 V
    (0.012, -0.02, 0.1),         # steepest between 0.9 V and 1.0 V
])
def test_step_takes_the_steepest_pair_at_either_end(bench, slope, curve, steepest):
    figures = read_figures(standin(bench, "rejection_step", slope, curve=curve),
                           ["dc_db", "worst_step_v"])
    expected = pair_slopes(lambda v: slope * (v - 0.9) + curve * (v - 0.9) ** 2)
    assert figures["dc_db"] == pytest.approx(decibels(expected), abs=0.01)
    assert figures["worst_step_v"] == pytest.approx(steepest, abs=1e-9)


def test_step_without_a_trip_point_at_one_level_prints_no_figure(bench):
    """The trip point leaves the window above 1.0 V."""
    log = standin(bench, "rejection_step", 0.5)
    with pytest.raises(CheckError):
        read_figures(log, ["dc_db"])


def test_step_with_the_bias_loop_off_prints_no_figure(bench):
    log = standin(bench, "rejection_step", 0.01, drop=0.0)
    for name in ("dc_db", "local_slope"):
        with pytest.raises(CheckError):
            read_figures(log, [name])


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dc_db = -4O.0\n")
    with pytest.raises(CheckError):
        read_figures(log, ["dc_db"])


# ---------------------------------------------------------------------------
# Cross-check of the two benches
# ---------------------------------------------------------------------------

def write_logs(folder, ac, step):
    ac_log, step_log = folder / "ac.log", folder / "step.log"
    ac_log.write_text(f"servo_pm_deg = 90\ntrip_slope = {ac}\n")
    step_log.write_text(f"dc_db = -53\nlocal_slope = {step}\n")
    return ["--ac", str(ac_log), "--step", str(step_log)]


@pytest.mark.parametrize("ac, step", [(0.004, 0.004), (-0.002, -0.002)])
def test_cross_passes_equal_slopes_of_either_sign(tmp_path, ac, step):
    assert rejection_cross.main(write_logs(tmp_path, ac, step)) == 0


@pytest.mark.parametrize("decibels_apart", [0.99, -0.99])
def test_cross_passes_just_inside_one_decibel(tmp_path, decibels_apart):
    step = 0.004
    ac = step * 10 ** (decibels_apart / 20)
    assert rejection_cross.compare(ac, step) == pytest.approx(decibels_apart)
    assert rejection_cross.main(write_logs(tmp_path, ac, step)) == 0


@pytest.mark.parametrize("decibels_apart", [1.01, -1.01, 6.02])
def test_cross_fails_just_past_one_decibel_in_both_orders(tmp_path, decibels_apart):
    step = 0.004
    ac = step * 10 ** (decibels_apart / 20)
    assert rejection_cross.main(write_logs(tmp_path, ac, step)) == 1
    assert rejection_cross.main(write_logs(tmp_path, step, ac)) == 1


@pytest.mark.parametrize("ac, step", [(0.004, -0.004), (-0.004, 0.004), (0.0, 0.004),
                                      (0.004, 0.0)])
def test_cross_fails_a_swapped_sign_or_a_zero(tmp_path, ac, step):
    assert rejection_cross.main(write_logs(tmp_path, ac, step)) == 1


def test_cross_fails_a_missing_log(tmp_path):
    assert rejection_cross.main(["--ac", str(tmp_path / "none.log"),
                                 "--step", str(tmp_path / "none.log")]) == 1


def test_cross_fails_a_log_without_the_figure(tmp_path):
    arguments = write_logs(tmp_path, 0.004, 0.004)
    (tmp_path / "step.log").write_text("rejection_step: no trip point near 0.9 V\n")
    assert rejection_cross.main(arguments) == 1


def test_cross_fails_a_garbled_figure(tmp_path):
    arguments = write_logs(tmp_path, "0.00x4", 0.004)
    assert rejection_cross.main(arguments) == 1
