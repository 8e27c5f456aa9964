# ---------------------------------------------------------------------------
# rejection_cross.py   Small-signal trip slope against the stepped secant
# ---------------------------------------------------------------------------

import argparse
import math
import sys

from nyara.errors import CheckError
from nyara.ngspice import read_figures

AGREEMENT_DB = 1.0            # a factor of 2 is 6 dB, a swapped sign fails on its own
RUN = "build/signoff/droop_detector/spec"
AC_LOG = f"{RUN}/rejection_ac/ss_cold_vdd_0.9/run.log"
STEP_LOG = f"{RUN}/rejection_step/ss_cold/run.log"


def compare(ac_slope, step_slope, limit=AGREEMENT_DB):
    """Difference in dB of two signed trip slopes (V/V); refuses a zero, a sign that
    differs, or a difference past the limit."""
    for name, value in (("the .ac slope", ac_slope), ("the secant", step_slope)):
        if value == 0 or not math.isfinite(value):
            raise CheckError(f"{name} is {value}, so its sign and size cannot be compared")
    if (ac_slope > 0) != (step_slope > 0):
        raise CheckError(f"the .ac slope {ac_slope:.4g} and the secant {step_slope:.4g} "
                         "differ in sign")
    difference = 20 * math.log10(abs(ac_slope / step_slope))
    if abs(difference) > limit:
        raise CheckError(f"the .ac slope {ac_slope:.4g} and the secant {step_slope:.4g} "
                         f"differ by {difference:+.2f} dB, past {limit} dB")
    return difference


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyara.checks.rejection_cross")
    parser.add_argument("--ac", default=AC_LOG, help="run log of rejection_ac at ss_cold, 0.9 V")
    parser.add_argument("--step", default=STEP_LOG, help="run log of rejection_step at ss_cold")
    args = parser.parse_args(argv)

    try:
        ac_slope = read_figures(args.ac, ["trip_slope"])["trip_slope"]
        step_slope = read_figures(args.step, ["local_slope"])["local_slope"]
        difference = compare(ac_slope, step_slope)
    except CheckError as error:
        print(f"rejection_cross: FAIL: {error}", file=sys.stderr)
        return 1

    print(f"rejection_cross: trip slope at 0.9 V {ac_slope:.5g} by .ac, "
          f"{step_slope:.5g} by the secant to 0.91 V, {difference:+.2f} dB apart "
          f"(limit {AGREEMENT_DB} dB)")
    print("rejection_cross: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
