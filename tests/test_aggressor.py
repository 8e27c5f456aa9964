# ---------------------------------------------------------------------------
# test_aggressor.py   False-trip testbench and margin probe on stand-ins
# ---------------------------------------------------------------------------

import pytest

from nyara.checks import aggressor_margin
from nyara.errors import CheckError
from nyara.ngspice import Corner, read_figures

NEVER = {"high_from": 1.0, "high_until": 1.0}
TT = Corner("tt", "tt", 27.0)
SEARCH_STEP_MV = 100 / 2 ** 14     # the stand-in switches sharply, so within one bracket


def fields(trip=0.75, drop=0.05, sensitive=1.0, **window):
    return {"trip": trip, "drop": drop, "sensitive": sensitive, **(window or NEVER)}


def toggles(bench, **options):
    cell = bench.cell("aggressor/standin_cell.sp", **fields(**options))
    return bench("benches/aggressor.sp", cell, vdd=1.2, trim1=4, trim2=4)


# ---------------------------------------------------------------------------
# Toggle count
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("window, count", [
    (NEVER, 0),
    ({"high_from": 150e-9, "high_until": 152e-9}, 1),      # once in the middle
    ({"high_from": 0.0, "high_until": 1e-9}, 1),           # only at the first sample
    ({"high_from": 0.0, "high_until": 0.99e-9}, 0),        # gone just before it
    ({"high_from": 300.99e-9, "high_until": 1.0}, 1),      # rising at the last sample
])
def test_toggles_count_each_rise_in_the_window(bench, window, count):
    figures = read_figures(toggles(bench, **window), ["toggles", "trip_mv"])
    assert figures["toggles"] == count
    assert figures["trip_mv"] == pytest.approx(750.0, abs=SEARCH_STEP_MV)


def test_two_pulses_count_two(bench):
    cell = bench.cell("aggressor/standin_cell.sp", **fields(high_from=150e-9, high_until=152e-9))
    cell = cell.replace("Bforced forced vss V = ",
                        "Bforced forced vss V = (time > 100n && time <= 102n) || ")
    figures = read_figures(bench("benches/aggressor.sp", cell, vdd=1.2, trim1=4, trim2=4),
                           ["toggles"])
    assert figures["toggles"] == 2


def test_bias_off_prints_no_count(bench):
    log = toggles(bench, drop=0.0)
    with pytest.raises(CheckError):
        read_figures(log, ["toggles"])


def test_missing_count_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("trip_mv = 750\nsupply_pp_mv = 25\nground_pp_mv = 265\n")
    with pytest.raises(CheckError):
        read_figures(log, ["toggles"])


# ---------------------------------------------------------------------------
# Margin probe
# ---------------------------------------------------------------------------

def margin(bench, tmp_path, sensitive):
    netlist = tmp_path / "standin.spice"
    netlist.write_text(bench.cell("aggressor/standin_cell.sp", **fields(
        sensitive=sensitive, high_from=150e-9, high_until=152e-9)))
    return aggressor_margin.measure(TT, 1.2, (4, 4), netlist, tmp_path / "run", models=False)


@pytest.mark.parametrize("sensitive", [0.0123, 0.0291])
def test_margin_lands_within_one_step_above_the_set_margin(bench, tmp_path, sensitive):
    figures = margin(bench, tmp_path, sensitive)
    step = 30 / 2 ** aggressor_margin.HALVINGS
    assert figures["margin_resolution_mv"] == pytest.approx(step)
    assert sensitive * 1000 <= figures["margin_mv"] <= sensitive * 1000 + step


def test_margin_never_toggling_gives_the_first_step(bench, tmp_path):
    figures = margin(bench, tmp_path, 0.0)
    assert figures["margin_mv"] == pytest.approx(30 / 2 ** aggressor_margin.HALVINGS)


def test_margin_toggling_at_30_mv_gives_no_figure(bench, tmp_path):
    with pytest.raises(CheckError):
        margin(bench, tmp_path, 0.0301)


def test_margin_probe_refuses_a_field_left_open(tmp_path):
    template = tmp_path / "probe.sp"
    template.write_text("* probe\n.param x = @NOT_FILLED@\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(CheckError):
        aggressor_margin.deck(TT, 1.2, (4, 4), netlist, template=template, models=False)
