# ---------------------------------------------------------------------------
# test_trim.py   Verdicts and figures of the trim testbench
# ---------------------------------------------------------------------------

import tomllib

import pytest

from nyara.blocks import detector
from nyara.errors import CheckError
from nyara.ngspice import read_figures

from test_bias import SIZING

CURRENTS = [f"tail{tail}_ua_{code}" for tail in (1, 2) for code in range(8)]
EVEN1 = [10.0 + 0.2 * code for code in range(8)]
EVEN2 = [3.0 + 0.05 * code for code in range(8)]


def run_bench(bench, cell, names, vdd=1.2):
    return read_figures(bench("benches/trim.sp", cell, vdd=vdd, trim1=4, trim2=4), names)


def stand_in(bench, tail1=EVEN1, tail2=EVEN2, sense=1):
    fields = {f"tail1_{code}": value for code, value in enumerate(tail1)}
    fields |= {f"tail2_{code}": value for code, value in enumerate(tail2)}
    return bench.cell("trim/trim_cell.sp", sense=sense, **fields)


def trim(bench, **fields):
    return run_bench(bench, stand_in(bench, **fields), ["monotonic", "dnl_lsb"] + CURRENTS)


def bumped(values, code, amount):
    """A tail whose step into code is moved by amount, every later code with it."""
    return [value + (amount if index >= code else 0) for index, value in enumerate(values)]


# ---------------------------------------------------------------------------
# Monotonic
# ---------------------------------------------------------------------------

def test_even_steps_are_monotonic_with_no_dnl(bench):
    figures = trim(bench)
    assert figures["monotonic"] == 1
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("tail", [1, 2])
def test_a_code_just_below_the_one_before_is_not_monotonic(bench, tail):
    """Code 5 sits 1 nA under code 4 on one tail."""
    base = EVEN1 if tail == 1 else EVEN2
    step = base[1] - base[0]
    fields = {f"tail{tail}": bumped(base, 5, -step - 0.001)}
    figures = trim(bench, **fields)
    assert figures["monotonic"] == 0


@pytest.mark.parametrize("tail", [1, 2])
def test_a_small_rising_step_is_still_monotonic(bench, tail):
    base = EVEN1 if tail == 1 else EVEN2
    step = base[1] - base[0]
    fields = {f"tail{tail}": bumped(base, 5, -step + 0.001)}
    assert trim(bench, **fields)["monotonic"] == 1


# ---------------------------------------------------------------------------
# DNL, LSB of each tail from code 0 to 7
# ---------------------------------------------------------------------------

def step_error(base, code, dnl):
    """Currents whose step into code is (1 + dnl) mean steps, the others equal."""
    lsb = base[1] - base[0]
    # with one step moved by d, the mean step is lsb + d / 7 and that step's
    # DNL is (lsb + d) / (lsb + d / 7) - 1, so d = 7 dnl lsb / (6 - dnl)
    return bumped(base, code, 7 * dnl * lsb / (6 - dnl))


@pytest.mark.parametrize("dnl", [0.52, -0.52, 0.48, -0.48])
def test_dnl_just_past_and_inside_half_an_lsb_in_either_direction(bench, dnl):
    figures = trim(bench, tail2=step_error(EVEN2, 3, dnl))
    assert figures["dnl_lsb"] == pytest.approx(dnl, abs=0.005)


def test_worst_dnl_when_the_first_tail_is_worse(bench):
    figures = trim(bench, tail1=step_error(EVEN1, 6, -0.4), tail2=step_error(EVEN2, 2, 0.3))
    assert figures["dnl_lsb"] == pytest.approx(-0.4, abs=0.005)


def test_worst_dnl_when_the_second_tail_is_worse(bench):
    figures = trim(bench, tail1=step_error(EVEN1, 6, 0.3), tail2=step_error(EVEN2, 2, -0.4))
    assert figures["dnl_lsb"] == pytest.approx(-0.4, abs=0.005)


def test_a_tail_with_no_range_gives_minus_one(bench):
    figures = trim(bench, tail2=[3.0] * 8)
    assert figures["monotonic"] == 0
    assert figures["dnl_lsb"] == -1


# ---------------------------------------------------------------------------
# Tail currents
# ---------------------------------------------------------------------------

def test_every_code_reads_back_its_tail_current(bench):
    tail1 = [9.7, 10.0, 10.4, 10.5, 11.0, 11.1, 11.5, 12.0]
    tail2 = [2.9, 3.1, 3.15, 3.2, 3.4, 3.5, 3.55, 3.7]
    figures = trim(bench, tail1=tail1, tail2=tail2)
    for code in range(8):
        assert figures[f"tail1_ua_{code}"] == pytest.approx(tail1[code], abs=1e-3)
        assert figures[f"tail2_ua_{code}"] == pytest.approx(tail2[code], abs=1e-3)


# ---------------------------------------------------------------------------
# Broken inputs
# ---------------------------------------------------------------------------

def test_a_swapped_output_gives_no_figures(bench):
    with pytest.raises(CheckError):
        trim(bench, sense=-1)


def test_a_missing_cell_fails(bench):
    with pytest.raises(CheckError):
        run_bench(bench, "* no cell here", ["monotonic", "dnl_lsb"])


# ---------------------------------------------------------------------------
# The detector at tt, 1.2 V, code 4 against the sizing file
# ---------------------------------------------------------------------------

def test_code_4_tail_currents_match_the_sizing(bench):
    """Base device plus four units of each tail, as the sizing intends."""
    sizing = tomllib.loads(SIZING.read_text())["droop_comparator"]
    hand1 = sizing["MT1"]["current_ua"] + 4 * sizing["MU1"]["current_ua"]
    hand2 = sizing["MT2"]["current_ua"] + 4 * sizing["MU2"]["current_ua"]
    figures = run_bench(bench, detector.netlist(SIZING), ["monotonic"] + CURRENTS)
    assert figures["tail1_ua_4"] == pytest.approx(hand1, rel=0.2)
    assert figures["tail2_ua_4"] == pytest.approx(hand2, rel=0.2)
    assert figures["monotonic"] == 1
