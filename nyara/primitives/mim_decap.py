# ---------------------------------------------------------------------------
# mim_decap.py   Abuttable MiM decoupling tile and its arrays
# ---------------------------------------------------------------------------

from nyara.cell import Cell
from nyara.geometry import Rect, draw_cuts, size_tag, to_nm, um
from nyara.netlist import Instance
from nyara.rules import rule

DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# The 8 um floor keeps the density row met with margin at cap low; the kit's
# own generator draws no plate over 30 um.
PLATE_MIN = 8000
PLATE_MAX = 30000

CAPM_SPACE = rule("capm.2a")
EDGE = CAPM_SPACE // 2

# Unrelated met3 keeps capm.11 from the plate, which is this far outside the
# tile's boundary.
MET3_KEEPOUT = rule("capm.11") - EDGE

VIA3 = rule("via3.1")
VIA3_SPACE = rule("via3.2")
CAPM_OVER_VIA3 = rule("capm.4")
M4_OVER_VIA3 = rule("m4.3")


def check(width, length, columns, rows):
    """Refuse bad parameters before anything is drawn; returns nm values."""
    sizes = []
    for label, value in (("plate width", width), ("plate length", length)):
        nm = to_nm(value, label)
        if nm < PLATE_MIN:
            raise ValueError(f"{label} = {value} um is below the {PLATE_MIN / 1000} um minimum, "
                             "which keeps the decap density row met at cap low")
        if nm > PLATE_MAX:
            raise ValueError(f"{label} = {value} um is above the {PLATE_MAX / 1000} um maximum "
                             f"that the kit draws for {DEVICE}")
        sizes.append(nm)
    for label, value in (("columns", columns), ("rows", rows)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{label} = {value!r} must be a whole number of at least 1")
    return sizes


def tile_name(width_nm, length_nm):
    return f"mim_decap_w{size_tag(width_nm)}_l{size_tag(length_nm)}"


def mim_decap(width=8.0, length=8.0, columns=1, rows=1, name=None):
    """A MiM decap tile, or an abutted array of tiles sharing one met3 plate.

    width and length are the capm plate in um. A tile's boundary is its pitch,
    the plate plus capm.2a, with met3 filling it so that neighbours merge.
    Ports are TOP (met4) and BOT (met3).
    """
    width_nm, length_nm = check(width, length, columns, rows)
    single = columns == 1 and rows == 1
    tile = draw_tile(width_nm, length_nm, name if single else None)
    if single:
        return tile
    return draw_array(tile, columns, rows, name)


def draw_tile(width_nm, length_nm, name=None):
    cell = Cell(name or tile_name(width_nm, length_nm),
                about=f"{DEVICE} tile, {um(width_nm):g} x {um(length_nm):g} um plate")
    pitch_x, pitch_y = width_nm + CAPM_SPACE, length_nm + CAPM_SPACE

    # bottom plate to the boundary, top plate centred
    cell.add("met3", Rect(0, 0, pitch_x, pitch_y))
    plate = cell.add("capm", Rect(EDGE, EDGE, EDGE + width_nm, EDGE + length_nm))

    # via3 field over the whole plate
    draw_cuts(cell, "via3", plate, VIA3, VIA3_SPACE, CAPM_OVER_VIA3)
    top = plate.grow(M4_OVER_VIA3 - CAPM_OVER_VIA3)

    # BOT is labelled on the met3 margin, clear of the plate
    cell.add_port("TOP", "inout", "met4", top)
    cell.add_port("BOT", "inout", "met3", Rect(0, 0, pitch_x, EDGE))
    cell.port_order = ["TOP", "BOT"]
    cell.instances = [Instance("C1", DEVICE, ("TOP", "BOT"),
                               {"W": um(width_nm), "L": um(length_nm)})]
    return cell


def draw_array(tile, columns, rows, name=None):
    box = tile.bbox()
    pitch_x, pitch_y = box.width, box.height
    cell = Cell(name or f"{tile.name}_{columns}x{rows}",
                about=f"{columns} x {rows} array of {tile.name}")
    for i in range(columns):
        for j in range(rows):
            cell.place(tile, i * pitch_x, j * pitch_y)

    # one met4 sheet joins the top plates across the capm gaps
    top = tile.port("TOP").rect
    sheet = Rect(top.x0, top.y0, top.x1 + (columns - 1) * pitch_x, top.y1 + (rows - 1) * pitch_y)
    cell.add_port("TOP", "inout", "met4", sheet)
    cell.add_port("BOT", "inout", "met3", Rect(0, 0, columns * pitch_x, EDGE))
    cell.port_order = ["TOP", "BOT"]
    cell.instances = [Instance(f"C{k + 1}", tile.name, ("TOP", "BOT"))
                      for k in range(columns * rows)]
    return cell
