# ---------------------------------------------------------------------------
# layout_effects.py   Diffusion stress and wiring capacitance symmetry
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

from nyara import catalog
from nyara.errors import CheckError, parse_number, read_text
from nyara.geometry import NM_PER_UM, Rect
from nyara.netlist import KIT_PREFIX, instance_line, mos_instance
from nyara.ngspice import check_log, model_library, read_figures, run_ngspice

DIFF = (65, 20)
POLY = (66, 20)
PAIR_PORTS = {"D1", "D2", "G1", "G2", "S", "B"}
PAIR_LABELS = {"A": ("d1", "g1"), "B": ("d2", "g2")}

OFFSET_LIMIT_MV = 1.0
RATIO_LIMIT_PCT = 1.0
CAP_SPREAD = 0.10             # of the larger of the two totals

# bench conditions
VDD = 1.2                     # V
COMMON_MODE = {"n": 0.75, "p": 0.45}
TAIL = 3e-6                   # A, both sides of the pair
UNIT_CURRENT = 1e-6           # A, each mirror unit of two fingers
SWEEP_MV = 100                # differential input, each side of zero
STEP_MV = 0.05
TEMPERATURE = 27

SPICE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?f?$",
                         re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Finger:
    label: str
    gate: Rect                # nm
    diffusion: Rect           # nm

    @property
    def sa(self):
        return self.gate.x0 - self.diffusion.x0

    @property
    def sb(self):
        return self.diffusion.x1 - self.gate.x1


# ---------------------------------------------------------------------------
# Drawn gates and their diffusion
# ---------------------------------------------------------------------------

def nm_points(polygon):
    return [(round(x * NM_PER_UM), round(y * NM_PER_UM)) for x, y in polygon.points]


def as_rect(points):
    """The polygon as a Rect, or None when it is not a plain rectangle."""
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    box = Rect(min(xs), min(ys), max(xs), max(ys))
    twice_area = sum(x0 * y1 - x1 * y0
                     for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    return box if abs(twice_area) == 2 * box.width * box.height else None


def top_cell(library, path, name):
    if name is not None:
        for cell in library.cells:
            if cell.name == name:
                return cell
        raise CheckError(f"{path} holds no cell {name}")
    tops = library.top_level()
    if len(tops) != 1:
        raise CheckError(f"{path} holds {len(tops)} top cells; name the one to read")
    return tops[0]


def drawn_gates(path, name=None):
    """Every drawn gate (poly over diff) with the diffusion rectangle it lies on, in nm."""
    if not Path(path).is_file():
        raise CheckError(f"cannot read the layout {path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except (OSError, RuntimeError, ValueError) as error:
        raise CheckError(f"cannot read the layout {path}: {error}") from None
    cell = top_cell(library, path, name)

    layer = {key: cell.get_polygons(layer=key[0], datatype=key[1]) for key in (DIFF, POLY)}
    diffusions = gdstk.boolean(layer[DIFF], [], "or")
    gates = gdstk.boolean(gdstk.boolean(layer[POLY], [], "or"), diffusions, "and")
    if not gates:
        raise CheckError(f"{path} draws no gates (poly over diff)")

    found = []
    for polygon in gates:
        gate = as_rect(nm_points(polygon))
        if gate is None:
            raise CheckError(f"{path}: a gate near {polygon.bounding_box()[0]} um is not a "
                             "rectangle")
        centre = [(gate.x0 + gate.x1) / 2 / NM_PER_UM, (gate.y0 + gate.y1) / 2 / NM_PER_UM]
        under = [island for island in diffusions if gdstk.inside([centre], island)[0]]
        if len(under) != 1:
            raise CheckError(f"{path}: gate {gate} lies on {len(under)} diffusion shapes")
        diffusion = as_rect(nm_points(under[0]))
        if diffusion is None:
            raise CheckError(f"{path}: the diffusion under gate {gate} is not a plain "
                             "rectangle after merging")
        if (gate.y0, gate.y1) != (diffusion.y0, diffusion.y1):
            raise CheckError(f"{path}: gate {gate} does not cross its diffusion {diffusion} "
                             "fully in y")
        if gate.x0 == diffusion.x0 or gate.x1 == diffusion.x1:
            raise CheckError(f"{path}: gate {gate} reaches the end of its diffusion "
                             f"{diffusion}, so it has no source or drain there")
        found.append((gate, diffusion))
    return found


def fingers(cell, path):
    """Each recorded gate of the cell matched to its drawn gate; returns fingers and dummies."""
    if not cell.gates:
        raise CheckError(f"{cell.name} records no gates")
    drawn = dict(drawn_gates(path, cell.name))
    matched = []
    for label, gate in cell.gates:
        if gate not in drawn:
            raise CheckError(f"{cell.name}: recorded gate {label} {gate} is not drawn in {path}")
        matched.append(Finger(label, gate, drawn[gate]))
    return matched, len(drawn) - len(matched)


def separators(cell, path):
    """Unrecorded gates between the first and last recorded gate of their diffusion.

    These are the dummy gates that split the sources of a mirror row with
    separate sources; they lengthen the diffusion like any other gate.
    """
    recorded = {gate for _, gate in cell.gates}
    drawn = drawn_gates(path, cell.name)
    spans = defaultdict(list)
    for gate, diffusion in drawn:
        if gate in recorded:
            spans[diffusion].append(gate.x0)
    return sum(1 for gate, diffusion in drawn if gate not in recorded and spans[diffusion]
               and min(spans[diffusion]) < gate.x0 < max(spans[diffusion]))


# ---------------------------------------------------------------------------
# Cell kinds and kit devices
# ---------------------------------------------------------------------------

def kind(cell):
    """'pair' or 'mirror', from the cell's ports and recorded gate labels."""
    ports = {port.name for port in cell.ports}
    labels = {label for label, _ in cell.gates}
    if PAIR_PORTS <= ports and labels == set(PAIR_LABELS):
        return "pair"
    outputs = sorted(name for name in ports if re.fullmatch(r"D\d+", name))
    sources = {name for name in ports if re.fullmatch(r"S\d+", name)}
    shared = "S" in ports and not sources
    separate = "S" not in ports and sources == {f"S{k}" for k in range(len(outputs))}
    if {"G", "B"} <= ports and len(outputs) >= 2 \
            and set(outputs) == {f"D{k}" for k in range(len(outputs))} \
            and labels == set(outputs) and (shared or separate):
        return "mirror"
    raise CheckError(f"{cell.name} is neither a pair (D1 D2 G1 G2 S B, gates A and B) nor "
                     "a mirror row (G D0 D1 ... S B, or S0 S1 ... with separate sources)")


def device(cell):
    """Kit device name and polarity ('n' or 'p') of the cell's first kit instance."""
    for instance in cell.instances:
        if instance.model.startswith(KIT_PREFIX):
            match = re.match(re.escape(KIT_PREFIX) + r"([np])fet_", instance.model)
            if not match:
                raise CheckError(f"{cell.name}: {instance.model} is not an nfet or a pfet")
            return instance.model, match.group(1)
    raise CheckError(f"{cell.name} has no kit instance in its netlist")


def selected(names=None):
    """Catalogued pairs and mirror rows, or the named catalogued cells."""
    cells = catalog.primitives()
    if names:
        by_name = {cell.name: cell for cell in cells}
        missing = [name for name in names if name not in by_name]
        if missing:
            raise CheckError(f"no catalogued cell is named {', '.join(missing)}")
        chosen = [by_name[name] for name in dict.fromkeys(names)]
        for cell in chosen:
            kind(cell)
        return chosen
    chosen = []
    for cell in cells:
        try:
            kind(cell)
        except CheckError:
            continue
        chosen.append(cell)
    if not chosen:
        raise CheckError("the catalogue holds no pair or mirror row")
    return chosen


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def finger_lines(fingers, model, nets, source, body):
    """One kit instance for each finger, nf=1, with its own sa and sb."""
    lines = []
    count = Counter()
    for finger in fingers:
        drain, gate = nets[finger.label]
        index = count[finger.label]
        count[finger.label] += 1
        device = mos_instance(f"{finger.label}_{index}", model, (drain, gate, source, body),
                              finger.gate.height, finger.gate.width, 1,
                              sa=finger.sa / NM_PER_UM, sb=finger.sb / NM_PER_UM)
        lines.append(instance_line(device))
    return lines


def deck_head(title, library):
    return [f"* {title}", f".lib {library} tt", f".temp {TEMPERATURE}", ""]


def pair_deck(name, model, polarity, fingers, library):
    """Offset sweep of a pair: the input where both drain currents are equal."""
    if polarity == "n":
        supply = [f"Vdd   vdd 0 {VDD}", f"Vcm   cm  0 {COMMON_MODE['n']}",
                  "VA    vdd d1 0", "VB    vdd d2 0", f"Itail s   0 {TAIL:g}"]
        body = "0"
    else:
        supply = [f"Vdd   vdd 0 {VDD}", f"Vcm   cm  0 {COMMON_MODE['p']}",
                  "VA    d1 0 0", "VB    d2 0 0", f"Itail vdd s {TAIL:g}"]
        body = "vdd"
    step = STEP_MV / 1000
    return "\n".join(
        deck_head(f"layout_effects pair bench: {name}", library) + supply + [
            "Vd    vd  0 0",
            "E1    g1  cm vd 0 0.5",
            "E2    g2  cm vd 0 -0.5",
            *finger_lines(fingers, model, PAIR_LABELS, "s", body),
            "",
            ".control",
            "set num_threads=1",
            f"dc Vd {-SWEEP_MV / 1000:g} {SWEEP_MV / 1000:g} {step:g}",
            "let idiff = i(VA) - i(VB)",
            "meas dc offset when idiff=0",
            "let offset_mv = offset * 1000",
            'echo "offset_mv = $&offset_mv"',
            ".endc",
            ".end",
        ]) + "\n"


def mirror_deck(name, model, polarity, fingers, library):
    """Mirror row: the D0 fingers diode-connected, every output held at the D0 voltage."""
    counts = Counter(finger.label for finger in fingers)
    outputs = sorted(counts, key=lambda label: int(label[1:]))
    reference = counts["D0"] / 2 * UNIT_CURRENT
    nets = {label: (label.lower(), "g") for label in outputs}
    if polarity == "n":
        supply = [f"Vdd   vdd 0 {VDD}", f"Iref  vdd ref {reference:g}", "Vref  ref d0 0"]
        source, body, sign = "0", "0", "-"
    else:
        supply = [f"Vdd   vdd 0 {VDD}", f"Iref  ref 0 {reference:g}", "Vref  d0 ref 0"]
        source, body, sign = "vdd", "vdd", ""
    held = [f"E{k}    d{k} 0 d0 0 1" for k in range(1, len(outputs))]
    measures = ["let i0_ua = i(Vref) * 1e6", 'echo "i0_ua = $&i0_ua"']
    for k in range(1, len(outputs)):
        measures += [f"let i{k}_ua = {sign}i(E{k}) * 1e6", f'echo "i{k}_ua = $&i{k}_ua"']
    return "\n".join(
        deck_head(f"layout_effects mirror bench: {name}", library) + supply + [
            "Vg    d0 g 0",
            *held,
            *finger_lines(fingers, model, nets, source, body),
            "",
            ".control",
            "set num_threads=1",
            "op",
            *measures,
            ".endc",
            ".end",
        ]) + "\n"


def pair_offset(path):
    """Input offset in mV from a pair bench's run log."""
    check_log(path)
    return read_figures(path, ["offset_mv"])["offset_mv"]


def mirror_currents(path, outputs):
    """Current of D0 to D<outputs - 1> in uA from a mirror bench's run log."""
    check_log(path)
    names = [f"i{k}_ua" for k in range(outputs)]
    figures = read_figures(path, names)
    for name in names:
        if figures[name] <= 0:
            raise CheckError(f"{path}: {name} = {figures[name]} is not a positive current")
    return [figures[name] for name in names]


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def offset_ok(offset_mv):
    return abs(offset_mv) <= OFFSET_LIMIT_MV


def ratio_errors(currents, counts):
    """Error of each output in percent against its finger count over the reference's."""
    return [100 * ((current / currents[0]) / (count / counts[0]) - 1)
            for current, count in zip(currents[1:], counts[1:], strict=True)]


def worst(errors):
    """The error of largest magnitude, its sign kept, and its index."""
    if not errors:
        raise CheckError("no errors to compare")
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return errors[index], index


def ratio_ok(error_pct):
    return abs(error_pct) <= RATIO_LIMIT_PCT


def spread(a, b):
    """Difference of two totals over the larger one."""
    if max(a, b) <= 0:
        raise CheckError(f"totals {a} and {b} hold no capacitance")
    return abs(a - b) / max(a, b)


def caps_ok(a, b):
    # A hair of slack keeps an exact 10% from failing on rounding of the summed values.
    return spread(a, b) <= CAP_SPREAD + 1e-12


# ---------------------------------------------------------------------------
# Extracted wiring capacitance
# ---------------------------------------------------------------------------

def spice_value(text, what):
    match = SPICE_VALUE.match(text)
    if not match:
        raise CheckError(f"{what}: '{text}' is not a number")
    suffix = match.group(2).lower() if match.group(2) else None
    return parse_number(match.group(1), what) * SCALE[suffix]


def net_of(node):
    """Net of a node piece: D1__label0xt0 belongs to D1."""
    return node.split("__", 1)[0]


def wiring_caps(path):
    """Total capacitance of each net and each net-to-net coupling, in fF.

    A capacitor between two pieces of one net is left out, because it does
    not load that net.
    """
    totals = defaultdict(float)
    couplings = defaultdict(float)
    lines = read_text(path, "the extracted netlist").splitlines()
    for line_number, line in enumerate(lines, start=1):
        if line[:1] not in ("C", "c"):
            continue
        words = line.split()
        if len(words) != 4:
            raise CheckError(f"{path}: line {line_number} is not 'Cname node node value': "
                             f"{line.strip()}")
        value = spice_value(words[3], f"{path}: line {line_number}") * 1e15
        if value < 0:
            raise CheckError(f"{path}: line {line_number} holds a negative capacitance")
        first, second = net_of(words[1]), net_of(words[2])
        if first == second:
            continue
        totals[first] += value
        totals[second] += value
        couplings[tuple(sorted((first, second)))] += value
    return dict(totals), dict(couplings)


def caps_figures(path):
    """D1 against D2 and G1 against G2: each net's total and its coupling to B, in fF."""
    totals, couplings = wiring_caps(path)
    rows = []
    for first, second in (("D1", "D2"), ("G1", "G2")):
        for net in (first, second):
            if net not in totals:
                raise CheckError(f"{path} holds no capacitor on {net}")
        rows.append([(net, totals[net], couplings.get(tuple(sorted((net, "B"))), 0.0))
                     for net in (first, second)])
    return rows


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

def span(drawn):
    values = [value for finger in drawn for value in (finger.sa, finger.sb)]
    return f"sa and sb {min(values) / NM_PER_UM:g} to {max(values) / NM_PER_UM:g} um"


def check_sa(cell, gds, run):
    """Simulated offset or worst ratio error of one cell; returns (text, ok) rows."""
    path = Path(gds) / f"{cell.name}.gds"
    drawn, dummies = fingers(cell, path)
    model, polarity = device(cell)
    library = model_library()
    folder = Path(run) / cell.name
    between = separators(cell, path)
    about = (f"({len(drawn)} fingers, {dummies} dummies"
             + (f", {between} of them between devices" if between else "") + f", {span(drawn)})")

    if kind(cell) == "pair":
        log = run_ngspice(pair_deck(cell.name, model, polarity, drawn, library), folder)
        offset = pair_offset(log)
        return [(f"offset_mv = {offset:.4f} {about}", offset_ok(offset))]

    counts = Counter(finger.label for finger in drawn)
    outputs = [f"D{k}" for k in range(len(counts))]
    log = run_ngspice(mirror_deck(cell.name, model, polarity, drawn, library), folder)
    currents = mirror_currents(log, len(outputs))
    errors = ratio_errors(currents, [counts[label] for label in outputs])
    rows = [(f"{label} error_pct = {error:.4f} ({currents[k + 1]:.4f} uA against "
             f"{currents[0]:.4f} uA)", ratio_ok(error))
            for k, (label, error) in enumerate(zip(outputs[1:], errors))]
    error, index = worst(errors)
    rows.append((f"worst error_pct = {error:.4f} at {outputs[index + 1]} {about}",
                 ratio_ok(error)))
    return rows


def check_caps(cell, netlists):
    rows = []
    for (first, a, a_b), (second, b, b_b) in caps_figures(Path(netlists) / f"{cell.name}.spice"):
        rows.append((f"{first} {a:.3f} fF ({a_b:.3f} to B), {second} {b:.3f} fF "
                     f"({b_b:.3f} to B), {100 * spread(a, b):.1f}% apart", caps_ok(a, b)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyara.checks.layout_effects")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--netlists", default="build/signoff/primitives/netlists",
                        help="folder of the extracted CELL.spice")
    parser.add_argument("--run", default="build/checks/layout_effects",
                        help="run folders, one for each cell")
    parser.add_argument("--cell", action="append", default=[],
                        help="a catalogued pair or mirror row; every one by default")
    parser.add_argument("--part", choices=("sa", "caps", "all"), default="all")
    args = parser.parse_args(argv)

    try:
        cells = selected(args.cell)
    except CheckError as error:
        print(f"layout_effects: FAIL: {error}", file=sys.stderr)
        return 1

    figures, past, broken = 0, 0, []
    for cell in cells:
        parts = []
        if args.part in ("sa", "all"):
            parts.append(lambda: check_sa(cell, args.gds, args.run))
        if args.part in ("caps", "all") and kind(cell) == "pair":
            parts.append(lambda: check_caps(cell, args.netlists))
        for part in parts:
            try:
                rows = part()
            except CheckError as error:
                print(f"{cell.name}: FAIL: {error}", file=sys.stderr)
                broken.append(cell.name)
                continue
            for text, ok in rows:
                print(f"{cell.name}: {text}  {'ok' if ok else 'FAIL'}")
                figures += 1
                past += not ok

    if broken:
        print(f"layout_effects: FAIL: {len(broken)} check(s) could not run "
              f"({', '.join(dict.fromkeys(broken))}); {past} of {figures} figures past "
              "their limits", file=sys.stderr)
        return 1
    if not figures:
        print(f"layout_effects: FAIL: no figure to check among {len(cells)} cells "
              f"for part {args.part}", file=sys.stderr)
        return 1
    if past:
        print(f"layout_effects: FAIL: {past} of {figures} figures past their limits "
              f"(offset {OFFSET_LIMIT_MV} mV, ratio {RATIO_LIMIT_PCT}%, caps "
              f"{CAP_SPREAD:.0%})", file=sys.stderr)
        return 1
    print(f"layout_effects: PASS, {len(cells)} cells, {figures} figures within limits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
