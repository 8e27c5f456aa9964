# ---------------------------------------------------------------------------
# tap_ring.py   Contacted p-tap and n-tap rings
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from nyara.geometry import GRID, Rect, cut_array
from nyara.rules import rule

LICON = rule("licon.1")
MCON = rule("ct.1")
LI_WIDTH = rule("li.1")
M1_OVER_MCON = rule("m1.4")


@dataclass(frozen=True)
class Ring:
    inner: Rect               # inner edge of the tap
    outer: Rect               # outer edge of the tap
    met1_bottom: Rect         # bottom side of the met1 ring, for the port
    met1_outer: Rect


def sides(inner, outer):
    """Bottom, top, left and right pieces of a ring between two rectangles."""
    return [Rect(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect(inner.x1, inner.y0, outer.x1, inner.y1)]


def draw_ring(cell, inner, kind, width):
    """Draw a contacted tap ring whose tap starts at `inner`; returns its Ring."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"ring kind '{kind}' is not ptap or ntap")
    if width < LICON or (width - LICON) % (2 * GRID):
        raise ValueError(f"ring width {width} nm cannot centre a {LICON} nm contact on the grid")
    outer = inner.grow(width)

    # tap and implant
    for piece in sides(inner, outer):
        cell.add("tap", piece)
    implant = "psdm" if kind == "ptap" else "nsdm"
    enclosure = rule("nsd.5a")
    for piece in sides(inner.grow(-enclosure), outer.grow(enclosure)):
        cell.add(implant, piece)

    # contacts on the centre line
    inset = (width - LICON) // 2
    li_outer = outer.grow(-inset)
    li_inner = li_outer.grow(-LI_WIDTH)
    for piece in sides(li_inner, li_outer):
        cell.add("li1", piece)
    _cuts(cell, "licon", li_inner, li_outer, LICON, rule("licon.2"), rule("licon.7"))

    m1_outer = li_outer.grow(M1_OVER_MCON)
    m1_inner = li_inner.grow(-M1_OVER_MCON)
    for piece in sides(m1_inner, m1_outer):
        cell.add("met1", piece)
    _cuts(cell, "mcon", li_inner, li_outer, MCON, rule("ct.2"), rule("m1.5"))

    bottom = Rect(m1_outer.x0, m1_outer.y0, m1_outer.x1, m1_inner.y0)
    return Ring(inner=inner, outer=outer, met1_bottom=bottom, met1_outer=m1_outer)


def _cuts(cell, layer, lane_inner, lane_outer, size, space, margin):
    """Cuts along the centre lane of a ring, rows first, then columns between them."""
    for y in (lane_outer.y0, lane_inner.y1):
        for x in cut_array(lane_outer.x0, lane_outer.x1, size, space, margin):
            cell.add(layer, Rect(x, y, x + size, y + size))
    for x in (lane_outer.x0, lane_inner.x1):
        for y in cut_array(lane_inner.y0, lane_inner.y1, size, space, space):
            cell.add(layer, Rect(x, y, x + size, y + size))
