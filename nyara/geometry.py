# ---------------------------------------------------------------------------
# geometry.py   Integer-nanometre rectangles on the manufacturing grid
# ---------------------------------------------------------------------------

from dataclasses import dataclass

GRID = 5            # nm, SKY130 manufacturing grid
NM_PER_UM = 1000


def to_nm(value_um, name="value"):
    """Microns to integer nanometres, refusing anything off the 5 nm grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise ValueError(f"{name} must be a number of microns, got {value_um!r}")
    nm = value_um * NM_PER_UM
    whole = round(nm)
    if abs(nm - whole) > 1e-6 or whole % GRID:
        raise ValueError(f"{name} = {value_um} um is off the {GRID} nm grid")
    return whole


def snap_down(value):
    return (value // GRID) * GRID


def snap_up(value):
    return -((-value) // GRID) * GRID


def um(value_nm):
    return value_nm / NM_PER_UM


def size_tag(value_nm):
    """A size for a cell name: 1000 nm reads 1p0, 350 nm reads 0p35."""
    whole, frac = divmod(value_nm, NM_PER_UM)
    return f"{whole}p{str(frac).rjust(3, '0').rstrip('0') or '0'}"


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if not isinstance(value, int):
                raise TypeError(f"rectangle coordinates are integer nm, got {value!r}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def center(self):
        return (self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other):
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and self.x1 >= other.x1 and self.y1 >= other.y1)

    def on_grid(self):
        return all(v % GRID == 0 for v in (self.x0, self.y0, self.x1, self.y1))


def bounding(rects):
    rects = list(rects)
    if not rects:
        raise ValueError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def cut_array(span0, span1, size, space, margin):
    """Start coordinates of evenly packed cuts inside [span0, span1], on grid."""
    room = span1 - span0 - 2 * margin
    if room < size:
        return []
    count = (room - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = span0 + margin + snap_down((room - used) // 2)
    return [start + i * (size + space) for i in range(count)]


def draw_cuts(cell, layer, area, size, space, margin, optional=False):
    """Square cuts packed and centred inside `area`, drawn on `layer`; returns them, rows first.

    margin is the enclosure on every side, or an (x, y) pair. An area too small
    for one cut is refused unless optional.
    """
    margin_x, margin_y = margin if isinstance(margin, tuple) else (margin, margin)
    cuts = [cell.add(layer, Rect(x, y, x + size, y + size))
            for y in cut_array(area.y0, area.y1, size, space, margin_y)
            for x in cut_array(area.x0, area.x1, size, space, margin_x)]
    if not cuts and not optional:
        raise ValueError(f"{cell.name}: no {layer} cut of {size} nm fits in {area} "
                         f"with a margin of {margin} nm")
    return cuts
