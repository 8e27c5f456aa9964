# ---------------------------------------------------------------------------
# test_gmid.py   gm/ID tables, their reader and the Pelgrom file
# ---------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nyara.devices import kit_device
from nyara.errors import CheckError
from nyara.netlist import number
from nyara.ngspice import Corner, check_log, model_library, read_corners, read_figures, run_ngspice
from nyara.sizing import gmid, pelgrom, tables
from nyara.sizing.tables import PelgromRow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gmid"
LIMITS = ROOT / "signoff" / "droop_detector.limits.toml"
NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

BOLTZMANN = 1.380649e-23      # J/K
CHARGE = 1.602176634e-19      # C


def corner_temps():
    limits = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner["temp"] for corner in limits["corner"]}


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def case():
    return tables.read_table(CASES / "nfet_01v8_lvt_l1.csv")


# ---------------------------------------------------------------------------
# Committed tables against hand figures
# ---------------------------------------------------------------------------

def test_weak_inversion_gm_id_against_one_over_n_ut():
    peak = tables.load(NFET, 1).peak("tt", 0.3)
    ut = thermal_voltage(corner_temps()["tt"])
    assert 1 / (1.6 * ut) <= peak <= 1 / (1.2 * ut)


def test_weak_inversion_gm_id_follows_temperature():
    table = tables.load(NFET, 1)
    ratio = table.peak("tt_cold", 0.3) / table.peak("tt_hot", 0.3)
    temps = corner_temps()
    assert temps["tt_cold"] == -40 and temps["tt_hot"] == 125
    assert 1.45 <= ratio <= 1.95


def test_size_from_the_tables_against_an_operating_point(tmp_path):
    # 8 uA gives a width near the tables' own 5 um; the kit's binned models move
    # ID/W by tens of percent at narrow widths (1 uA would give 0.63 um)
    current = 8e-6
    point = tables.load(NFET, 1).lookup(15, "tt", 0.3)
    w = tables.width(NFET, 1, 15, current, "tt", 0.3)
    kit = kit_device(NFET)
    deck = "\n".join([
        f"* table size of {kit.name} at gm/ID 15 and 8 uA",
        f".lib {model_library()} tt",
        f".temp {corner_temps()['tt']}",
        "Vd    d 0 0.3",
        f"Vg    g 0 {point.vgs:.6f}",
        f"Xm1   d g 0 0 {kit.name} w={number(w)} l=1 nf=1",
        ".control",
        "set num_threads=1",
        "op",
        f"let id_ua = @m.xm1.m{kit.name}[id] * 1e6",
        'echo "id_ua = $&id_ua"',
        ".endc",
        ".end",
    ]) + "\n"
    log = run_ngspice(deck, tmp_path)
    check_log(log)
    simulated = read_figures(log, ["id_ua"])["id_ua"] * 1e-6
    assert simulated == pytest.approx(current, rel=0.03)


def test_committed_tables_name_their_generator_and_the_locked_corners():
    for sweep in gmid.SWEEPS:
        for length in sweep.lengths:
            path = tables.TABLES / tables.table_name(sweep.device, length)
            assert path.read_text().splitlines()[0] == gmid.GENERATOR
            assert path.stat().st_size <= gmid.SIZE_LIMIT
            table = tables.read_table(path)
            assert table.corners == list(corner_temps())
            assert table.vds_values == list(gmid.VDS)
        plot = ROOT / "doc" / f"gmid_{sweep.device}.png"
        assert 0 < plot.stat().st_size <= 150_000


# ---------------------------------------------------------------------------
# Reader on hand-made tables
# ---------------------------------------------------------------------------

def test_lookup_between_points_by_hand():
    point = case().lookup(25, "tt", 0.3)
    assert point.vgs == pytest.approx(0.2375)
    assert point.id_w == pytest.approx(1e-10 * 10 ** 0.375)
    assert point.gm_gds == pytest.approx(58.125)
    assert point.vdsat == pytest.approx(0.0575)


def test_lookup_uses_the_falling_part_after_the_peak():
    # gm/ID 25 also lies below the tt peak at VGS 0 V, on the part that is not used
    table = case()
    assert table.span("tt", 0.3) == (5, 30)
    assert table.lookup(30, "tt", 0.3).vgs == pytest.approx(0.1)
    assert table.lookup(5, "tt", 0.3).vgs == pytest.approx(0.5)


def test_lookup_with_ties_in_the_rounded_figures():
    table = case()
    assert table.span("tt_hot", 0.3) == (4, 20)
    assert table.lookup(20, "tt_hot", 0.3).vgs == pytest.approx(0.1)
    assert table.lookup(18, "tt_hot", 0.3).vgs == pytest.approx(0.2)
    assert table.lookup(14, "tt_hot", 0.3).vgs == pytest.approx(0.3)


@pytest.mark.parametrize("values,span", [
    ([1, 3, 2, 1], (1, 4)),
    ([3, 1, 2, 0.5], (0, 2)),
    ([2, 3, 3, 2, 1], (2, 5)),
    ([1, 2, 3], (2, 3)),
])
def test_monotone_span_starts_at_the_greatest(values, span):
    assert tables.monotone_span(np.array(values, dtype=float)) == span


@pytest.mark.parametrize("gm_id", [30.01, 4.99])
def test_gm_id_just_past_the_range_fails(gm_id):
    with pytest.raises(CheckError, match=rf"gm/ID {gm_id:g} 1/V is outside the table's range "
                                         r"5 to 30 1/V"):
        case().lookup(gm_id, "tt", 0.3)


@pytest.mark.parametrize("gm_id", [float("nan"), float("inf"), "15"])
def test_gm_id_not_a_number_fails(gm_id):
    with pytest.raises(CheckError, match="is not a finite number"):
        case().lookup(gm_id, "tt", 0.3)


def test_unknown_corner_fails():
    with pytest.raises(CheckError, match="no corner tt_warm; the table holds tt, tt_hot"):
        case().lookup(15, "tt_warm", 0.3)


def test_unknown_vds_fails():
    with pytest.raises(CheckError, match=r"no VDS 0.6 V at tt; the table holds 0.3 V"):
        case().lookup(15, "tt", 0.6)


@pytest.mark.parametrize("name,message", [
    ("no_such_table.csv", "cannot read the gm/ID table"),
    ("truncated.csv", "holds 10 rows where its header promises 12"),
    ("cut_line.csv", "the last line is cut"),
    ("short_line.csv", "line 7 has 5 fields, not 7"),
    ("garbled.csv", "line 6, id_w: '1.2.3e-10' is not a number"),
    ("nan.csv", "line 8, gm_id: 'nan' is not a finite number"),
    ("zero.csv", "line 8: id_w = 0 is not positive"),
    ("no_rows.csv", "does not say how many rows it holds"),
    ("bad_header.csv", "line 3 is not the header"),
    ("repeated.csv", "tt at VDS 0.3 V repeats a VGS"),
    ("empty.csv", "empty.csv is empty"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(CheckError, match=message):
        tables.read_table(CASES / name)


def test_table_of_another_device_fails():
    with pytest.raises(CheckError, match="holds nfet_01v8_lvt at L = 1 um, not pfet_01v8_lvt"):
        tables.load(PFET, 1, CASES)


def test_unknown_device_fails():
    with pytest.raises(CheckError, match="device 'nokit' is not a Nyara MOS device"):
        tables.load("nokit", 1)


def test_missing_length_fails():
    with pytest.raises(CheckError, match="nfet_01v8_lvt_l3.csv: No such file"):
        tables.load(NFET, 3)


# ---------------------------------------------------------------------------
# Width helper
# ---------------------------------------------------------------------------

def test_width_on_the_grid_by_hand():
    # 1.2 nA over 2.371e-10 A/um is 5.061 um
    assert tables.width(NFET, 1, 25, 1.2e-9, "tt", 0.3, CASES) == pytest.approx(5.06)
    assert kit_device(NFET).name == "sky130_fd_pr__nfet_01v8_lvt"


@pytest.mark.parametrize("current", [0, -1e-6, float("nan"), None])
def test_width_of_a_bad_current_fails(current):
    with pytest.raises(CheckError, match="is not a positive number"):
        tables.width(NFET, 1, 25, current, "tt", 0.3, CASES)


def test_width_just_under_the_least_fails():
    # 0.42 um carries 99.58 pA at gm/ID 25; one grid step less is refused
    density = 1e-10 * 10 ** 0.375
    assert tables.width(NFET, 1, 25, 0.42 * density, "tt", 0.3, CASES) == pytest.approx(0.42)
    with pytest.raises(CheckError, match="W = 0.415 um, below the least width 0.42 um"):
        tables.width(NFET, 1, 25, 0.415 * density, "tt", 0.3, CASES)


# ---------------------------------------------------------------------------
# Sweep output and corners
# ---------------------------------------------------------------------------

SWEPT = np.array([0, 0.01, 0.02])


def test_sweep_output_to_table_rows():
    data = gmid.read_wrdata(CASES / "wrdata_good.txt", SWEPT)
    rows = gmid.sweep_points(data, SWEPT, 0.3)
    assert rows[1] == pytest.approx([0.01, 0.3, 1.5e-12 / gmid.WIDTH, 30, 30, 0.04])


@pytest.mark.parametrize("name,message", [
    ("no_such_output.txt", "cannot read the sweep output"),
    ("wrdata_short.txt", "holds 2 points, not 3"),
    ("wrdata_garbled.txt", "line 3: '4.5000x000e-11' is not a number"),
    ("wrdata_wrong_sweep.txt", "the swept VGS is not the expected 0 to 0.02 V"),
])
def test_bad_sweep_output_fails(name, message):
    with pytest.raises(CheckError, match=message):
        gmid.read_wrdata(CASES / name, SWEPT)


def test_sweep_with_zero_current_fails():
    data = gmid.read_wrdata(CASES / "wrdata_zero.txt", SWEPT)
    with pytest.raises(CheckError, match="zero drain current"):
        gmid.sweep_points(data, SWEPT, 0.3)


def test_locked_processes_are_kit_sections():
    corners = read_corners(LIMITS)
    assert gmid.check_processes(corners, model_library()) == corners
    assert {corner.process for corner in corners} == {"tt", "ss", "ff"}


def test_process_the_kit_lacks_fails():
    with pytest.raises(CheckError, match="names process nokit, which is not a section of the kit"):
        gmid.check_processes(read_corners(CASES / "limits_nokit.toml"), model_library())


def test_large_table_drops_every_other_point(tmp_path, monkeypatch):
    corner = Corner("tt", "tt", 27)
    vgs = gmid.vgs_points(0.0)
    rows = np.column_stack([vgs, np.full(len(vgs), 0.3), np.exp(20 * vgs) * 1e-12,
                            30 - 20 * vgs, np.full(len(vgs), 50), 0.04 + 0.3 * vgs])
    full = gmid.write_table(tmp_path, NFET, 1, 0.0, [corner], {"tt": rows})
    assert len(tables.read_table(full).curve("tt", 0.3).vgs) == 121

    monkeypatch.setattr(gmid, "SIZE_LIMIT", full.stat().st_size - 1)
    thin = gmid.write_table(tmp_path, NFET, 1, 0.0, [corner], {"tt": rows})
    assert "vgs_step=0.02 rows=61" in thin.read_text()
    assert tables.read_table(thin).curve("tt", 0.3).vgs[1] == pytest.approx(0.02)


# ---------------------------------------------------------------------------
# Pelgrom coefficients
# ---------------------------------------------------------------------------

def test_pelgrom_nfet_below_pfet_at_each_geometry():
    rows = {(row.device, row.w, row.l): row for row in tables.read_pelgrom()}
    for device, w, l in pelgrom.GEOMETRIES:
        assert rows[(device, w, l)].samples == pelgrom.SAMPLES
    for (device, w, l), row in rows.items():
        if device == NFET:
            assert row.avt < rows[(PFET, w, l)].avt


def test_pelgrom_against_the_sigma_of_another_area():
    rows = tables.read_pelgrom()
    for device in (NFET, PFET):
        for l in (0.5, 1):
            small, large = sorted((row for row in rows if row.device == device and row.l == l),
                                  key=lambda row: row.w)
            second = large.sigma_mv * math.sqrt(large.w / small.w)
            assert small.sigma_mv == pytest.approx(second, rel=0.25)


def test_pelgrom_file_names_its_generator():
    lines = tables.PELGROM.read_text().splitlines()
    assert lines[0] == pelgrom.GENERATOR
    assert f"samples={pelgrom.SAMPLES}" in lines[1]


def pair_rows(ratio):
    small = PelgromRow(NFET, 4, 1, 200, 1, 6, 0, 4 * ratio, 8 * ratio)
    large = PelgromRow(NFET, 16, 1, 200, 201, 25, 0, 2, 8)
    return small, large


# limit: 3 standard errors of the ratio of two 200-sample sigmas, 21.27%
@pytest.mark.parametrize("ratio,ok", [(1.21, True), (0.79, True), (1.215, False), (0.785, False)])
def test_area_scaling_limit_in_both_orders(ratio, ok):
    small, large = pair_rows(ratio)
    for rows in ([small, large], [large, small]):
        (text, verdict), = pelgrom.area_checks(rows)
        assert verdict is ok
        assert "sqrt of the area ratio 2.000" in text


def test_area_scaling_needs_two_areas():
    small, _ = pair_rows(1)
    with pytest.raises(CheckError, match="has a single area"):
        pelgrom.area_checks([small])
    with pytest.raises(CheckError, match="two rows of one area"):
        pelgrom.area_checks([small, small])


def test_samples_read_from_a_log():
    assert list(pelgrom.read_samples(CASES / "mc_good.log", 3)) == [0.001, -0.002, 0.004]


@pytest.mark.parametrize("name,message", [
    ("no_such.log", "cannot read the ngspice run log"),
    ("mc_missing.log", "holds 2 samples, not 3"),
    ("mc_repeated.log", "sample 1 is printed a second time"),
    ("mc_garbled.log", "'0.00x4' is not a number"),
    ("mc_out_of_range.log", "sample 3 is not one of 0 to 2"),
    ("mc_error.log", "Error: no convergence in op"),
])
def test_bad_monte_carlo_log_fails(name, message):
    with pytest.raises(CheckError, match=message):
        pelgrom.read_samples(CASES / name, 3)


def test_pelgrom_reader_on_hand_files():
    rows = tables.read_pelgrom(CASES / "pelgrom_good.csv")
    assert [(row.w, row.sigma_mv) for row in rows] == [(4, 4), (16, 2)]
    with pytest.raises(CheckError, match="sigma_dvgs_mv: '2..' is not a number"):
        tables.read_pelgrom(CASES / "pelgrom_garbled.csv")
    with pytest.raises(CheckError, match="line 5 holds a size, count or sigma that is not "
                                         "positive"):
        tables.read_pelgrom(CASES / "pelgrom_zero.csv")
