# ---------------------------------------------------------------------------
# diffusion_resistor.py   Serpentine n-diffusion resistor with dummies
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from nyara.cell import Cell
from nyara.devices import check_count, lookup
from nyara.geometry import NM_PER_UM, Rect, bounding, draw_cuts, size_tag, snap_down, to_nm, um
from nyara.netlist import Instance
from nyara.primitives.fingers import (DIFF_TO_LICON, LI_END, LICON, LICON_SPACE, M1_SIDE, MCON,
                                      ring_opening, tie_to_ring)
from nyara.primitives.tap_ring import draw_ring
from nyara.routing import via_stack
from nyara.rules import rule

DEVICE = "sky130_fd_pr__res_generic_nd"
PORTS = ("A", "B", "SUB")

# The kit's own generator draws no body narrower or shorter than this
WIDTH_MIN = 420
LENGTH_MIN = 2100

STRIP_SPACE = rule("difftap.3")
CONTACT_ROWS = 2
CONTACT_SPAN = CONTACT_ROWS * LICON + (CONTACT_ROWS - 1) * LICON_SPACE

# The first contact row keeps 0.285 um of plain diffusion from the body, as
# the kit's generator draws it (0.37 um to the contact's centre).
END_GAP = 370 - LICON // 2
HEAD = END_GAP + CONTACT_SPAN + DIFF_TO_LICON        # diffusion beyond the body at each end

# The n-diffusion keeps the thin-oxide MOS's clearance to its ring
RING_CLEARANCE = lookup("nfet_01v8_lvt").diff_to_tap


@dataclass(frozen=True)
class ResistorSize:
    """Checked parameters, lengths in nm."""
    w: int                    # segment width
    l: int                    # body length of each segment
    segments: int
    dummies: int              # a side


def check(w, l, segments, dummies):
    """Refuse bad parameters before anything is drawn; returns the checked size."""
    w_nm = to_nm(w, "segment width w")
    l_nm = to_nm(l, "segment length l")
    if w_nm < WIDTH_MIN:
        raise ValueError(f"segment width w = {w} um is below the {WIDTH_MIN / NM_PER_UM} um "
                         f"minimum of {DEVICE}")
    if l_nm < LENGTH_MIN:
        raise ValueError(f"segment length l = {l} um is below the {LENGTH_MIN / NM_PER_UM} um "
                         f"minimum of {DEVICE}")
    check_count("segments", segments, 1)
    check_count("dummies", dummies, 0)
    return ResistorSize(w=w_nm, l=l_nm, segments=segments, dummies=dummies)


def resistor_name(size):
    return (f"diffres_w{size_tag(size.w)}_l{size_tag(size.l)}_s{size.segments}"
            f"_d{size.dummies}")


def diffusion_resistor(w=0.5, l=50.5, segments=8, dummies=1, name=None):
    """Segments of sky130_fd_pr__res_generic_nd in series, in their own p-tap ring.

    w is the segment width and l the body length of each segment, in um.
    Segments stand side by side and are joined on met1 at alternate ends, A
    on the first and B on the last. Beyond each end of the row stand
    `dummies` strips of the same size, both ends tied to the ring. Ports are
    A, B and SUB.
    """
    size = check(w, l, segments, dummies)
    cell = Cell(name or resistor_name(size),
                about=f"{DEVICE} {segments} x {w} / {l} um in series, {dummies} dummies a side")
    draw_resistor(cell, size)
    cell.port_order, cell.instances = resistor_netlist(size)
    return cell


def resistor_netlist(size):
    """One kit device per segment, A to B through n1 to n(segments - 1); dummies are left out."""
    nets = ["A"] + [f"n{k}" for k in range(1, size.segments)] + ["B"]
    instances = [Instance(f"r{k}", DEVICE, (nets[k], nets[k + 1], "SUB"),
                          {"w": um(size.w), "l": um(size.l)})
                 for k in range(size.segments)]
    return list(PORTS), instances


def draw_head(cell, x0, w, y_near, downward, strapped=True):
    """Contacts and li1 at one end of a strip, and mcons up to met1 if strapped.

    y_near is the body's edge; the head grows away from it, downward or
    upward. Returns the li1 and the met1 pad over the mcons, or None.
    """
    if downward:
        rows = Rect(x0, y_near - END_GAP - CONTACT_SPAN, x0 + w, y_near - END_GAP)
    else:
        rows = Rect(x0, y_near + END_GAP, x0 + w, y_near + END_GAP + CONTACT_SPAN)
    licons = bounding(draw_cuts(cell, "licon", rows, LICON, LICON_SPACE, (DIFF_TO_LICON, 0)))
    li = cell.add("li1", Rect(licons.x0, licons.y0 - LI_END, licons.x1, licons.y1 + LI_END))
    if not strapped:
        return li, None

    # An odd count of grid steps across the strip leaves no grid line at its
    # centre, so the mcons sit 2.5 nm left of it.
    mx = x0 + snap_down((w - MCON) // 2)
    stack = via_stack(cell, Rect(mx, li.y0 + M1_SIDE, mx + MCON, li.y1 - M1_SIDE), "li1", "met1",
                      along="y")
    return li, stack.pads["met1"]


def draw_resistor(cell, size):
    """Strips left to right: dummies, segments 0 to n - 1, dummies.

    Segment k enters at its bottom for even k and at its top for odd k.
    """
    strips = size.segments + 2 * size.dummies
    pitch = size.w + STRIP_SPACE

    # diffusion, body marker and both heads of every strip
    first = size.dummies
    last = first + size.segments - 1
    bottoms, tops, diffusions = [], [], []
    for j in range(strips):
        x0 = j * pitch
        active = first <= j <= last
        diffusions.append(cell.add("diff", Rect(x0, -HEAD, x0 + size.w, size.l + HEAD)))
        cell.add("diffres", Rect(x0, 0, x0 + size.w, size.l))
        bottoms.append(draw_head(cell, x0, size.w, 0, True, active))
        tops.append(draw_head(cell, x0, size.w, size.l, False, active))
    diff_box = bounding(diffusions)
    cell.add("nsdm", diff_box.grow(rule("nsd.5a")))

    # series joins on met1 at alternate ends
    for k in range(size.segments - 1):
        heads = tops if k % 2 == 0 else bottoms
        left, right = heads[first + k][1], heads[first + k + 1][1]
        cell.add("met1", Rect(left.x0, left.y0, right.x1, left.y1))
    cell.add_port("A", "inout", "met1", bottoms[first][1])
    cell.add_port("B", "inout", "met1", (bottoms if size.segments % 2 == 0 else tops)[last][1])

    # ring, then the dummies' heads tied to it in li1
    ring = draw_ring(cell, ring_opening(cell, diff_box, RING_CLEARANCE, LICON), "ptap", LICON)
    dummies = list(range(first)) + list(range(last + 1, strips))
    ties = [(bottoms[j][0], "below", bottoms[j][0].x0) for j in dummies]
    ties += [(tops[j][0], "above", tops[j][0].x0) for j in dummies]
    tie_to_ring(cell, ring, ties)
    cell.add_port("SUB", "inout", "met1", ring.met1_bottom)
    cell.to_origin()
