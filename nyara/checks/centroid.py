# ---------------------------------------------------------------------------
# centroid.py   Common-centroid check on drawn gate fingers
# ---------------------------------------------------------------------------

import argparse
import sys
from collections import defaultdict

from nyara import catalog
from nyara.errors import CheckError, read_text
from nyara.geometry import GRID, Rect

TOLERANCE = GRID              # nm, one grid step in x and in y


def centroids(gates):
    """Area-weighted centre of each device's gates, in nm."""
    sums = defaultdict(lambda: [0, 0, 0])
    for label, rect in gates:
        if not isinstance(rect, Rect):
            raise CheckError(f"gate of {label!r} is not a rectangle: {rect!r}")
        area = rect.width * rect.height
        sums[label][0] += area * (rect.x0 + rect.x1) / 2
        sums[label][1] += area * (rect.y0 + rect.y1) / 2
        sums[label][2] += area
    return {label: (x / area, y / area) for label, (x, y, area) in sums.items()}


def offset(gates):
    """Largest x or y distance between any two devices' centroids, in nm."""
    centres = centroids(gates)
    if len(centres) < 2:
        raise CheckError(f"{len(centres)} device(s) drawn; a centroid needs two or more")
    xs = [x for x, _ in centres.values()]
    ys = [y for _, y in centres.values()]
    return max(max(xs) - min(xs), max(ys) - min(ys)), centres


def load(path):
    """Gates from a text file: one 'label x0 y0 x1 y1' (nm) a line, # for comments."""
    gates = []
    for number, line in enumerate(read_text(path, "the gate list").splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5:
            raise CheckError(f"{path}: line {number} is not 'label x0 y0 x1 y1': {line.strip()}")
        try:
            rect = Rect(*(int(word) for word in words[1:]))
        except (TypeError, ValueError) as error:
            raise CheckError(f"{path}: line {number}: {error}") from None
        gates.append((words[0], rect))
    if not gates:
        raise CheckError(f"{path} lists no gates")
    return gates


def check(name, gates):
    worst, centres = offset(gates)
    status = "ok" if worst <= TOLERANCE else "FAIL"
    print(f"{name}: {len(centres)} devices, centroids {worst:g} nm apart  {status}")
    return worst <= TOLERANCE


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyara.checks.centroid")
    parser.add_argument("--file", action="append", default=[], help="a gate list to check")
    args = parser.parse_args(argv)

    try:
        if args.file:
            results = [check(path, load(path)) for path in args.file]
        else:
            cells = [cell for cell in catalog.primitives() if cell.gates]
            if not cells:
                raise CheckError("no catalogued cell records its gates")
            results = [check(cell.name, cell.gates) for cell in cells]
    except CheckError as error:
        print(f"centroid: FAIL: {error}", file=sys.stderr)
        return 1
    if not all(results):
        print(f"centroid: FAIL: {results.count(False)} of {len(results)} off by more than "
              f"{TOLERANCE} nm", file=sys.stderr)
        return 1
    print(f"centroid: PASS, {len(results)} cells within {TOLERANCE} nm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
