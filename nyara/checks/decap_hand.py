# ---------------------------------------------------------------------------
# decap_hand.py   Hand capacitance of the decap tile against signoff
# ---------------------------------------------------------------------------

import argparse
import csv
import os
import re
import sys
from pathlib import Path

from nyara.checks.common import catalogued, config_var, read_config
from nyara.errors import CheckError, parse_number, read_text
from nyara.geometry import um
from nyara.ngspice import SETTINGS
from nyara.primitives.mim_decap import DEVICE

TOLERANCE = 0.10
ROW = "decap_density"
UNIT = "fF/um2"
HEADER = ["row", "where", "value", "unit", "netlist"]
COMBINED = Path("sky130A", "libs.tech", "combined")

# The model body as the kit writes it, with blanks and continuations removed.
# A perimeter term or any other change stops the check instead of being missed.
MODEL_FORMULA = (
    "wc={w+sw_cap_mim_dw*1e6}",
    "lc={l+sw_cap_mim_dw*1e6}",
    "carea={sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)"
    "*sw_mm_cmim/sqrt(wc*lc*mult))}",
    "c1c0c1c={carea}",
)


# ---------------------------------------------------------------------------
# Kit model and parameters
# ---------------------------------------------------------------------------

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit's model cannot be read")
    return Path(root) / COMBINED


def check_model(combined):
    text = read_text(combined / "continuous" / "models_capacitors.spice", "the kit's model file")
    match = re.search(rf"^\.subckt\s+{DEVICE}\b(.*?)^\.ends\s+{DEVICE}\b", text, re.M | re.S)
    if not match:
        raise CheckError(f"the kit's model file has no subcircuit {DEVICE}")
    body = re.sub(r"\s", "", match.group(1).replace("\n+", "\n"))
    missing = [part for part in MODEL_FORMULA if part not in body]
    if missing:
        raise CheckError(f"the kit's {DEVICE} model no longer has the area formula this check "
                         f"computes (missing {missing[0]})")


def corner_factor(combined):
    text = read_text(combined / "sky130.lib.spice", "the kit's library file")
    values = set(re.findall(r"^\.param\s+corner_factor\s*=\s*(\S+)", text, re.M))
    if len(values) != 1:
        raise CheckError(f"the kit's library file sets corner_factor to {sorted(values) or 'nothing'}, "
                         "not one value")
    return parse_number(values.pop(), "corner_factor")


def cap_parameters(combined, cap):
    """Area capacitance in F/um2 and plate growth in um for one cap setting."""
    if cap not in SETTINGS:
        raise CheckError(f"cap setting '{cap}' is none of {', '.join(SETTINGS)}")
    name = f"parameters_cap_{cap}.spice"
    text = read_text(combined / "continuous" / name, "the kit's cap parameters")
    factor = corner_factor(combined)
    values = {}
    for parameter in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.findall(rf"^\.param\s+{parameter}\s*=\s*\{{([^}}]*)\}}", text, re.M)
        if len(found) != 1:
            raise CheckError(f"{name} sets {parameter} {len(found)} times, not once")
        terms = re.fullmatch(r"\s*(\S+?)\s*\+\s*corner_factor\s*\*\s*(\S+)\s*", found[0])
        if not terms:
            raise CheckError(f"{name}: cannot read {parameter} = {{{found[0]}}}")
        base, step = (parse_number(term, parameter) for term in terms.groups())
        values[parameter] = base + factor * step
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


# ---------------------------------------------------------------------------
# Project inputs
# ---------------------------------------------------------------------------

def read_tile_config(path):
    config_vars, corners = read_config(path)
    caps = {name: corner.cap for name, corner in corners.items()}
    return config_var(config_vars, "decap_tile", path), caps


def read_values(path):
    """Every row of signoff's values.csv, keyed by (row, where)."""
    text = read_text(path, "signoff's figures")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise CheckError(f"{path}: line 1 is not the header {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise CheckError(f"{path}: line {number} has {len(fields)} fields, "
                             f"not {len(HEADER)}: {','.join(fields)}")
        row, where, value, unit, _ = fields
        if (row, where) in values:
            raise CheckError(f"{path}: line {number} repeats {row} at {where}")
        if row == ROW and unit != UNIT:
            raise CheckError(f"{path}: line {number} gives {row} in '{unit}', not {UNIT}")
        values[(row, where)] = parse_number(value, f"{path}: line {number}")
    return values


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def compare(config, values_path, corners=None):
    """Rows of the comparison; raises CheckError on the first failure."""
    combined = kit_root()
    check_model(combined)
    tile_name, caps = read_tile_config(config)
    tile = catalogued(tile_name)
    device = tile.instances[0]
    width, length = float(device.params["W"]), float(device.params["L"])
    box = tile.bbox()
    footprint = um(box.width) * um(box.height)
    values = read_values(values_path)

    if not corners:
        low = [name for name, cap in caps.items() if cap == "low"]
        if "tt" not in caps or not low:
            raise CheckError("the corner table has no tt corner or no cap-low corner")
        corners = ["tt", low[0]]

    rows = []
    for corner in corners:
        if corner not in caps:
            raise CheckError(f"corner {corner} is not in the corner table")
        ca, dw = cap_parameters(combined, caps[corner])
        hand_ff = ca * (width + dw) * (length + dw) * 1e15
        hand = hand_ff / footprint
        if (ROW, corner) not in values:
            raise CheckError(f"{values_path} has no {ROW} figure at {corner}")
        bench = values[(ROW, corner)]
        ratio = bench / hand
        rows.append((corner, caps[corner], ca * 1e15, dw, hand_ff, hand, bench, ratio))
    return tile, footprint, rows


def report(tile, footprint, rows):
    print(f"decap_hand: {tile.name}, footprint {footprint:.4f} um2, "
          f"tolerance {TOLERANCE:.0%} of the hand figure")
    print(f"{'corner':<10}{'cap':<9}{'ca fF/um2':>10}{'dw um':>8}{'hand fF':>10}"
          f"{'hand fF/um2':>13}{'bench fF/um2':>14}{'ratio':>8}")
    failed = []
    for corner, cap, ca, dw, hand_ff, hand, bench, ratio in rows:
        inside = abs(ratio - 1) <= TOLERANCE
        print(f"{corner:<10}{cap:<9}{ca:>10.3f}{dw:>8.3f}{hand_ff:>10.3f}"
              f"{hand:>13.4f}{bench:>14.4f}{ratio:>8.4f}  {'ok' if inside else 'OUT'}")
        if not inside:
            failed.append(f"{corner}: bench {bench:.4f} fF/um2 is {ratio:.4f} times the hand "
                          f"figure {hand:.4f}, outside {TOLERANCE:.0%}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyara.checks.decap_hand")
    parser.add_argument("--config", default="signoff/primitives.toml")
    parser.add_argument("--values", default="build/signoff/primitives/spec/values.csv",
                        help="spec/values.csv left by signoff run or signoff sim")
    parser.add_argument("--corner", action="append",
                        help="corner to compare (default: tt and the first cap-low corner)")
    args = parser.parse_args(argv)

    try:
        tile, footprint, rows = compare(args.config, args.values, args.corner)
    except CheckError as error:
        print(f"decap_hand: FAIL: {error}", file=sys.stderr)
        return 1
    failed = report(tile, footprint, rows)
    if failed:
        for line in failed:
            print(f"decap_hand: FAIL: {line}", file=sys.stderr)
        return 1
    print("decap_hand: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
