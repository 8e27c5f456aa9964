# ---------------------------------------------------------------------------
# diff_pair.py   Common-centroid differential pair with dummies
# ---------------------------------------------------------------------------

from nyara.cell import Cell
from nyara.geometry import Rect, bounding, size_tag, snap_down
from nyara.netlist import Instance
from nyara.primitives.fingers import (LICON, M1_SIDE, MCON, VIA, VIA_LAND_HEIGHT,
                                      VIA_LAND_WIDTH, FingerRow, body_ring)
from nyara.primitives.mos import check
from nyara.primitives.tap_ring import WELL_RING_MIN
from nyara.rules import rule

# pattern name: rows, each repeated to fill the fingers
PATTERNS = {
    "ABBA": ("ABBA",),
    "ABBA/BAAB": ("ABBA", "BAAB"),
}
STRAP_REACH = 50              # source straps beyond the diffusion, under m1.2 from the gate pads
BUS_GAP = 200                 # drain buses beyond the gate bars
DEVICES = {"A": ("D1", "G1"), "B": ("D2", "G2")}
VIA2 = rule("via2.1a")


def check_pattern(pattern, fingers):
    if pattern not in PATTERNS:
        raise ValueError(f"pattern '{pattern}' is not one of {', '.join(PATTERNS)}")
    rows = PATTERNS[pattern]
    per_row = len(rows[0]) // 2 * len(rows)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < per_row \
            or fingers % per_row:
        raise ValueError(f"fingers = {fingers!r} per side does not fit pattern {pattern}, "
                         f"which needs a multiple of {per_row}")
    return [row * (fingers // per_row) for row in rows]


def regions(sequence):
    """Net of each region of a finger sequence: drains at the ends, sources between devices."""
    nets = []
    for k in range(len(sequence) + 1):
        if k % 2:
            nets.append("S")
            continue
        sides = {sequence[i] for i in (k - 1, k) if 0 <= i < len(sequence)}
        if len(sides) != 1:
            raise ValueError(f"finger order {sequence} puts a drain between two devices")
        nets.append(DEVICES[sides.pop()][0])
    return nets


def pair_name(spec, w_nm, l_nm, fingers, pattern, dummies):
    tag = pattern.replace("/", "_").lower()
    return f"pair_{spec.short}_w{size_tag(w_nm)}_l{size_tag(l_nm)}_f{fingers}_{tag}_d{dummies}"


def diff_pair(device="nfet_01v8_lvt", w=1.0, l=0.5, fingers=2, pattern="ABBA", dummies=1,
              sd_columns=1, bus=0.4, ring_width=None, deep_nwell=False,
              well_ring=WELL_RING_MIN / 1000, name=None):
    """Devices A and B of `fingers` fingers each, in a common-centroid order.

    A drains to D1 with gate G1, B to D2 with gate G2, both sources on S.
    Pattern ABBA is one row; ABBA/BAAB is ABBA over BAAB.
    """
    spec, w_nm, l_nm, bus_nm, ring_nm, well_nm = check(
        device, w, l, fingers, dummies, sd_columns, bus, ring_width, deep_nwell, well_ring)
    if spec.thick:
        raise ValueError(f"device {spec.name} is not drawn as a pair; use an lvt device")
    rows = check_pattern(pattern, fingers)
    cell = Cell(name or pair_name(spec, w_nm, l_nm, fingers, pattern, dummies),
                about=f"{spec.name} pair, {fingers} fingers a side, {pattern}")
    draw = draw_one_row if len(rows) == 1 else draw_two_rows
    nets, gates, diff_box, ties_down, ties_up = draw(cell, spec, w_nm, l_nm, rows, dummies,
                                                     sd_columns, bus_nm)

    ring, well = body_ring(cell, spec, diff_box, ring_nm, well_nm if deep_nwell else None)
    for tie in ties_down:
        cell.add("li1", Rect(tie.x0, ring.outer.y0, tie.x0 + LICON, tie.y1))
    for tie in ties_up:
        cell.add("li1", Rect(tie.x0, tie.y0, tie.x0 + LICON, ring.outer.y1))
    for net in ("D1", "D2", "G1", "G2", "S"):
        layer, rect = nets[net]
        cell.add_port(net, "input" if net.startswith("G") else "inout", layer, rect)
    cell.add_port("B", "inout", "met1", ring.met1_bottom)
    if well:
        cell.add_port("NW", "inout", "met1", well.tap.met1_bottom)
    cell.gates = gates
    cell.to_origin()
    cell.port_order, cell.instances = pair_netlist(spec, w_nm, l_nm, fingers, deep_nwell)
    return cell


def draw_one_row(cell, spec, w_nm, l_nm, rows, dummies, sd_columns, bus_nm):
    row, straps = draw_pair_row(cell, spec, w_nm, l_nm, rows[0], dummies, sd_columns, bus_nm)
    row.draw_dummies()
    row.draw_marks()
    nets = {net: ("met1" if net.startswith("D") else "met2", rect) for net, rect in straps.items()}
    gates = list(zip(rows[0], row.gate_rects[:len(rows[0])], strict=True))
    return nets, gates, bounding(row.islands), row.ties, []


def draw_two_rows(cell, spec, w_nm, l_nm, rows, dummies, sd_columns, bus_nm):
    """ABBA below, BAAB mirrored above it; the rows share the D1 bus between them."""
    lower, low = draw_pair_row(cell, spec, w_nm, l_nm, rows[0], dummies, sd_columns, bus_nm)
    lower.draw_dummies()
    lower.draw_marks()

    # upper row drawn apart, then mirrored onto the lower row's D1 bus
    scratch = Cell(cell.name + "_upper")
    upper, high = draw_pair_row(scratch, spec, w_nm, l_nm, rows[1], dummies, sd_columns, bus_nm)
    upper.draw_dummies()
    upper.draw_marks()
    axis = 2 * low["D1"].y0 + bus_nm
    for layer, rect in scratch.shapes:
        cell.add(layer, mirror(rect, axis))
    high = {net: mirror(rect, axis) for net, rect in high.items()}

    # G1 bars joined on met2 at the left, G2 bars at the right
    space = rule("m2.2")
    left = min(low["S"].x0, low["G2"].x0) - space - VIA_LAND_WIDTH
    right = max(low["S"].x1, low["G1"].x1) + space + VIA_LAND_WIDTH
    g1 = Rect(left, low["G1"].y0, left + VIA_LAND_WIDTH, high["G1"].y1)
    g2 = Rect(right - VIA_LAND_WIDTH, low["G2"].y0, right, high["G2"].y1)
    for rect in (g1, g2, Rect(left, low["G1"].y0, low["G1"].x0 + VIA_LAND_WIDTH, low["G1"].y1),
                 Rect(left, high["G1"].y0, high["G1"].x0 + VIA_LAND_WIDTH, high["G1"].y1),
                 Rect(low["G2"].x1 - VIA_LAND_WIDTH, low["G2"].y0, right, low["G2"].y1),
                 Rect(high["G2"].x1 - VIA_LAND_WIDTH, high["G2"].y0, right, high["G2"].y1)):
        cell.add("met2", rect)

    # D2 buses joined on met1 beyond the right end of the D1 bus
    d2_x0 = max(low["D1"].x1, low["D2"].x1) + rule("m1.2") + STRAP_REACH
    d2 = Rect(d2_x0, low["D2"].y0, d2_x0 + bus_nm, high["D2"].y1)
    for rect in (d2, Rect(low["D2"].x0, low["D2"].y0, d2.x1, low["D2"].y1),
                 Rect(high["D2"].x0, high["D2"].y0, d2.x1, high["D2"].y1)):
        cell.add("met1", rect)

    # S bars joined on met3 through via2 at their left ends
    x = low["S"].x0 + rule("via2.5")
    cuts = [bar.y0 + (bar.height - VIA2) // 2 for bar in (low["S"], high["S"])]
    for y in cuts:
        cell.add("via2", Rect(x, y, x + VIA2, y + VIA2))
    s = Rect(x - rule("m3.4"), cuts[0] - rule("m3.4"), x + VIA2 + rule("m3.4"),
             cuts[1] + VIA2 + rule("m3.4"))
    cell.add("met3", s)

    nets = {"D1": ("met1", low["D1"]), "D2": ("met1", d2), "G1": ("met2", g1),
            "G2": ("met2", g2), "S": ("met3", s)}
    gates = list(zip(rows[0], lower.gate_rects[:len(rows[0])], strict=True)) + \
        [(label, mirror(rect, axis))
         for label, rect in zip(rows[1], upper.gate_rects[:len(rows[1])], strict=True)]
    diff_box = bounding(lower.islands + [mirror(island, axis) for island in upper.islands])
    return nets, gates, diff_box, lower.ties, [mirror(tie, axis) for tie in upper.ties]


def mirror(rect, axis):
    """The rectangle mirrored about the horizontal line y = axis / 2."""
    return Rect(rect.x0, axis - rect.y1, rect.x1, axis - rect.y0)


def pair_netlist(spec, w_nm, l_nm, fingers, deep_nwell=False):
    """Two kit devices of `fingers` fingers each; dummies are left out."""
    size = {"W": w_nm * fingers / 1000, "L": l_nm / 1000, "nf": fingers}
    instances = [Instance("MA", spec.name, ("D1", "G1", "S", "B"), dict(size)),
                 Instance("MB", spec.name, ("D2", "G2", "S", "B"), dict(size))]
    ports = ["D1", "D2", "G1", "G2", "S", "B"]
    return ports + (["NW"] if deep_nwell else []), instances


def draw_pair_row(cell, spec, w_nm, l_nm, sequence, dummies, sd_columns, bus_nm):
    """One row of the pair; returns the FingerRow and the rectangle of each net's strap."""
    row = FingerRow(cell, spec, w_nm, l_nm, len(sequence), dummies, sd_columns)
    nets = regions(sequence)
    columns = [row.region(k) for k in range(len(nets))]
    for x in columns:
        row.mcons(x)
    heads = {"A": [], "B": []}
    for k, label in enumerate(sequence):
        heads[label].append(row.gate(k, below=(label == "B")))
    sources = [x for x, net in zip(columns, nets) if net == "S"]

    # gate rows: li bar over the heads, met1 pads over the sources, a met2 bar
    bars = {}
    for label, below in (("A", False), ("B", True)):
        y = row.gate_row(heads[label], below)
        x0 = min(heads[label] + sources)
        x1 = max(heads[label] + sources) + LICON
        cell.add("li1", Rect(x0 - rule("li.5"), y, x1 + rule("li.5"), y + LICON))
        pad_y0 = y - M1_SIDE if not below else y + LICON + M1_SIDE - VIA_LAND_HEIGHT
        for x in sources:
            cell.add("mcon", Rect(x, y, x + MCON, y + MCON))
            land = row.via_landing(x, pad_y0 + rule("via.5a"))
            cell.add("met1", land)
        bar = Rect(x0 - VIA_LAND_WIDTH, pad_y0, x1 + VIA_LAND_WIDTH, pad_y0 + VIA_LAND_HEIGHT)
        cell.add("met2", bar)
        bars[DEVICES[label][1]] = bar

    # sources: straps over the diffusion to a met2 bar across its middle
    middle = snap_down(w_nm // 2) - VIA // 2
    for x in sources:
        cell.add("met1", Rect(x + MCON // 2 - VIA_LAND_WIDTH // 2, -STRAP_REACH,
                              x + MCON // 2 + VIA_LAND_WIDTH // 2, w_nm + STRAP_REACH))
        row.via_landing(x, middle)
    source_bar = Rect(min(sources) - VIA_LAND_WIDTH, middle - rule("via.5a"),
                      max(sources) + MCON + VIA_LAND_WIDTH, middle + VIA + rule("via.5a"))
    cell.add("met2", source_bar)

    # drains: D1 up past the A gate bar, D2 down past the B gate bar
    top = bars["G1"].y1 + BUS_GAP
    bottom = bars["G2"].y0 - BUS_GAP
    drains = {"D1": [], "D2": []}
    for x, net in zip(columns, nets):
        if net != "S":
            drains[net].append(x)
    buses = {}
    for net, xs in drains.items():
        x0, x1 = min(xs) - M1_SIDE, max(xs) + MCON + M1_SIDE
        buses[net] = (Rect(x0, top, x1, top + bus_nm) if net == "D1"
                      else Rect(x0, bottom - bus_nm, x1, bottom))
        cell.add("met1", buses[net])
        for x in xs:
            if net == "D1":
                cell.add("met1", Rect(x - M1_SIDE, row.strap_bottom, x + MCON + M1_SIDE, top))
            else:
                cell.add("met1", Rect(x - M1_SIDE, bottom, x + MCON + M1_SIDE, row.strap_top))

    return row, {**buses, **bars, "S": source_bar}
