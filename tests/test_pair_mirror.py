# ---------------------------------------------------------------------------
# test_pair_mirror.py   Differential pair and mirror row: orders and refusals
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from nyara.catalog import primitives
from nyara.primitives.diff_pair import diff_pair, regions
from nyara.primitives.mirror_row import centroid_order, mirror_row


def test_pair_netlist():
    cell = diff_pair("nfet_01v8_lvt", w=1.0, l=0.5, fingers=2)
    assert cell.port_order == ["D1", "D2", "G1", "G2", "S", "B"]
    lines = [l for l in cell.spice().splitlines() if l.startswith("X")]
    assert lines == ["XMA D1 G1 S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=2",
                     "XMB D2 G2 S B sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=2"]


def test_pair_regions():
    assert regions("ABBA") == ["D1", "S", "D2", "S", "D1"]
    assert regions("BAAB") == ["D2", "S", "D1", "S", "D2"]
    with pytest.raises(ValueError, match="drain between two devices"):
        regions("ABA")


def test_pair_gates_follow_the_pattern():
    cell = diff_pair(fingers=4, pattern="ABBA")
    labels = [label for label, _ in sorted(cell.gates, key=lambda g: g[1].x0)]
    assert "".join(labels) == "ABBAABBA"
    cell = diff_pair(fingers=4, pattern="ABBA/BAAB")
    rows = {}
    for label, rect in cell.gates:
        rows.setdefault(rect.y0, []).append((rect.x0, label))
    assert sorted("".join(l for _, l in sorted(r)) for r in rows.values()) == ["ABBA", "BAAB"]


def test_mirror_netlist():
    cell = mirror_row("pfet_01v8_lvt", w=0.5, l=1.0, ratios=[1, 2, 4])
    assert cell.port_order == ["G", "D0", "D1", "D2", "S", "B"]
    sizes = [l.split()[6:] for l in cell.spice().splitlines() if l.startswith("X")]
    assert sizes == [["W=1", "L=1", "nf=2"], ["W=2", "L=1", "nf=4"], ["W=4", "L=1", "nf=8"]]


def test_centroid_order_mirrors_every_device():
    for counts in ([2, 1, 2, 4], [1, 2, 4], [4, 8, 1, 2, 4], [2, 2], [6, 1]):
        order = centroid_order(counts)
        assert [order.count(d) for d in range(len(counts))] == counts
        assert order == order[::-1]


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


@pytest.mark.parametrize("pattern,fingers", [("ABBA", 3), ("ABBA", 1), ("ABBA/BAAB", 6),
                                             ("ABBA/BAAB", 2), ("ABBA", 0)])
def test_finger_count_must_fit_the_pattern(pattern, fingers):
    with pytest.raises(ValueError, match="does not fit pattern|at least 1"):
        diff_pair(fingers=fingers, pattern=pattern)


def test_bad_finger_count_is_named_as_given():
    with pytest.raises(ValueError, match=r"fingers = -1 must be a whole number"):
        diff_pair(fingers=-1)


def test_finger_counts_that_fit_pass():
    diff_pair(fingers=2, pattern="ABBA")
    diff_pair(fingers=4, pattern="ABBA/BAAB")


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
