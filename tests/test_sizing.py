# ---------------------------------------------------------------------------
# test_sizing.py   Detector sizing: limits, worst cases and bad input
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from nyara.errors import CheckError
from nyara.netlist import Geometry, diffusion
from nyara.ngspice import Corner, model_library
from nyara.sizing import detector, operating, report
from nyara.sizing.detector import Budget, Point

CASES = Path(__file__).resolve().parent / "cases" / "sizing"


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("figure, met", [(20.0, True), (20.01, False)])
def test_quiescent_just_past_its_limit(figure, met):
    budget = Budget("quiescent current", figure, 20, "uA", "ff_hot")
    assert budget.met is met
    assert budget.margin == pytest.approx(20 - figure)


@pytest.mark.parametrize("figure, met", [(0.0, True), (-0.01, False)])
def test_headroom_below_zero_fails(figure, met):
    budget = Budget("input pair above 4 UT", figure, 0, "mV", "ss_cold", higher_is_worse=False)
    assert budget.met is met


def test_judge_names_each_missed_limit():
    budgets = [Budget("quiescent current", 20.5, 20, "uA", "ff_hot, 1.2 V"),
               Budget("input pair above 4 UT", -1.0, 0, "mV", "ss_cold, 0.9 V",
                      higher_is_worse=False),
               Budget("offset", 14.0, 15, "mV", "tt")]
    with pytest.raises(CheckError) as error:
        detector.judge(budgets)
    text = str(error.value)
    assert "quiescent current: 20.5 uA at ff_hot, 1.2 V, limit at most 20 uA" in text
    assert "input pair above 4 UT: -1 mV at ss_cold, 0.9 V, limit at least 0 mV" in text
    assert "offset" not in text


def test_judge_passes_budgets_within_limits():
    detector.judge([Budget("offset", 15.0, 15, "mV", "tt")])


# ---------------------------------------------------------------------------
# Worst and least in both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [[("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]])
def test_worst_is_the_greatest_in_either_order(figures):
    assert detector.worst(figures) == ("b", 3.0)


@pytest.mark.parametrize("figures", [[("a", 1.0), ("b", 3.0)], [("b", 3.0), ("a", 1.0)]])
def test_least_is_the_smallest_in_either_order(figures):
    assert detector.least(figures) == ("a", 1.0)


def test_worst_with_a_key():
    figures = [("tt", {"margin": 0.2}), ("ss_cold", {"margin": 0.05})]
    assert detector.least(figures, key=lambda f: f["margin"])[0] == "ss_cold"
    assert detector.least(figures[::-1], key=lambda f: f["margin"])[0] == "ss_cold"


def test_worst_of_nothing_fails():
    with pytest.raises(CheckError, match="no figures"):
        detector.worst([])


def test_point_names_corner_supply_and_codes():
    assert str(Point("ss_cold", 0.9, (0, 7))) == "ss_cold, 0.9 V, codes 0 and 7"


# ---------------------------------------------------------------------------
# Solvers and hand figures
# ---------------------------------------------------------------------------

def test_log_bisection_finds_a_root():
    assert detector.solve(lambda x: x - 2e-7, 1e-9, 1e-5, "case") == pytest.approx(2e-7)


def test_bisection_without_a_root_fails():
    with pytest.raises(CheckError, match="case: no solution"):
        detector.solve(lambda x: x + 1, 1e-9, 1e-5, "case")
    with pytest.raises(CheckError, match="case: no solution"):
        detector.solve_linear(lambda x: x + 1, 0.0, 1.0, "case")


def test_thermal_voltage_by_hand():
    # kT/q at 27 C is 25.865 mV, and scales with the absolute temperature
    assert detector.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert detector.thermal_voltage(125) / detector.thermal_voltage(-40) == pytest.approx(
        398.15 / 233.15)


def test_trim_units_meet_their_area():
    geometries = detector.size()
    for key in ("MU1", "MU2"):
        unit = geometries[key]
        assert unit.finger * unit.length >= detector.UNIT_AREA * 0.99, key


def test_second_bias_nmos_is_four_first_ones():
    geometries = detector.size()
    first, second = geometries["MN1"], geometries["MN2"]
    assert (second.finger, second.length) == (first.finger, first.length)
    assert second.fingers == 4 * first.fingers


@pytest.mark.parametrize("hand, simulated, ok", [(1.0999, 1.0, True), (1.101, 1.0, False),
                                                 (0.9001, 1.0, True), (0.899, 1.0, False),
                                                 (1.0, 0.0, False), (1.0, math.nan, False)])
def test_bias_probe_tolerance(hand, simulated, ok):
    assert report.probe_ok(hand, simulated) is ok


def test_pelgrom_sigma_by_hand():
    rows = [detector_row("nfet_01v8_lvt", 1.0, 8.0), detector_row("nfet_01v8_lvt", 0.5, 7.5)]
    geometry = Geometry("MA", "nfet_01v8_lvt", 2.0, 1.0, 8)
    # 8 mV um over the square root of 16 um2
    assert detector.pelgrom_sigma(rows, geometry) == pytest.approx(2.0)
    with pytest.raises(CheckError, match="no pfet_01v8_lvt"):
        detector.pelgrom_sigma(rows, Geometry("ML", "pfet_01v8_lvt", 2.5, 0.5, 8))


def detector_row(device, length, avt):
    from nyara.sizing.tables import PelgromRow
    return PelgromRow(device, 4.0, length, 200, 1, 1.0, 0.0, avt / 2, avt)


# ---------------------------------------------------------------------------
# Operating curves: missing or garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [("short.txt", "holds 2 points, not 241"),
                                           ("cut_line.txt", "line 2 has 7 values"),
                                           ("garbled.txt", "not a number"),
                                           ("empty.txt", "line 1 does not name"),
                                           ("absent.txt", "cannot read")])
def test_bad_curve_file_fails(case, message):
    with pytest.raises(CheckError, match=message):
        operating.read_curve_file(CASES / case, operating.sweep_points())


def test_current_outside_the_sweep_fails():
    geometry = Geometry("MN1", "nfet_01v8_lvt", 5.0, 2.0, 1)
    points = operating.sweep_points()
    values = {name: np.linspace(1e-12, 1e-4, len(points)) for name in operating.VECTORS}
    curves = operating.Curves(points, {"MN1": values}, {"MN1": 1e-12}, 1000.0)
    device = operating.Device(geometry, curves)
    with pytest.raises(CheckError, match="cannot carry"):
        device.gate(1e-3)
    assert device.gate(5e-5) == pytest.approx(0.6, abs=0.01)


def test_two_geometries_with_one_name_fail():
    geometry = Geometry("MN1", "nfet_01v8_lvt", 5.0, 2.0, 1)
    corner = Corner("tt", "tt", 27)
    with pytest.raises(CheckError, match="share an instance name"):
        operating.deck([geometry, geometry], corner, "kit.lib")


@pytest.mark.parametrize("case, message", [("no_tt.toml", "no tt corner"),
                                           ("bad_res.toml", "names res nokit, which is not"),
                                           ("bad_process.toml",
                                            "which is not a section of the kit library"),
                                           ("absent.toml", "cannot read")])
def test_bad_limits_fail(case, message):
    with pytest.raises(CheckError, match=message):
        report.sizing_corners(CASES / case, model_library())


def test_diffusion_of_a_finger_by_hand():
    # four fingers share two drains and three sources, each one 0.29 um column
    drain, drain_edge, source, source_edge = diffusion(2.0, 4)
    assert drain == pytest.approx(2 * 2.0 * 0.29 / 4)
    assert drain_edge == pytest.approx(2 * (2.0 + 0.58) / 4)
    assert source == pytest.approx(3 * 2.0 * 0.29 / 4)
    assert source_edge == pytest.approx(3 * (2.0 + 0.58) / 4)
    # one finger has one of each
    assert diffusion(1.0, 1)[0] == diffusion(1.0, 1)[2] == \
        pytest.approx(0.29)


def test_sizing_file_names_its_generator():
    text = (Path(__file__).resolve().parents[1] / "sizing" / "detector.toml").read_text()
    assert text.startswith(f"# {report.GENERATOR}")
    for key in ("MN1", "MN2", "MP1", "MC1", "MA", "ML", "MP2", "MT1", "MU1", "MT2", "MU2",
                "MK2"):
        assert f".{key}]" in text, key


@pytest.mark.parametrize("hand, simulated, ok", [(1.4999, 1.0, True), (1.501, 1.0, False),
                                                 (0.5001, 1.0, True), (0.499, 1.0, False),
                                                 (0.0, 1.0, False)])
def test_delay_check_tolerance(hand, simulated, ok):
    assert report.agrees(hand, simulated, report.DELAY_TOLERANCE) is ok


@pytest.mark.parametrize("code, on", [(0, 0), (5, 5), (7, 7), (6, 6)])
def test_trim_code_switches_on_its_units(code, on):
    geometries = detector.size()
    corner = Corner("tt", "tt", 27)
    text = report.delay_deck(geometries, corner, 1.2, (code, 4), "kit.lib", 0.45, 0.2)
    high = {line.split()[1] for line in text.splitlines()
            if line.startswith("Vt1") and line.split()[3] == "1.2"}
    switches = [line.split() for line in text.splitlines() if line.startswith("Xs1")]
    assert len(switches) == 7 * geometries["MS"].fingers
    assert sum(words[2] in high for words in switches) == on * geometries["MS"].fingers


def test_second_bias_nmos_sits_above_its_well_in_the_curves():
    geometries = detector.size()
    corner = Corner("tt", "tt", 27)
    text = operating.deck(list(geometries.values()), corner, "kit.lib")
    assert "XMN2 dn s 0 bmn2 " in text
    assert "VbMN2 bmn2 0 -0.05" in text
    assert "XMN1 dn s 0 0 " in text
