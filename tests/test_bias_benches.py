# ---------------------------------------------------------------------------
# test_bias_benches.py   Verdicts of the bias testbenches on stand-in cells
# ---------------------------------------------------------------------------

import pytest

from nyara.errors import CheckError
from nyara.ngspice import read_figures

VDD = 0.9


def run_bench(bench, deck, cell, fields, names, folder="."):
    text = bench.cell(f"bias_benches/{cell}", vdd=VDD, **fields)
    return read_figures(bench(f"benches/{deck}", text, folder, vdd=VDD), names)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup(bench, tail_end, op_offset=0.0, current=1e-6):
    fields = {"tail_end": tail_end, "op_offset": op_offset, "current": current}
    return run_bench(bench, "bias_startup.sp", "startup_cell.sp", fields,
                     ["settle_fast_us", "settle_slow_us", "settle_us", "ok"])


@pytest.mark.parametrize("tail_end, ok", [("50u", 1), ("52u", 0)])
def test_fast_ramp_settling_just_inside_and_past_50_us(bench, tail_end, ok):
    figures = startup(bench, tail_end)
    assert figures["settle_fast_us"] == pytest.approx(float(tail_end[:-1]) - 1, abs=0.1)
    assert figures["ok"] == ok


@pytest.mark.parametrize("op_offset, ok", [(0.04, 1), (-0.04, 1), (0.06, 0), (-0.06, 0)])
def test_settled_current_against_the_operating_point(bench, op_offset, ok):
    assert startup(bench, "10u", op_offset)["ok"] == ok


def test_settle_time_is_the_later_ramp_when_the_fast_one_is_later(bench):
    figures = startup(bench, "30u")
    assert figures["settle_fast_us"] > figures["settle_slow_us"]
    assert figures["settle_us"] == pytest.approx(figures["settle_fast_us"])


def test_settle_time_is_the_later_ramp_when_the_slow_one_is_later(bench):
    """The extra current lasts past the fast run, so the slow ramp settles last."""
    figures = startup(bench, "151u")
    assert figures["settle_slow_us"] > figures["settle_fast_us"]
    assert figures["settle_us"] == pytest.approx(figures["settle_slow_us"])
    assert figures["settle_us"] == pytest.approx(51, abs=0.1)
    assert figures["ok"] == 0


def test_a_cell_that_draws_nothing_gives_no_pass(bench):
    try:
        figures = startup(bench, "10u", current=0)
    except CheckError:
        return
    assert figures["ok"] != 1


# ---------------------------------------------------------------------------
# Headroom and line
# ---------------------------------------------------------------------------

def headroom(bench, na, pb, nb, vbn_slope=0.0, folder="."):
    fields = {"na": na, "pb": pb, "nb": nb, "vbn_slope": vbn_slope}
    return run_bench(bench, "bias.sp", "headroom_cell.sp", fields,
                     ["native_vds_mv", "line_pct"], folder)


@pytest.mark.parametrize("na, pb, nb, smaller", [(0.30, 0.60, 0.45, 150), (0.35, 0.60, 0.40, 100)])
def test_headroom_is_the_smaller_native_in_either_order(bench, na, pb, nb, smaller):
    assert headroom(bench, na, pb, nb)["native_vds_mv"] == pytest.approx(smaller, abs=0.01)


def test_line_is_zero_for_a_steady_vbn_and_rises_with_it(bench):
    steady = headroom(bench, 0.3, 0.6, 0.45, folder="steady")["line_pct"]
    rising = headroom(bench, 0.3, 0.6, 0.45, vbn_slope=0.01, folder="rising")["line_pct"]
    falling = headroom(bench, 0.3, 0.6, 0.45, vbn_slope=-0.01, folder="falling")["line_pct"]
    assert abs(steady) < 0.01
    assert rising > 1 and falling < -1
