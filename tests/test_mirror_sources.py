# ---------------------------------------------------------------------------
# test_mirror_sources.py   Mirror rows with a source bus per device
# ---------------------------------------------------------------------------

import hashlib
from pathlib import Path

import pytest
from layout_digest import merged_lines

from nyara.catalog import primitives
from nyara.checks import centroid
from nyara.checks import layout_effects as effects
from nyara.errors import CheckError
from nyara.geometry import Rect
from nyara.primitives.mirror_row import (centroid_order, diffusion_weights, finger_slots,
                                        mirror_row)

CASES = Path(__file__).resolve().parent / "cases"
SHARED = CASES / "mirror_sources"
PAIR = dict(device="nfet_01v8_lvt", w=5.0, l=2.0, ratios=[1, 4], dummies=3)
NATIVE = dict(device="nfet_03v3_nvt", w=0.42, l=0.9, ratios=[8, 8], dummies=2)

# rows in the fixture that are not catalogued
EXTRA_ROWS = {
    "mirror_nlvt_w1p0_l1p0_r4x8x1x2x4_d2": lambda: mirror_row(ratios=[4, 8, 1, 2, 4]),
    "mirror_nlvt_w2p0_l0p5_r1x6_d3_c2_dnw": lambda: mirror_row(
        "nfet_01v8_lvt", w=2.0, l=0.5, ratios=[1, 6], dummies=3, sd_columns=2, deep_nwell=True),
}


def fixture_rows():
    rows = {}
    for line in (SHARED / "shared_rows.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, count, digest = line.split()
            rows[name] = (int(count), digest)
    return rows


def digest(cell):
    """Merged rectangles, and sha256 of them and every port in the fixture's lines."""
    lines = merged_lines(cell)
    ports = [f"port {p.name} {p.layer} {p.rect.x0} {p.rect.y0} {p.rect.x1} {p.rect.y1}"
             for p in cell.ports]
    return len(lines), hashlib.sha256("\n".join(lines + ports).encode()).hexdigest()


def row_gates(cell):
    """Every drawn gate (poly across the diffusion) in x order, as its label or None."""
    shapes = list(cell.flat_shapes())
    diffusions = [rect for layer, rect in shapes if layer == "diff"]
    assert len(diffusions) == 1
    diff = diffusions[0]
    labels = {rect: label for label, rect in cell.gates}
    gates = sorted((rect for layer, rect in shapes if layer == "poly"
                    and rect.x0 >= diff.x0 and rect.x1 <= diff.x1
                    and rect.y0 < diff.y0 and rect.y1 > diff.y1), key=lambda rect: rect.x0)
    return diff, [(labels.get(Rect(g.x0, diff.y0, g.x1, diff.y1)), g) for g in gates]


# ---------------------------------------------------------------------------
# Shared rows as before
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", list(fixture_rows()))
def test_shared_rows_unchanged(name):
    catalogued = {cell.name: cell for cell in primitives()}
    cell = catalogued[name] if name in catalogued else EXTRA_ROWS[name]()
    assert cell.spice() == (SHARED / f"{name}.spice").read_text()
    assert digest(cell) == fixture_rows()[name]


def test_every_catalogued_shared_row_is_in_the_fixture():
    shared = [cell.name for cell in primitives()
              if cell.name.startswith("mirror_") and not cell.name.endswith("_sep")]
    assert len(shared) == 4
    assert set(shared) <= set(fixture_rows())


def test_shared_is_the_default():
    cell = mirror_row(**PAIR, sources="shared")
    assert cell.name == mirror_row(**PAIR).name == "mirror_nlvt_w5p0_l2p0_r1x4_d3"
    assert cell.spice() == mirror_row(**PAIR).spice()


# ---------------------------------------------------------------------------
# Netlist and ports
# ---------------------------------------------------------------------------

def test_separate_pair_netlist_and_ports():
    cell = mirror_row(**PAIR, sources="separate")
    assert cell.name == "mirror_nlvt_w5p0_l2p0_r1x4_d3_sep"
    assert cell.port_order == ["G", "D0", "D1", "S0", "S1", "B"]
    lines = [line for line in cell.spice().splitlines() if line.startswith("X")]
    model = "sky130_fd_pr__nfet_01v8_lvt"
    assert lines == [f"XM0 D0 G S0 B {model} W=10 L=2 nf=2",
                     f"XM1 D1 G S1 B {model} W=40 L=2 nf=8",
                     f"XMDS S1 B B B {model} W=10 L=2 nf=2",
                     f"XMDB B B B B {model} W=20 L=2 nf=4",
                     f"XMDX0_1 S0 B S1 B {model} W=10 L=2 nf=2"]
    ports = {port.name: port for port in cell.ports}
    assert set(ports) == {"G", "D0", "D1", "S0", "S1", "B"}
    assert ports["S0"].layer == ports["S1"].layer == "met2"
    assert ports["S1"].rect.y1 < ports["S0"].rect.y0 < ports["D0"].rect.y0
    assert ports["D0"].rect.y1 < ports["D1"].rect.y0


def test_separate_native_netlist():
    cell = mirror_row(**NATIVE, sources="separate")
    assert cell.port_order == ["G", "D0", "D1", "S0", "S1", "B"]
    lines = [line.split() for line in cell.spice().splitlines() if line.startswith("X")]
    assert [words[:5] + words[6:] for words in lines] == [
        ["XM0", "D0", "G", "S0", "B", "W=6.72", "L=0.9", "nf=16"],
        ["XM1", "D1", "G", "S1", "B", "W=6.72", "L=0.9", "nf=16"],
        ["XMDS", "S0", "B", "B", "B", "W=0.84", "L=0.9", "nf=2"],
        ["XMDB", "B", "B", "B", "B", "W=0.84", "L=0.9", "nf=2"],
        ["XMDX0_1", "S0", "B", "S1", "B", "W=1.68", "L=0.9", "nf=4"]]


def test_four_devices_get_four_sources():
    cell = mirror_row(ratios=[2, 1, 2, 4], sources="separate")
    assert cell.port_order == ["G", "D0", "D1", "D2", "D3", "S0", "S1", "S2", "S3", "B"]
    sources = [line.split()[3] for line in cell.spice().splitlines()
               if line.startswith("XM") and line.split()[0][2:].isdigit()]
    assert sources == ["S0", "S1", "S2", "S3"]


# ---------------------------------------------------------------------------
# Drawn row
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("make,dummies", [
    (lambda: mirror_row(**PAIR, sources="separate"), 3),
    (lambda: mirror_row(**NATIVE, sources="separate"), 2),
    (lambda: mirror_row(ratios=[2, 1, 2, 4], sources="separate"), 2),
])
def test_a_dummy_gate_splits_every_change_of_device(make, dummies):
    diff, gates = row_gates(make())
    labels = [label for label, _ in gates]
    active = [k for k, label in enumerate(labels) if label]
    assert active[0] == dummies and len(labels) - 1 - active[-1] == dummies

    # neighbours of different devices never share a source region
    inner = labels[active[0]:active[-1] + 1]
    assert None in inner
    for before, after in zip(inner, inner[1:]):
        if before and after:
            assert before == after
    for k, label in enumerate(inner):
        if label is None:
            assert inner[k - 1] and inner[k + 1] and inner[k - 1] != inner[k + 1]

    # one diffusion at one pitch through dummies and separators alike
    pitch = gates[1][1].x0 - gates[0][1].x0
    assert all(b.x0 - a.x0 == pitch for (_, a), (_, b) in zip(gates, gates[1:]))
    assert gates[0][1].x0 - diff.x0 == diff.x1 - gates[-1][1].x1


def test_pair_vias_land_on_each_device_sources():
    """Device 0 has one unit, so two sources; device 1 has two units on each side, three each."""
    cell = mirror_row(**PAIR, sources="separate")
    ports = {port.name: port.rect for port in cell.ports}
    vias = [rect for layer, rect in cell.flat_shapes() if layer == "via"]
    on = {net: sum(ports[net].contains(via) for via in vias) for net in ("S0", "S1")}
    assert on == {"S0": 2, "S1": 6}


def test_slots_place_a_separator_between_devices():
    assert finger_slots([1, 1, 0, 1, 1]) == [(u, f) for u in range(5) for f in (0, 1)]
    slots = finger_slots([1, 1, 0, 1, 1], separate=True)
    assert slots == [(0, 0), (0, 1), (1, 0), (1, 1), None, (2, 0), (2, 1), None,
                     (3, 0), (3, 1), (4, 0), (4, 1)]
    assert finger_slots([0, 0], separate=True) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_weights_follow_the_separators():
    """The centre unit of 1 1 0 1 1 lies one pitch further in; the row is two pitches longer."""
    l, pitch, sd = 2000, 2290, 290
    plain = diffusion_weights(5, 3, l, pitch, sd)
    split = diffusion_weights(5, 3, l, pitch, sd, finger_slots([1, 1, 0, 1, 1], True))
    assert split == split[::-1]
    sa = 8 * pitch + sd
    sb = (18 - 1 - 8) * pitch + sd
    first = 1000 / (sa + l / 2) + 1000 / (sb + l / 2)
    sa, sb = sa + pitch, sb - pitch
    assert split[2] == pytest.approx(first + 1000 / (sa + l / 2) + 1000 / (sb + l / 2))
    assert split[2] != pytest.approx(plain[2])


def test_order_with_separators_stays_mirrored():
    for counts in ([1, 4], [8, 8], [2, 1, 2, 4], [4, 2, 2, 1]):
        weigh = lambda order: diffusion_weights(sum(counts), 2, 900, 1190, 290,
                                                finger_slots(order, separate=True))
        order = centroid_order(counts, weigh)
        assert [order.count(d) for d in range(len(counts))] == counts
        assert order == order[::-1]


# ---------------------------------------------------------------------------
# Refused values
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("sources", ["split", "Separate", "", None, True, 2, ["separate"]])
def test_bad_sources_refused(sources):
    with pytest.raises(ValueError, match=r"sources = .* is not one of 'shared', 'separate'"):
        mirror_row(sources=sources)


def test_separate_rows_keep_the_other_limits():
    with pytest.raises(ValueError, match="dummies = 1 a side is below the 2"):
        mirror_row(**{**PAIR, "dummies": 1}, sources="separate")
    with pytest.raises(ValueError, match="hold 2 odd entries"):
        mirror_row(**{**PAIR, "ratios": [1, 3]}, sources="separate")
    with pytest.raises(ValueError, match="gate length l = 0.95 um is above the 0.9 um maximum"):
        mirror_row(**{**NATIVE, "l": 0.95}, sources="separate")
    with pytest.raises(ValueError, match="device 'nokit'"):
        mirror_row(**{**PAIR, "device": "nokit"}, sources="separate")


# ---------------------------------------------------------------------------
# Own checks on separate rows
# ---------------------------------------------------------------------------

def test_catalogued_separate_rows_share_their_centroids():
    rows = [cell for cell in primitives() if cell.name.endswith("_sep")]
    assert len(rows) >= 2
    for cell in rows:
        assert {label for label, _ in cell.gates} == {"D0", "D1"}
        assert centroid.offset(cell.gates)[0] <= centroid.TOLERANCE, cell.name


def test_hand_made_separate_orders(capsys):
    balanced = str(CASES / "centroid" / "separate_balanced.txt")
    unbalanced = str(CASES / "centroid" / "separate_unbalanced.txt")
    assert centroid.main(["--file", balanced]) == 0
    assert centroid.main(["--file", unbalanced]) == 1
    captured = capsys.readouterr()
    assert "separate_balanced.txt: 2 devices, centroids 0 nm apart  ok" in captured.out
    assert "separate_unbalanced.txt: 2 devices, centroids 13740 nm apart  FAIL" in captured.out
    assert "centroid: FAIL: 1 of 1 off by more than 5 nm" in captured.err


def test_layout_effects_reads_a_separate_row(tmp_path):
    cell = mirror_row(**PAIR, sources="separate")
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    assert effects.kind(cell) == "mirror"
    assert effects.separators(cell, path) == 2

    # by hand: D0's first finger sits past three dummies, two units and a separator
    drawn, dummies = effects.fingers(cell, path)
    first = min((f for f in drawn if f.label == "D0"), key=lambda f: f.gate.x0)
    assert first.sa == 290 + 8 * 2290 == 18610
    assert first.sb == 18 * 2000 + 19 * 290 - 18610 - 2000 == 20900
    assert dummies == 8


def test_shared_row_has_no_separators(tmp_path):
    cell = mirror_row(**PAIR)
    path = tmp_path / f"{cell.name}.gds"
    cell.write_gds(path)
    assert effects.separators(cell, path) == 0


def test_layout_effects_refuses_mixed_source_ports():
    cell = mirror_row(**PAIR, sources="separate")
    cell.ports = [port for port in cell.ports if port.name != "S1"]
    with pytest.raises(CheckError, match="S0 S1 ... with separate sources"):
        effects.kind(cell)


def test_layout_effects_command_on_a_separate_row(tmp_path, capsys):
    name = "mirror_nlvt_w5p0_l2p0_r1x4_d3_sep"
    cell = effects.selected([name])[0]
    cell.write_gds(tmp_path / "gds" / f"{name}.gds")
    status = effects.main(["--gds", str(tmp_path / "gds"), "--run", str(tmp_path / "run"),
                           "--cell", name])
    out, err = capsys.readouterr()
    assert status == 0, err
    assert out.count(f"{name}: D1 error_pct = ") == 1
    assert "2 of them between devices" in out
