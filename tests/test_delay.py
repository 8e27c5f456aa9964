# ---------------------------------------------------------------------------
# test_delay.py   Delay testbench on stand-in cells and the detector
# ---------------------------------------------------------------------------

import pytest

from nyara.blocks import comparator, detector
from nyara.errors import CheckError, parse_number, read_text
from nyara.ngspice import FIGURE, LIMITS, check_log, model_library, run_ngspice
from nyara.sizing.operating import deck_head
from nyara.sizing.report import delay_deck, run_delay, sizing_corners

NAMES = ("trip_mv", "droop_ns", "release_ns")
LIMIT = 10                    # ns, both locked rows
WIRING = ("Cx ", "Cy ", "Cz ", "Cw ")
NODESET = ".nodeset v(xdut.vbn)=0.45 v(xdut.vcas)=0.2 v(xdut.xbias.r)=0.05"


def printed(log):
    """Figures of NAMES that the bench printed; a name printed twice is refused."""
    found = {}
    for line in read_text(log, "the bench's run log").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in NAMES:
            if match.group(1) in found:
                raise CheckError(f"{log} prints {match.group(1)} a second time")
            found[match.group(1)] = parse_number(match.group(2), str(log))
    return found


def run_bench(bench, cell, folder="."):
    """The bench at 1.2 V and codes 4 and 4."""
    return printed(bench("benches/delay.sp", cell, folder, vdd=1.2, trim1=4, trim2=4))


# ---------------------------------------------------------------------------
# Stand-in cells
# ---------------------------------------------------------------------------

def stand_in(bench, rise, fall, trip=0.7437, sense=1, drop=0.05):
    """Figures of a stand-in whose DROOP rises and falls the given seconds after VREG
    crosses the given trip point."""
    cell = bench.cell("delay/delay_cell.sp", trip=trip, sense=sense, short=min(rise, fall),
                      long=max(rise, fall), and_weight=int(rise > fall), drop=drop)
    return run_bench(bench, cell)


def no_passing_figure(bench, **fields):
    try:
        figures = stand_in(bench, **fields)
    except CheckError:
        return True
    return all(not 0 < figures.get(name, -1) <= LIMIT for name in ("droop_ns", "release_ns"))


@pytest.mark.parametrize("rise, fall", [(3e-9, 7e-9), (7e-9, 3e-9), (9.9e-9, 10.1e-9),
                                        (10.1e-9, 9.9e-9)])
def test_each_edge_prints_its_own_delay(bench, rise, fall):
    figures = stand_in(bench, rise, fall)
    assert figures["droop_ns"] == pytest.approx(rise * 1e9, abs=0.01)
    assert figures["release_ns"] == pytest.approx(fall * 1e9, abs=0.01)


@pytest.mark.parametrize("trip", [0.7213, 0.7789])
def test_trip_point_is_the_stand_ins(bench, trip):
    assert stand_in(bench, 2e-9, 2e-9, trip=trip)["trip_mv"] == pytest.approx(trip * 1e3,
                                                                                 abs=0.01)


def test_a_droop_that_never_rises_gives_no_figure(bench):
    assert no_passing_figure(bench, rise=2e-9, fall=2e-9, trip=0.65)


def test_a_droop_of_the_wrong_sense_gives_no_figure(bench):
    assert no_passing_figure(bench, rise=2e-9, fall=2e-9, sense=-1)


def test_edges_that_never_come_give_no_figure(bench):
    assert no_passing_figure(bench, rise=1e-6, fall=1e-6)


def test_a_droop_edge_after_the_release_step_gives_no_figure(bench):
    assert no_passing_figure(bench, rise=65e-9, fall=2e-9)


def test_a_droop_edge_just_inside_the_hold_is_printed(bench):
    figures = stand_in(bench, 59.8e-9, 2e-9)
    assert figures["droop_ns"] == pytest.approx(59.8, abs=0.01)


def test_a_droop_edge_just_past_the_hold_is_not_printed(bench):
    figures = stand_in(bench, 60.1e-9, 2e-9)
    assert "droop_ns" not in figures and "release_ns" not in figures


@pytest.mark.parametrize("drop", [0.009, 0.0002])
def test_a_bias_loop_that_does_not_conduct_gives_no_figure(bench, drop):
    assert no_passing_figure(bench, rise=2e-9, fall=2e-9, drop=drop)


def test_a_bias_loop_just_conducting_prints_its_figures(bench):
    figures = stand_in(bench, 2e-9, 2e-9, drop=0.011)
    assert figures["droop_ns"] == pytest.approx(2, abs=0.01)


def test_a_missing_cell_fails(bench):
    with pytest.raises(CheckError):
        run_bench(bench, "")


# ---------------------------------------------------------------------------
# Detector against the sizing code's delay deck
# ---------------------------------------------------------------------------

def bias_gates(head, netlist, folder):
    """NMOS and cascode gate voltages of the detector's bias cell at 875 mV, 1.2 V and
    codes 4 and 4."""
    lines = ["* detector bias gates", *head, netlist, "Vin vin 0 1.2",
             "Vreg vreg 0 0.875", "Vref vref_droop 0 0.75"]
    lines += [f"V{pin} {pin} 0 {1.2 if pin.endswith('trim2') else 0}"
              for pin in comparator.TRIMS]
    lines += [f"Xdut vin 0 vreg vref_droop droop {' '.join(comparator.TRIMS)} {detector.NAME}",
              "Cload droop 0 100f", NODESET, ".control", "set num_threads=1", "op",
              "let vbn_v = v(xdut.vbn)", "let vcas_v = v(xdut.vcas)",
              'echo "vbn_v = $&vbn_v"', 'echo "vcas_v = $&vcas_v"', ".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", folder)
    check_log(log)
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in ("vbn_v", "vcas_v"):
            values[match.group(1)] = parse_number(match.group(2), str(log))
    return values["vbn_v"], values["vcas_v"]


def test_detector_delays_agree_with_the_sizing_deck_at_tt(bench, tmp_path):
    """Codes 4 and 4 at 1.2 V. The sizing deck feeds the tails from ideal sources at the
    bias cell's own gate voltages and steps around 750 mV rather than the measured trip
    point. Its 5 fF of wiring on four nodes is taken out, because the schematic carries
    none. The two then agree within 15%, so a factor of 2 or swapped edges fail."""
    library = model_library()
    corner = next(corner for corner in sizing_corners(LIMITS, library) if corner.name == "tt")
    head = deck_head("tt", corner, library)[1:]
    netlist = detector.netlist()
    figures = run_bench(bench, netlist, "bench")
    vbn, cascode = bias_gates(head, netlist, tmp_path / "gates")

    deck = delay_deck(comparator.read_sizing(), corner, 1.2, (4, 4), library, vbn, cascode)
    lines = deck.splitlines()
    kept = [line for line in lines if not line.startswith(WIRING)]
    assert len(lines) - len(kept) == len(WIRING)
    droop, release, _, _ = run_delay(("\n".join(kept) + "\n", tmp_path / "sizing"))

    assert figures["droop_ns"] == pytest.approx(droop, rel=0.15)
    assert figures["release_ns"] == pytest.approx(release, rel=0.15)
