# ---------------------------------------------------------------------------
# test_bias_probe.py   Bias operating point probe, hand current and short
# ---------------------------------------------------------------------------

import importlib.util
import math
import re
import shutil
import subprocess
import tomllib

import pytest

from nyara.blocks import bias
from nyara.ngspice import check_log, model_library, read_figures, run_ngspice
from nyara.sizing import tables
from nyara.sizing.detector import thermal_voltage

from test_bias import CONFIG, ROOT, SIZING, netlist

BENCH = ROOT / "benches" / "bias.sp"
PROBE = ROOT / "benches" / "probes" / "bias_op.sp"
FAULT = ROOT / "tests" / "faults" / "native_cascode_shorted_saturation.patch"

PROBE_FIGURES = ("mc1a_vds_mv", "mc1a_vdsat_mv", "mc1a_margin_mv", "mc1b_vds_mv",
                 "mc1b_vdsat_mv", "mc1b_margin_mv", "margin_mv", "mn1_overdrive_mv",
                 "branch_ua", "startup_na", "vbn_mv")
BENCH_FIGURES = ("native_vds_mv", "r_kohm")
HAND_TOLERANCE = 0.30         # hand branch current against the probe, at tt


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def pull_up_finger(text):
    """Instance name, lower case, of the pull-up stack's finger whose drain is st."""
    names = [line.split()[0].lower() for line in text.splitlines()
             if line.startswith("Xmsu") and line.split()[1] == "st"]
    assert len(names) == 1, f"{len(names)} pull-up fingers drain st, not one"
    return names[0]


def probe_deck(path, supply):
    """benches/probes/bias_op.sp at tt, filled in as make bias-probe does."""
    fills = {"PDK_ROOT": model_library().parents[3], "PROCESS": "tt", "RES": "nom",
             "TEMP": 27, "CORNER": "tt", "VDD": supply, "NETLIST": path,
             "PULLUP": pull_up_finger(path.read_text())}
    deck = PROBE.read_text()
    for key, value in fills.items():
        deck = deck.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", deck)
    assert not left, f"{PROBE} holds unfilled fields {', '.join(left)}"
    return deck


def run(deck, folder, names):
    log = run_ngspice(deck, folder)
    check_log(log)
    return read_figures(log, names)


def shorted_netlist(folder):
    """The cell built by a copy of bias.py with the shorted-native fault applied."""
    tree = folder / "tree"
    target = tree / "nyara" / "blocks" / "bias.py"
    target.parent.mkdir(parents=True)
    shutil.copy(ROOT / "nyara" / "blocks" / "bias.py", target)
    done = subprocess.run(["patch", "-p1", "--batch", "--fuzz=0", "--no-backup-if-mismatch",
                           "-i", str(FAULT)], cwd=tree, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    assert done.returncode == 0, \
        f"{FAULT.name} does not apply to nyara/blocks/bias.py:\n{done.stdout}{done.stderr}"

    spec = importlib.util.spec_from_file_location("shorted_bias", target)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    path = folder / "constant_gm_bias.spice"
    path.write_text(module.netlist(*module.read_sizing(SIZING)))
    return path


def saturation_limit():
    config = tomllib.loads(CONFIG.read_text())
    return next(spec["min"] for spec in config["spec"] if spec["name"] == "bias_saturation")


# ---------------------------------------------------------------------------
# Runs at tt, 1.2 V
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("drawn") / "constant_gm_bias.spice"
    path.write_text(netlist())
    return path


@pytest.fixture(scope="module")
def probe_tt(drawn, tmp_path_factory):
    return run(probe_deck(drawn, 1.2), tmp_path_factory.mktemp("probe"), PROBE_FIGURES)


@pytest.fixture
def bench_tt(drawn, bench):
    return read_figures(bench("benches/bias.sp", drawn.read_text(), "drawn", vdd=1.2),
                        BENCH_FIGURES)


# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

def test_probe_starts_from_the_bench_nodesets():
    def nodesets(path):
        return [line.split() for line in path.read_text().splitlines()
                if line.lower().startswith(".nodeset")]

    assert nodesets(PROBE) and nodesets(PROBE) == nodesets(BENCH)


def test_probe_vds_matches_the_bench_node_voltages(probe_tt, bench_tt):
    smaller = min(probe_tt["mc1a_vds_mv"], probe_tt["mc1b_vds_mv"])
    assert smaller == pytest.approx(bench_tt["native_vds_mv"], abs=1.0)


def test_probe_margin_is_the_smaller_of_the_two_natives(probe_tt):
    for name in ("mc1a", "mc1b"):
        margin = probe_tt[f"{name}_vds_mv"] - probe_tt[f"{name}_vdsat_mv"]
        assert probe_tt[f"{name}_margin_mv"] == pytest.approx(margin, abs=0.01)
    smaller = min(probe_tt["mc1a_margin_mv"], probe_tt["mc1b_margin_mv"])
    assert probe_tt["margin_mv"] == pytest.approx(smaller, abs=0.01)


def test_branch_current_against_the_weak_inversion_equation(probe_tt, bench_tt):
    """I = n UT ln(K) / R with K the width of MN2 over MN1 and R at tt, 27 C. The slope
    factor is taken at the gm/ID table's weak-inversion peak. MN1 sits near moderate
    inversion at this current, so its own gm/ID would overstate n by about 30%."""
    geometries, _ = bias.read_sizing(SIZING)
    mn1, mn2 = geometries["MN1"], geometries["MN2"]
    assert (mn1.device, mn1.length) == (mn2.device, mn2.length)
    ratio = mn2.width / mn1.width

    # MN1's gate is below its threshold, so the weak-inversion equation applies
    assert probe_tt["mn1_overdrive_mv"] < 0

    thermal = thermal_voltage(27)
    slope = 1 / (tables.load(mn1.device, mn1.length).peak("tt") * thermal)
    resistance = bench_tt["r_kohm"] * 1000
    simulated = probe_tt["branch_ua"] * 1e-6

    def hand(k):
        return slope * thermal * math.log(k) / resistance

    def in_band(value):
        return abs(value / simulated - 1) <= HAND_TOLERANCE

    assert in_band(hand(ratio)), \
        f"hand {hand(ratio) * 1e6:.3f} uA, simulated {simulated * 1e6:.3f} uA"

    # the band is narrow enough to catch an inverted ratio or a factor of two
    assert not in_band(hand(1 / ratio))
    assert not in_band(2 * hand(ratio))
    assert not in_band(hand(ratio) / 2)


def test_saturation_row_senses_the_shorted_natives(bench_tt, bench, tmp_path):
    limit = saturation_limit()
    cell = shorted_netlist(tmp_path).read_text()
    shorted = read_figures(bench("benches/bias.sp", cell, "shorted", vdd=1.2), BENCH_FIGURES)

    assert shorted["native_vds_mv"] < limit
    assert bench_tt["native_vds_mv"] > limit
