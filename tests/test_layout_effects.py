# ---------------------------------------------------------------------------
# test_layout_effects.py   Diffusion stress and wiring capacitance check
# ---------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import gdstk
import pytest

from nyara.checks import layout_effects as effects
from nyara.errors import CheckError
from nyara.geometry import Rect
from nyara.primitives.diff_pair import diff_pair
from nyara.primitives.mos import mos

ROOT = Path(__file__).resolve().parent
CASES = ROOT / "cases" / "layout_effects"
FIXTURES = ROOT / "fixtures" / "layout_effects"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
PAIR = "pair_nlvt_w1p0_l0p5_f4_abba_d2"
MIRROR = "mirror_nlvt_w0p42_l0p5_r2x2_d3"
# extracted by Magic from the layouts before the rework: dummies on islands of their own
OLD_PAIR = "pair_nlvt_w1p0_l0p5_f2_abba_d1"
OLD_TWO_ROWS = "pair_nlvt_w2p0_l1p0_f4_abba_baab_d1"


def finger(label, sa, sb, w=1000, l=500):
    """One finger on its own diffusion, sizes in nm."""
    return effects.Finger(label, Rect(sa, 0, sa + l, w), Rect(0, 0, sa + l + sb, w))


def write_gds(path, shapes):
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    cell = library.new_cell("case")
    for (layer, datatype), (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


# ---------------------------------------------------------------------------
# Drawn geometry
# ---------------------------------------------------------------------------

def test_sa_and_sb_of_the_first_a_finger_by_hand(tmp_path):
    cell = diff_pair("nfet_01v8_lvt", w=1.0, l=0.5, fingers=4, pattern="ABBA", dummies=2)
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    drawn, dummies = effects.fingers(cell, path)
    first = next(f for f in drawn if f.label == "A")
    gate = next(rect for label, rect in cell.gates if label == "A")
    assert first.gate == gate

    # diffusion edges from the generator's own shapes: one diffusion through the dummies
    islands = [rect for layer, rect in cell.flat_shapes() if layer == "diff"]
    assert len(islands) == 1
    assert (first.sa, first.sb) == (gate.x0 - islands[0].x0, islands[0].x1 - gate.x1)

    # by hand: one contact column is 290 nm wide and the pitch is L + 290 nm; the first A
    # gate sits past the end column and two dummies, and 12 gates with 13 columns make
    # the diffusion 12 * 500 + 13 * 290 = 9770 nm long
    assert first.sa == 290 + 2 * (500 + 290) == 1870
    assert first.sb == 9770 - 1870 - 500 == 7400
    assert len(drawn) == 8 and dummies == 4


def test_pair_and_mirror_kinds():
    cells = {cell.name: cell for cell in effects.selected()}
    assert effects.kind(cells[PAIR]) == "pair"
    assert effects.kind(cells[MIRROR]) == "mirror"
    assert effects.device(cells[PAIR]) == (NFET, "n")
    with pytest.raises(CheckError):
        effects.kind(mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1))


def test_missing_gds_fails(tmp_path):
    cell = diff_pair()
    with pytest.raises(CheckError, match="no such file"):
        effects.fingers(cell, tmp_path / "absent.gds")


def test_gds_without_gates_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", [(effects.DIFF, (0, 0, 2, 1)),
                                            (effects.POLY, (3, -0.2, 3.5, 1.2))])
    with pytest.raises(CheckError, match="no gates"):
        effects.drawn_gates(path)


def test_recorded_gate_not_drawn_fails(tmp_path):
    cell = diff_pair()
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    label, rect = cell.gates[0]
    cell.gates[0] = (label, rect.moved(5, 0))
    with pytest.raises(CheckError, match="is not drawn"):
        effects.fingers(cell, path)


def test_non_rectangular_diffusion_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", [(effects.DIFF, (0, 0, 2, 1)),
                                            (effects.DIFF, (1.5, 0, 2, 2)),
                                            (effects.POLY, (0.5, -0.2, 1, 1.2))])
    with pytest.raises(CheckError, match="not a plain rectangle"):
        effects.drawn_gates(path)


def test_gate_short_of_its_diffusion_fails(tmp_path):
    path = write_gds(tmp_path / "case.gds", [(effects.DIFF, (0, 0, 2, 1)),
                                            (effects.POLY, (0.5, -0.2, 1, 0.8))])
    with pytest.raises(CheckError, match="fully in y"):
        effects.drawn_gates(path)


# ---------------------------------------------------------------------------
# Limits and worst-of picks
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset, ok", [(1.0, True), (-1.0, True), (1.01, False),
                                        (-1.01, False)])
def test_offset_limit(offset, ok):
    assert effects.offset_ok(offset) is ok


@pytest.mark.parametrize("error, ok", [(1.0, True), (-1.0, True), (1.01, False),
                                       (-1.01, False)])
def test_ratio_limit(error, ok):
    assert effects.ratio_ok(error) is ok


@pytest.mark.parametrize("errors, expected", [([0.5, -1.01], (-1.01, 1)),
                                              ([-1.01, 0.5], (-1.01, 0)),
                                              ([0.2, 0.9, -0.3], (0.9, 1))])
def test_worst_error_keeps_its_sign(errors, expected):
    assert effects.worst(errors) == expected


def test_ratio_errors_from_currents():
    errors = effects.ratio_errors([2.0, 1.0, 4.04], [4, 2, 8])
    assert errors == pytest.approx([0.0, 1.0])


@pytest.mark.parametrize("a, b, ok", [(1.0, 0.9, True), (0.9, 1.0, True),
                                      (1.0, 0.899, False), (0.899, 1.0, False)])
def test_caps_limit_in_both_orders(a, b, ok):
    assert effects.caps_ok(a, b) is ok


def test_caps_ten_percent_apart_pass():
    (d1, d2), (g1, g2) = effects.caps_figures(CASES / "caps_10pct.spice")
    assert (d1[1], d2[1], g1[1], g2[1]) == pytest.approx((1.0, 0.9, 0.9, 1.0))
    assert d1[2] == pytest.approx(0.4) and g2[2] == pytest.approx(0.6)
    assert effects.caps_ok(d1[1], d2[1]) and effects.caps_ok(g1[1], g2[1])


def test_caps_past_ten_percent_fail():
    rows = effects.check_caps(SimpleNamespace(name="caps_past"), CASES)
    assert [ok for _, ok in rows] == [False, False]


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["offset_missing.log", "offset_garbled.log",
                                  "offset_error.log", "absent.log"])
def test_bad_pair_log_fails(case):
    with pytest.raises(CheckError):
        effects.pair_offset(CASES / case)


def test_good_pair_log_reads():
    assert effects.pair_offset(CASES / "offset_good.log") == pytest.approx(-0.987654)


@pytest.mark.parametrize("case", ["mirror_missing.log", "mirror_nan.log"])
def test_bad_mirror_log_fails(case):
    with pytest.raises(CheckError):
        effects.mirror_currents(CASES / case, 3)


@pytest.mark.parametrize("case, message", [("no_d2.spice", "no capacitor on D2"),
                                           ("bad_value.spice", "not a number"),
                                           ("short_line.spice", "is not 'Cname"),
                                           ("absent.spice", "cannot read")])
def test_bad_netlist_fails(case, message):
    with pytest.raises(CheckError, match=message):
        effects.caps_figures(CASES / case)


def test_extracted_netlist_reads():
    path = FIXTURES / f"{OLD_TWO_ROWS}.spice"
    (d1, d2), (g1, g2) = effects.caps_figures(path)
    for net, total, to_body in (d1, d2, g1, g2):
        assert 0 < to_body < total, net


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(CheckError, match="PDK_ROOT"):
        effects.model_library()


@pytest.mark.parametrize("argv", [["--cell", "nokit_cell"],
                                  ["--cell", "mos_nlvt_w1p0_l0p35_f4_d1"]])
def test_command_line_refuses_other_cells(argv):
    assert effects.main(argv) == 1


def test_command_line_caps_part(capsys):
    assert effects.main(["--part", "caps", "--cell", PAIR, "--netlists", str(FIXTURES)]) == 0
    out, err = capsys.readouterr()
    assert out.count(f"{PAIR}: D1 ") == 1 and out.count(f"{PAIR}: G1 ") == 1
    assert "could not run" not in err


@pytest.mark.parametrize("name, d1, d2", [(OLD_PAIR, 1.56, 0.58), (OLD_TWO_ROWS, 3.29, 5.22)])
def test_old_pairs_fail_the_caps_check(name, d1, d2):
    """The layouts before the rework, with the D1 and D2 figures the finding quotes."""
    rows = effects.check_caps(SimpleNamespace(name=name), FIXTURES)
    assert not rows[0][1]
    (first, second), _ = effects.caps_figures(FIXTURES / f"{name}.spice")
    assert (first[1], second[1]) == pytest.approx((d1, d2), abs=0.005)


# ---------------------------------------------------------------------------
# Benches in ngspice
# ---------------------------------------------------------------------------

DIODES = """\
* diode-connected fingers at the pair's current
.lib {library} tt
.temp 27

IA  0 ga 1.5u
IB  0 gb 1.5u
XA  ga ga 0 0 {model} w=1 l=0.5 nf=1 sa=0.5 sb=0.5
XB  gb gb 0 0 {model} w=1 l=0.5 nf=1 sa=5 sb=5

.control
set num_threads=1
op
let dvgs_mv = (v(ga) - v(gb)) * 1000
echo "dvgs_mv = $&dvgs_mv"
.endc
.end
"""


def test_pair_offset_against_diode_vgs(tmp_path):
    library = effects.model_library()
    fingers = [finger("A", 500, 500), finger("B", 5000, 5000)]
    log = effects.run_ngspice(effects.pair_deck("case", NFET, "n", fingers, library),
                              tmp_path / "pair")
    offset = effects.pair_offset(log)

    log = effects.run_ngspice(DIODES.format(library=library, model=NFET), tmp_path / "diodes")
    effects.check_log(log)
    difference = effects.read_figures(log, ["dvgs_mv"])["dvgs_mv"]
    assert offset * difference > 0
    assert offset == pytest.approx(difference, rel=0.20)


def test_pfet_finger_at_a_short_sa_carries_more(tmp_path):
    library = effects.model_library()
    pair = [finger("A", 290, 5000), finger("B", 5000, 5000)]
    log = effects.run_ngspice(effects.pair_deck("case", PFET, "p", pair, library),
                              tmp_path / "pair")
    assert effects.pair_offset(log) > 0.1

    mirror = [finger("D0", 5000, 5000), finger("D0", 5000, 5000),
              finger("D1", 290, 5000), finger("D1", 5000, 290)]
    log = effects.run_ngspice(effects.mirror_deck("case", PFET, "p", mirror, library),
                              tmp_path / "mirror")
    currents = effects.mirror_currents(log, 2)
    assert currents[0] == pytest.approx(1.0, rel=1e-6)
    assert effects.ratio_errors(currents, [2, 2])[0] > 0.1


def test_command_line_on_catalogued_cells(tmp_path, capsys):
    cells = {cell.name: cell for cell in effects.selected([PAIR, MIRROR])}
    for cell in cells.values():
        cell.write_gds(tmp_path / "gds" / f"{cell.name}.gds")
    status = effects.main(["--gds", str(tmp_path / "gds"), "--netlists", str(FIXTURES),
                           "--run", str(tmp_path / "run"), "--cell", PAIR, "--cell", MIRROR])
    out, err = capsys.readouterr()
    assert status == 0, err
    assert "could not run" not in err
    assert out.count(f"{PAIR}: offset_mv = ") == 1
    assert out.count(f"{PAIR}: D1 ") == 1 and out.count(f"{PAIR}: G1 ") == 1
    assert out.count(f"{MIRROR}: D1 error_pct = ") == 1
    assert out.count(f"{MIRROR}: worst error_pct = ") == 1
    assert (tmp_path / "run" / PAIR / "bench.sp").is_file()
