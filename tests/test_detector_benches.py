# ---------------------------------------------------------------------------
# test_detector_benches.py   Start-up and quiescent testbenches of the detector
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from nyara.blocks import detector
from nyara.errors import CheckError
from nyara.ngspice import read_figures

ROOT = Path(__file__).resolve().parent.parent
FOLLOWS = "v(vreg) < 0.75 ? 1 : 0"


def run_bench(bench, deck, cell, names, vdd=1.2, trim1=4, trim2=4):
    log = bench(f"benches/{deck}", cell, vdd=vdd, trim1=trim1, trim2=trim2)
    return read_figures(log, names)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup(bench, tail_end="10u", op_offset=0.0, current=10e-6, droop=FOLLOWS):
    cell = bench.cell("detector_benches/startup_cell.sp", tail_end=tail_end,
                      op_offset=op_offset, current=current, droop=droop, vdd=1.2)
    return run_bench(bench, "startup.sp", cell,
                     ["settle_fast_us", "settle_slow_us", "follow_fast", "follow_slow",
                      "settle_us", "ok"])


def test_a_following_output_passes(bench):
    figures = startup(bench)
    assert figures["follow_fast"] == 1 and figures["follow_slow"] == 1
    assert figures["ok"] == 1


@pytest.mark.parametrize("droop", ["0", "1", "v(vreg) < 0.75 ? 0 : 1"],
                         ids=["stuck_low", "stuck_high", "inverted"])
def test_an_output_that_does_not_follow_fails(bench, droop):
    figures = startup(bench, droop=droop)
    assert figures["follow_fast"] == 0 and figures["follow_slow"] == 0
    assert figures["ok"] == 0


def test_an_output_that_falls_only_after_the_settling_window_fails(bench):
    """DROOP stays high until 55 us, inside the fast run's window from 51 us to 61 us."""
    figures = startup(bench, droop="time < 55u ? 1 : (v(vreg) < 0.75 ? 1 : 0)")
    assert figures["follow_fast"] == 0 and figures["follow_slow"] == 1
    assert figures["ok"] == 0


@pytest.mark.parametrize("tail_end, ok", [("50u", 1), ("52u", 0)])
def test_fast_ramp_settling_just_inside_and_past_50_us(bench, tail_end, ok):
    figures = startup(bench, tail_end)
    assert figures["settle_fast_us"] == pytest.approx(float(tail_end[:-1]) - 1, abs=0.1)
    assert figures["ok"] == ok


@pytest.mark.parametrize("op_offset, ok", [(0.04, 1), (-0.04, 1), (0.06, 0), (-0.06, 0)])
def test_settled_current_against_the_operating_point(bench, op_offset, ok):
    assert startup(bench, op_offset=op_offset)["ok"] == ok


def test_settle_time_is_the_later_ramp_when_the_fast_one_is_later(bench):
    figures = startup(bench, "30u")
    assert figures["settle_fast_us"] > figures["settle_slow_us"]
    assert figures["settle_us"] == pytest.approx(figures["settle_fast_us"])


def test_settle_time_is_the_later_ramp_when_the_slow_one_is_later(bench):
    figures = startup(bench, "151u")
    assert figures["settle_slow_us"] > figures["settle_fast_us"]
    assert figures["settle_us"] == pytest.approx(51, abs=0.1)
    assert figures["ok"] == 0


def test_a_cell_that_draws_nothing_gives_no_pass(bench):
    try:
        figures = startup(bench, current=0)
    except CheckError:
        return
    assert figures["ok"] != 1


# ---------------------------------------------------------------------------
# Quiescent current
# ---------------------------------------------------------------------------

def quiescent(bench, released, asserted, droop=FOLLOWS, trim1=0, trim2=0):
    cell = bench.cell("detector_benches/quiescent_cell.sp", released=released,
                      asserted=asserted, droop=droop)
    return run_bench(bench, "quiescent.sp", cell, ["released_ua", "asserted_ua", "iq_ua"],
                     trim1=trim1, trim2=trim2)


@pytest.mark.parametrize("released, asserted", [(10, 14), (14, 10)])
def test_iq_is_the_larger_state_in_either_order(bench, released, asserted):
    figures = quiescent(bench, released, asserted)
    assert figures["released_ua"] == pytest.approx(released, abs=1e-3)
    assert figures["asserted_ua"] == pytest.approx(asserted, abs=1e-3)
    assert figures["iq_ua"] == pytest.approx(14, abs=1e-3)


@pytest.mark.parametrize("trim1, trim2", [(1, 0), (6, 3), (4, 7)])
def test_trim_pins_carry_the_codes_bit_0_first(bench, trim1, trim2):
    figures = quiescent(bench, 10, 10, trim1=trim1, trim2=trim2)
    assert figures["iq_ua"] == pytest.approx(10 + trim1 + 8 * trim2, abs=1e-3)


@pytest.mark.parametrize("droop", ["0", "1"], ids=["stuck_low", "stuck_high"])
def test_an_output_stuck_in_one_state_gives_no_figure(bench, droop):
    with pytest.raises(CheckError, match="iq_ua"):
        quiescent(bench, 10, 14, droop=droop)


def test_a_cell_that_draws_nothing_gives_no_figure(bench):
    with pytest.raises(CheckError, match="iq_ua"):
        quiescent(bench, 0, 0)


def test_iq_of_the_detector_against_the_sizing_currents(bench):
    """At tt, 1.2 V and code 4 the asserted state draws the two bias branches and both
    tails in full; the cascode gate leg, replica and start-up add about 2%."""
    sizing = tomllib.loads((ROOT / "sizing" / "detector.toml").read_text())
    bias, comparator = sizing["constant_gm_bias"], sizing["droop_comparator"]
    hand_ua = (bias["MN1"]["current_ua"] + bias["MN2"]["current_ua"]
               + comparator["MT1"]["current_ua"] + 4 * comparator["MU1"]["current_ua"]
               + comparator["MT2"]["current_ua"] + 4 * comparator["MU2"]["current_ua"])
    figures = run_bench(bench, "quiescent.sp", detector.netlist(ROOT / "sizing" / "detector.toml"),
                        ["released_ua", "asserted_ua", "iq_ua"])
    assert figures["asserted_ua"] > figures["released_ua"]
    assert figures["iq_ua"] == pytest.approx(hand_ua, rel=0.1)

