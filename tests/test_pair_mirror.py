# ---------------------------------------------------------------------------
# test_pair_mirror.py   Differential pair and mirror row: orders and refusals
# ---------------------------------------------------------------------------

import tomllib
from itertools import permutations
from pathlib import Path

import pytest

from nyara.catalog import primitives
from nyara.primitives.diff_pair import diff_pair, regions
from nyara.primitives.mirror_row import (centroid_order, diffusion_weights, mirror_row,
                                        order_cost)


def test_pair_netlist():
    cell = diff_pair("nfet_01v8_lvt", w=1.0, l=0.5, fingers=4)
    assert cell.port_order == ["D1", "D2", "G1", "G2", "S", "B"]
    lines = [l for l in cell.spice().splitlines() if l.startswith("X")]
    assert lines == ["XMA D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=4",
                     "XMB D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=4",
                     "XMDS S B B B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=2",
                     "XMDB B B B B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=2"]


def test_two_row_pair_netlist_counts_the_dummies_of_both_rows():
    cell = diff_pair("nfet_01v8_lvt", w=2.0, l=1.0, fingers=8, pattern="ABBA/BAAB", dummies=3)
    lines = [l for l in cell.spice().splitlines() if l.startswith("XMD")]
    assert lines == ["XMDS S B B B sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=4",
                     "XMDB B B B B sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=8"]


def test_pair_regions():
    assert regions("AB") == ["S", "D1", "S", "D2", "S"]
    assert regions("ABBA") == ["S", "D1", "S", "D2", "S", "D2", "S", "D1", "S"]
    with pytest.raises(ValueError, match="unit 'C'"):
        regions("ACCA")


def test_pair_gates_follow_the_pattern():
    cell = diff_pair(fingers=8, pattern="ABBA")
    labels = [label for label, _ in sorted(cell.gates, key=lambda g: g[1].x0)]
    assert "".join(labels) == "AABBBBAAAABBBBAA"
    cell = diff_pair(fingers=8, pattern="ABBA/BAAB")
    rows = {}
    for label, rect in cell.gates:
        rows.setdefault(rect.y0, []).append((rect.x0, label))
    assert sorted("".join(l for _, l in sorted(r)) for r in rows.values()) == \
        ["AABBBBAA", "BBAAAABB"]


def drawn_rows(cell):
    """Diffusion rectangles and every drawn gate (poly over diffusion) of a cell."""
    shapes = list(cell.flat_shapes())
    diffusions = [rect for layer, rect in shapes if layer == "diff"]
    gates = []
    for layer, poly in shapes:
        if layer != "poly":
            continue
        for diff in diffusions:
            if poly.x0 >= diff.x0 and poly.x1 <= diff.x1 and poly.y0 < diff.y0 \
                    and poly.y1 > diff.y1:
                gates.append((diff, poly.x0, poly.x1))
    return diffusions, gates


@pytest.mark.parametrize("make,rows,dummies", [
    (lambda: diff_pair(fingers=4, dummies=2), 1, 2),
    (lambda: diff_pair(fingers=8, pattern="ABBA/BAAB", dummies=3), 2, 3),
    (lambda: mirror_row(ratios=[2, 1, 2, 4], dummies=2), 1, 2),
])
def test_diffusion_runs_on_through_the_dummies(make, rows, dummies):
    cell = make()
    diffusions, gates = drawn_rows(cell)
    assert len(diffusions) == rows
    active = {(rect.x0, rect.x1) for _, rect in cell.gates}
    for diff in diffusions:
        xs = sorted((x0, x1) for d, x0, x1 in gates if d == diff)
        first = next(k for k, span in enumerate(xs) if span in active)
        last = max(k for k, span in enumerate(xs) if span in active)
        assert first == dummies and len(xs) - 1 - last == dummies
        pitch = xs[1][0] - xs[0][0]
        assert all(b[0] - a[0] == pitch for a, b in zip(xs, xs[1:]))
        assert xs[0][0] - diff.x0 == diff.x1 - xs[-1][1]


def test_pair_wiring_is_the_same_length_on_both_sides():
    cell = diff_pair(fingers=4)
    ports = {port.name: port.rect for port in cell.ports}
    assert ports["D1"].width == ports["D2"].width
    assert ports["G1"].width == ports["G2"].width
    assert (ports["D1"].x0, ports["G1"].x0) == (ports["D2"].x0, ports["G2"].x0)


@pytest.mark.parametrize("make", [
    lambda dummies: diff_pair(dummies=dummies),
    lambda dummies: mirror_row(dummies=dummies),
])
def test_fewer_than_two_dummies_refused(make):
    make(2)
    for dummies in (1, 0):
        with pytest.raises(ValueError, match=f"dummies = {dummies} a side is below the 2"):
            make(dummies)


def test_mirror_netlist():
    cell = mirror_row("pfet_01v8_lvt", w=0.5, l=1.0, ratios=[1, 2, 4])
    assert cell.port_order == ["G", "D0", "D1", "D2", "S", "B"]
    lines = [l.split() for l in cell.spice().splitlines() if l.startswith("X")]
    assert [words[1:5] + words[6:] for words in lines] == [
        ["D0", "G", "S", "B", "W=1", "L=1", "nf=2"],
        ["D1", "G", "S", "B", "W=2", "L=1", "nf=4"],
        ["D2", "G", "S", "B", "W=4", "L=1", "nf=8"],
        ["S", "B", "B", "B", "W=1", "L=1", "nf=2"],
        ["B", "B", "B", "B", "W=1", "L=1", "nf=2"]]


def test_mirror_reference_bus_lies_below_the_source_bus():
    cell = mirror_row(ratios=[2, 1, 2, 4])
    ports = {port.name: port for port in cell.ports}
    assert ports["D0"].layer == "met2"
    assert ports["D0"].rect.y1 < ports["S"].rect.y0
    for name in ("D1", "D2", "D3"):
        assert ports[name].rect.y0 > ports["G"].rect.y1


def test_centroid_order_mirrors_every_device():
    for counts in ([2, 1, 2, 4], [1, 2, 4], [4, 8, 1, 2, 4], [2, 2], [6, 1]):
        for weights in (None, diffusion_weights(sum(counts), 2, 1000, 1290, 290)):
            order = centroid_order(counts, weights)
            assert [order.count(d) for d in range(len(counts))] == counts
            assert order == order[::-1]


def brute_force_best(counts, weights):
    """Least cost over every placement of mirrored pairs, for a short row."""
    total = sum(counts)
    centre = [d for d, c in enumerate(counts) if c % 2]
    pool = [d for d, c in enumerate(counts) for _ in range(c // 2)]
    best = None
    for placement in set(permutations(pool)):
        order = list(placement) + centre + list(reversed(placement))
        cost = order_cost(order, weights, counts)
        best = cost if best is None or cost < best else best
    assert len(order) == total
    return best


@pytest.mark.parametrize("counts,dummies", [([2, 1, 2, 4], 2), ([1, 2, 4], 2), ([2, 2, 4], 3),
                                            ([4, 2, 2, 1], 2)])
def test_dealt_order_balances_diffusion_length(counts, dummies):
    weights = diffusion_weights(sum(counts), dummies, 1000, 1290, 290)
    dealt = order_cost(centroid_order(counts, weights), weights, counts)
    assert dealt <= order_cost(centroid_order(counts), weights, counts)
    assert dealt == brute_force_best(counts, weights)


def test_diffusion_weights_fall_towards_the_centre():
    weights = diffusion_weights(5, 2, 500, 790, 290)
    assert weights == weights[::-1]
    assert weights[0] > weights[1] > weights[2]
    sa = 2 * 790 + 290
    sb = (13 - 2) * 790 + 290
    first = 1000 / (sa + 250) + 1000 / (sb + 250) + 1000 / (sa + 790 + 250) + \
        1000 / (sb - 790 + 250)
    assert weights[0] == pytest.approx(first)


# refused parameters: the limit passes, a step past it fails

@pytest.mark.parametrize("ratios,message", [
    ([1, 0, 2], "ratio 1 = 0 must be 1 or more"),
    ([2, -2], "ratio 1 = -2 must be 1 or more"),
    ([2, 2.5], "ratio 1 = 2.5 is not an integer"),
    ([2, 2.0], "ratio 1 = 2.0 is not an integer"),
    ([2, "4"], "ratio 1 = '4' is not an integer"),
    ([2, True], "ratio 1 = True is not an integer"),
    ([4], "needs the reference and at least one output"),
    ("1:2:4", "must be a list"),
    ([1, 1], "hold 2 odd entries"),
])
def test_bad_ratios_refused(ratios, message):
    with pytest.raises(ValueError, match=message):
        mirror_row(ratios=ratios)


def test_ratio_limits_pass():
    mirror_row(ratios=[1, 2])
    mirror_row(ratios=[2, 2])


@pytest.mark.parametrize("pattern,fingers,multiple", [
    ("ABBA", 2, 4), ("ABBA", 6, 4), ("ABBA", 3, 4), ("ABBA/BAAB", 4, 8), ("ABBA/BAAB", 12, 8),
    ("ABBA/BAAB", 6, 8)])
def test_finger_count_must_fit_the_pattern(pattern, fingers, multiple):
    with pytest.raises(ValueError, match=f"fingers = {fingers} per side does not fit pattern "
                                         f".*multiple of {multiple}"):
        diff_pair(fingers=fingers, pattern=pattern)


def test_no_fingers_refused():
    with pytest.raises(ValueError, match="fingers = 0 must be a whole number of at least 1"):
        diff_pair(fingers=0)


def test_bad_finger_count_is_named_as_given():
    with pytest.raises(ValueError, match=r"fingers = -1 must be a whole number"):
        diff_pair(fingers=-1)


def test_finger_counts_that_fit_pass():
    diff_pair(fingers=4, pattern="ABBA")
    diff_pair(fingers=8, pattern="ABBA/BAAB")


@pytest.mark.parametrize("pattern", ["ABAB", "nokind", "abba"])
def test_unknown_pattern_refused(pattern):
    with pytest.raises(ValueError, match=f"pattern '{pattern}' is not one of ABBA, ABBA/BAAB"):
        diff_pair(pattern=pattern)


def test_native_pair_refused():
    with pytest.raises(ValueError, match="not drawn as a pair"):
        diff_pair("nfet_03v3_nvt", l=0.5)


def test_device_limits_apply_to_pairs_and_rows():
    with pytest.raises(ValueError, match="gate length l = 0.345 um is below"):
        diff_pair(l=0.345)
    with pytest.raises(ValueError, match="finger width w = 0.415 um is below"):
        mirror_row(w=0.415)
    with pytest.raises(ValueError, match="device 'nokit'"):
        mirror_row("nokit")


def test_mirror_bench_names_its_cell():
    root = Path(__file__).resolve().parents[1]
    config = tomllib.loads((root / "signoff" / "primitives.toml").read_text())
    name = config["vars"]["mirror_cell"]
    deck = (root / "benches" / "mirror.sp").read_text().splitlines()
    dut = next(line.split() for line in deck if line.startswith("Xdut"))
    cell = next(c for c in primitives() if c.name == name)
    assert dut[-1] == name
    assert len(dut) - 2 == len(cell.port_order)


# random draws that crashed or left shapes off the grid

def all_on_grid(cell):
    return all(rect.on_grid() for _, rect in cell.flat_shapes())


@pytest.mark.parametrize("refused,drawn,message", [
    (dict(w=1.0, l=1.145, fingers=4, pattern="ABBA/BAAB"),
     dict(w=1.0, l=1.145, fingers=8, pattern="ABBA/BAAB"), "needs a multiple of 8"),
    (dict(w=0.69, l=0.35, fingers=8, pattern="ABBA/BAAB", dummies=0, sd_columns=4, bus=0.505),
     dict(w=0.69, l=0.35, fingers=8, pattern="ABBA/BAAB", dummies=2, sd_columns=4, bus=0.505),
     "dummies = 0 a side is below the 2"),
])
def test_long_pitch_two_row_pairs(refused, drawn, message):
    with pytest.raises(ValueError, match=message):
        diff_pair("nfet_01v8_lvt", **refused)
    assert all_on_grid(diff_pair("nfet_01v8_lvt", **drawn))


@pytest.mark.parametrize("bus", [0.325, 0.335, 0.505])
def test_mirror_bus_of_an_odd_grid_count_keeps_the_grid(bus):
    cell = mirror_row("pfet_01v8_lvt", w=1.745, l=3.02, ratios=[5, 2], dummies=2, sd_columns=1,
                      bus=bus)
    assert all_on_grid(cell)
