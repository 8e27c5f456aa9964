# ---------------------------------------------------------------------------
# mirror_hand.py   Drawn mirror ratios against the mirror bench
# ---------------------------------------------------------------------------

import argparse
import sys
from collections import Counter

from nyara.checks.common import catalogued, config_var, read_config
from nyara.errors import CheckError
from nyara.ngspice import read_figures

TOLERANCE = 0.05              # of the drawn ratio; a swapped output is off by 2 or more
AGREEMENT = 0.01              # percentage points between printed and recomputed error


def drawn_ratios(cell):
    """Fingers of each output over the reference's, counted on the drawn gates."""
    counts = Counter(label for label, _ in cell.gates)
    outputs = sorted(counts, key=lambda label: int(label[1:]))
    if not outputs or outputs[0] != "D0":
        raise CheckError(f"{cell.name} has no drawn reference fingers (D0)")
    if outputs != [f"D{k}" for k in range(len(outputs))]:
        raise CheckError(f"{cell.name} draws outputs {', '.join(outputs)}, not D0 to D{len(outputs) - 1}")
    return [counts[label] / counts["D0"] for label in outputs]


def compare(config, log):
    config_vars, _ = read_config(config)
    cell = catalogued(config_var(config_vars, "mirror_cell", config))
    drawn = drawn_ratios(cell)
    names = [f"i{k}_ua" for k in range(len(drawn))] + ["ratio_error_pct"]
    figures = read_figures(log, names)
    reference = figures["i0_ua"]
    if reference <= 0:
        raise CheckError(f"{log}: the reference current i0_ua = {reference} is not positive")

    rows = []
    for k in range(1, len(drawn)):
        measured = figures[f"i{k}_ua"] / reference
        rows.append((f"D{k}", drawn[k], measured, measured / drawn[k]))
    worst = max((100 * (ratio - 1) for *_, ratio in rows), key=abs)
    return cell, rows, worst, figures["ratio_error_pct"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyara.checks.mirror_hand")
    parser.add_argument("--config", default="signoff/primitives.toml")
    parser.add_argument("--log", default="build/signoff/primitives/spec/mirror/tt/run.log",
                        help="run log of the mirror bench at one corner")
    args = parser.parse_args(argv)

    try:
        cell, rows, worst, printed = compare(args.config, args.log)
    except CheckError as error:
        print(f"mirror_hand: FAIL: {error}", file=sys.stderr)
        return 1

    print(f"mirror_hand: {cell.name}, tolerance {TOLERANCE:.0%} of the drawn ratio")
    print(f"{'output':<8}{'drawn':>8}{'measured':>10}{'ratio':>8}")
    failed = []
    for output, drawn, measured, ratio in rows:
        inside = abs(ratio - 1) <= TOLERANCE
        print(f"{output:<8}{drawn:>8.3f}{measured:>10.4f}{ratio:>8.4f}  {'ok' if inside else 'OUT'}")
        if not inside:
            failed.append(f"{output} carries {measured:.4f} times the reference, "
                          f"against {drawn:.3f} drawn")
    print(f"worst error {worst:.4f}% recomputed, {printed:.4f}% printed by the bench")
    if abs(worst - printed) > AGREEMENT:
        failed.append(f"the bench prints ratio_error_pct = {printed:.4f}, but its currents "
                      f"against the drawn ratios give {worst:.4f}")
    for line in failed:
        print(f"mirror_hand: FAIL: {line}", file=sys.stderr)
    if failed:
        return 1
    print("mirror_hand: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
