# ---------------------------------------------------------------------------
# test_bias.py   Bias cell netlist, its sizing input and its own row's limit
# ---------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nyara.blocks import bias
from nyara.errors import CheckError
from nyara.sizing import tables

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "sizing" / "detector.toml"
CONFIG = ROOT / "signoff" / "droop_detector.toml"


def netlist():
    return bias.netlist(*bias.read_sizing(SIZING))


def test_ports_in_order():
    head = next(line for line in netlist().splitlines() if line.startswith(".subckt"))
    assert head.split()[1:] == ["constant_gm_bias", *bias.PORTS]


def test_one_kit_instance_per_finger_and_no_multiplier():
    text = netlist()
    devices = [line for line in text.splitlines() if line.startswith("X")]
    assert all("sky130_fd_pr__" in line for line in devices)
    assert not any(re.search(r"\bm=", line) for line in devices)
    assert all(" nf=1 " in line or line.startswith(("Xrb", "Xcc")) for line in devices)


def test_finger_counts_follow_the_sizing_file():
    geometries, _ = bias.read_sizing(SIZING)
    devices = [line.split()[0] for line in netlist().splitlines() if line.startswith("X")]
    assert sum(name.startswith("Xmp1a") for name in devices) == geometries["MP1"].fingers
    assert sum(name.startswith("Xmn2") for name in devices) == geometries["MN2"].fingers
    assert sum(name.startswith("Xmsu") for name in devices) == geometries["MSU"].fingers


def chain(text, prefix):
    """Drain, gate, source of each finger of a stack, in netlist order."""
    return [line.split()[1:4] for line in text.splitlines() if line.startswith(prefix)]


def test_start_up_pull_up_runs_in_series_from_vin_to_the_switch_gate():
    geometries, _ = bias.read_sizing(SIZING)
    stack = chain(netlist(), "Xmsu")
    assert len(stack) == geometries["MSU"].fingers > 1
    assert all(gate == "vss" for _, gate, _ in stack)
    assert stack[0][2] == "vin" and stack[-1][0] == "st"
    assert all(upper[0] == lower[2] for upper, lower in zip(stack, stack[1:]))


def test_start_up_natives_run_in_series_from_the_switch_gate_to_the_vbn_sensor():
    geometries, _ = bias.read_sizing(SIZING)
    stack = chain(netlist(), "Xmsn")
    assert len(stack) == geometries["MSN"].fingers > 1
    assert all(gate == "vcas" for _, gate, _ in stack)
    assert stack[0][0] == "st" and stack[-1][2] == "sx"
    assert all(upper[2] == lower[0] for upper, lower in zip(stack, stack[1:]))
    assert ["sx", "vbn", "vss"] in chain(netlist(), "Xmsd")


def test_missing_sizing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read sizing file"):
        bias.read_sizing(tmp_path / "none.toml")


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[constant_gm_bias.MN1\nw = 5\n")
    with pytest.raises(CheckError, match="sizing file"):
        bias.read_sizing(path)


def test_device_missing_from_sizing_file_fails(tmp_path):
    text = SIZING.read_text()
    path = tmp_path / "short.toml"
    path.write_text(re.sub(r"\[constant_gm_bias\.MGF\][^\[]*", "", text))
    with pytest.raises(CheckError, match="MGF missing"):
        bias.read_sizing(path)


def test_zero_width_fails(tmp_path):
    text = SIZING.read_text()
    path = tmp_path / "zero.toml"
    path.write_text(re.sub(r"(\[constant_gm_bias\.MN1\][^\[]*?w\s*=\s*)[\d.]+", r"\g<1>0", text))
    with pytest.raises(CheckError, match="MN1: size must be positive"):
        bias.read_sizing(path)


def test_saturation_limit_is_the_largest_native_vdsat():
    """The own row's limit against the tables: the natives at up to 0.56 uA, VDS 0.1 V."""
    geometries, _ = bias.read_sizing(SIZING)
    native = geometries["MC1"]
    table = tables.load(native.device, native.length)
    idw = 0.56e-6 / native.width
    largest = max(float(np.interp(np.log(idw), np.log(table.curve(corner, 0.1).id_w),
                                  table.curve(corner, 0.1).vdsat))
                  for corner in table.corners)
    config = tomllib.loads(CONFIG.read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "bias_saturation")
    assert row["min"] == pytest.approx(largest * 1000, abs=1.0)


def test_bias_bench_resistor_is_the_sizing_files():
    """The bench's resistor body must be the bias resistor, so r_kohm follows RB."""
    _, passive = bias.read_sizing(SIZING)
    bench = (ROOT / "benches" / "bias.sp").read_text()
    match = re.search(r"^Xres\s.*\bw=([\d.]+)\s+l=([\d.]+)", bench, re.M)
    assert match, "no Xres line in benches/bias.sp"
    assert (float(match.group(1)), float(match.group(2))) == pytest.approx(passive["RB"])


def test_bias_bench_copy_is_mn1():
    """The bench's copy on vbn must have MN1's fingers, so that it reads MN1's current."""
    geometries, _ = bias.read_sizing(SIZING)
    mn1 = geometries["MN1"]
    bench = (ROOT / "benches" / "bias.sp").read_text()
    copies = re.findall(r"^Xcopy\d*\s+dc\s+vbn\s.*\bW=([\d.]+)\s+L=([\d.]+)", bench, re.M)
    assert len(copies) == mn1.fingers
    assert all((float(w), float(l)) == pytest.approx((mn1.finger, mn1.length)) for w, l in copies)


def kit_parameter(name, path):
    match = re.search(rf"\b{name}\s*=\s*([-+\d.eE]+)", path.read_text())
    assert match, f"{name} not found in {path}"
    return float(match.group(1))


def test_resistor_at_125c_against_sheet_resistance_and_coefficients(tmp_path):
    """The bias resistor's body at tt and 125 C in ngspice against 120 Ohm per square,
    tc1 and tc2 of the kit, referred to the model's 30 C. The model's dw term widens the
    body by a few percent; the hand figure takes nfom_dw/2 once, and 2% covers the rest."""
    from nyara.ngspice import check_log, model_library, read_figures, run_ngspice

    _, passive = bias.read_sizing(SIZING)
    width, length = passive["RB"]
    models = model_library().parent / "continuous" / "models_resistors.spice"
    tc1, tc2 = kit_parameter("tc1rsn", models), kit_parameter("tc2rsn", models)
    grow = kit_parameter("nfom_dw", models) / 2
    delta = 125 - 30
    hand = 120 * length / (width + grow) * (1 + tc1 * delta + tc2 * delta ** 2)

    deck = "\n".join([
        "* bias resistor at 125 C", f".lib {model_library()} tt", ".temp 125",
        "Vr r 0 1", f"Xr r 0 0 {bias.RESISTOR} w={width} l={length}",
        ".control", "op", "let r_kohm = -1 / i(Vr) / 1000", 'echo "r_kohm = $&r_kohm"',
        ".endc", ".end", ""])
    log = run_ngspice(deck, tmp_path)
    check_log(log)
    simulated = read_figures(log, ["r_kohm"])["r_kohm"] * 1000
    assert simulated == pytest.approx(hand, rel=0.02)
    assert simulated / hand == pytest.approx(1, abs=0.02)
