# ---------------------------------------------------------------------------
# test_bias_benches.py   Verdicts of the bias testbenches on stand-in cells
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyara.errors import CheckError
from nyara.ngspice import check_log, model_library, read_figures, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bias_benches"
VDD = 0.9


def run_bench(bench, cell, fields, folder, names):
    text = (CASES / cell).read_text()
    for key, value in {**fields, "vdd": VDD}.items():
        text = text.replace("{" + key + "}", str(value))
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1].replace("{vdd}", str(VDD))
    deck = "\n".join([f"* {bench} on {cell}", f".lib {model_library()} tt", text, body])
    log = run_ngspice(deck, folder)
    check_log(log)
    return read_figures(log, names)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup(tmp_path, tail_end, op_offset=0.0, current=1e-6):
    fields = {"tail_end": tail_end, "op_offset": op_offset, "current": current}
    return run_bench("bias_startup.sp", "startup_cell.sp", fields, tmp_path,
                     ["settle_fast_us", "settle_slow_us", "settle_us", "ok"])


@pytest.mark.parametrize("tail_end, ok", [("50u", 1), ("52u", 0)])
def test_fast_ramp_settling_just_inside_and_past_50_us(tmp_path, tail_end, ok):
    figures = startup(tmp_path, tail_end)
    assert figures["settle_fast_us"] == pytest.approx(float(tail_end[:-1]) - 1, abs=0.1)
    assert figures["ok"] == ok


@pytest.mark.parametrize("op_offset, ok", [(0.04, 1), (-0.04, 1), (0.06, 0), (-0.06, 0)])
def test_settled_current_against_the_operating_point(tmp_path, op_offset, ok):
    assert startup(tmp_path, "10u", op_offset)["ok"] == ok


def test_settle_time_is_the_later_ramp_when_the_fast_one_is_later(tmp_path):
    figures = startup(tmp_path, "30u")
    assert figures["settle_fast_us"] > figures["settle_slow_us"]
    assert figures["settle_us"] == pytest.approx(figures["settle_fast_us"])


def test_settle_time_is_the_later_ramp_when_the_slow_one_is_later(tmp_path):
    """The extra current lasts past the fast run, so the slow ramp settles last."""
    figures = startup(tmp_path, "151u")
    assert figures["settle_slow_us"] > figures["settle_fast_us"]
    assert figures["settle_us"] == pytest.approx(figures["settle_slow_us"])
    assert figures["settle_us"] == pytest.approx(51, abs=0.1)
    assert figures["ok"] == 0


def test_a_cell_that_draws_nothing_gives_no_pass(tmp_path):
    try:
        figures = startup(tmp_path, "10u", current=0)
    except CheckError:
        return
    assert figures["ok"] != 1


# ---------------------------------------------------------------------------
# Headroom and line
# ---------------------------------------------------------------------------

def headroom(tmp_path, na, pb, nb, vbn_slope=0.0):
    fields = {"na": na, "pb": pb, "nb": nb, "vbn_slope": vbn_slope}
    return run_bench("bias.sp", "headroom_cell.sp", fields, tmp_path,
                     ["native_vds_mv", "line_pct"])


@pytest.mark.parametrize("na, pb, nb, smaller", [(0.30, 0.60, 0.45, 150), (0.35, 0.60, 0.40, 100)])
def test_headroom_is_the_smaller_native_in_either_order(tmp_path, na, pb, nb, smaller):
    assert headroom(tmp_path, na, pb, nb)["native_vds_mv"] == pytest.approx(smaller, abs=0.01)


def test_line_is_zero_for_a_steady_vbn_and_rises_with_it(tmp_path):
    steady = headroom(tmp_path / "steady", 0.3, 0.6, 0.45)["line_pct"]
    rising = headroom(tmp_path / "rising", 0.3, 0.6, 0.45, vbn_slope=0.01)["line_pct"]
    falling = headroom(tmp_path / "falling", 0.3, 0.6, 0.45, vbn_slope=-0.01)["line_pct"]
    assert abs(steady) < 0.01
    assert rising > 1 and falling < -1
