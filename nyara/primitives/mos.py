# ---------------------------------------------------------------------------
# mos.py   Multi-finger MOS with dummies and its own body ring
# ---------------------------------------------------------------------------

from nyara.cell import Cell
from nyara.devices import lookup
from nyara.geometry import Rect, size_tag, snap_up, to_nm
from nyara.netlist import mos_instance
from nyara.primitives.fingers import LI_END, LICON, M1_END, M1_SIDE, M1_WIDTH, MCON, FingerRow
from nyara.primitives.tap_ring import WELL_RING_MIN, check_ring
from nyara.rules import rule

SOURCE_BUS_GAP = 200          # source bus below the diffusion
DRAIN_BUS_GAP = 150           # drain bus above the gate pad, beyond m1.2
STACK_GAP = 200               # between stacked met2 drain buses
MAX_COLUMNS = 4
BUS = 400                     # default source and drain bus width


def check(device, w, l, fingers, dummies, sd_columns, bus, ring_width, deep_nwell, well_ring):
    """Refuse bad parameters before anything is drawn; returns nm values."""
    spec = lookup(device)
    w_nm = to_nm(w, "finger width w")
    l_nm = to_nm(l, "gate length l")
    bus_nm = to_nm(bus, "bus width")
    ring_nm = spec.tap_width if ring_width is None else to_nm(ring_width, "ring width")
    well_nm = to_nm(well_ring, "n-well ring width")
    if deep_nwell and spec.polarity != "n":
        raise ValueError(f"deep_nwell isolates a p-well, so it needs an n-channel device, not {spec.name}")
    check_ring(spec.tap_kind, ring_nm, deep_nwell, well_nm)
    if w_nm < spec.w_min:
        raise ValueError(f"finger width w = {w} um is below the {spec.w_min / 1000} um "
                         f"minimum of {spec.name}")
    if l_nm < spec.l_min:
        raise ValueError(f"gate length l = {l} um is below the {spec.l_min / 1000} um "
                         f"minimum of {spec.name}")
    if spec.l_max is not None and l_nm > spec.l_max:
        raise ValueError(f"gate length l = {l} um is above the {spec.l_max / 1000} um maximum "
                         f"of {spec.name}, the longest its model covers")
    for label, value, least in (("fingers", fingers, 1), ("dummies", dummies, 0),
                                ("sd_columns", sd_columns, 1)):
        if isinstance(value, bool) or not isinstance(value, int) or value < least:
            raise ValueError(f"{label} = {value!r} must be a whole number of at least {least}")
    if sd_columns > MAX_COLUMNS:
        raise ValueError(f"sd_columns = {sd_columns} is above the {MAX_COLUMNS} columns drawn")
    if bus_nm < M1_WIDTH:
        raise ValueError(f"bus width = {bus} um is below the {M1_WIDTH / 1000} um strap width")
    return spec, w_nm, l_nm, bus_nm, ring_nm, well_nm


def option_tags(spec, sd_columns=1, bus_nm=BUS, ring_nm=None, well_nm=None):
    """Cell-name suffixes of the options; defaults leave no mark."""
    tags = ""
    if sd_columns > 1:
        tags += f"_c{sd_columns}"
    if bus_nm != BUS:
        tags += f"_b{size_tag(bus_nm)}"
    if ring_nm is not None and ring_nm != spec.tap_width:
        tags += f"_r{size_tag(ring_nm)}"
    if well_nm is not None:
        tags += "_dnw" if well_nm == WELL_RING_MIN else f"_dnw{size_tag(well_nm)}"
    return tags


def mos_name(spec, w_nm, l_nm, fingers, dummies, sd_columns=1, ring_nm=None, well_nm=None,
             bus_nm=BUS):
    """Cell name from the parameters; defaults leave no mark."""
    return (f"mos_{spec.short}_w{size_tag(w_nm)}_l{size_tag(l_nm)}_f{fingers}_d{dummies}"
            + option_tags(spec, sd_columns, bus_nm, ring_nm, well_nm))


def mos(device="nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, dummies=1, sd_columns=1,
        bus=BUS / 1000, ring_width=None, deep_nwell=False, well_ring=WELL_RING_MIN / 1000,
        name=None):
    """A multi-finger MOS with met1 source and drain buses and its own tap ring.

    w is the finger width and l the gate length, both in um; the netlist gives
    W as the total width. Ports are D G S B, and NW with deep_nwell, which sets
    the p-well of an n-channel device in deep n-well under an n-well ring.
    """
    spec, w_nm, l_nm, bus_nm, ring_nm, well_nm = check(
        device, w, l, fingers, dummies, sd_columns, bus, ring_width, deep_nwell, well_ring)
    well_nm = well_nm if deep_nwell else None
    cell = Cell(name or mos_name(spec, w_nm, l_nm, fingers, dummies, sd_columns, ring_nm, well_nm,
                              bus_nm),
                about=f"{spec.name} {fingers} x {w} / {l} um, {dummies} dummies a side")
    draw_mos(cell, spec, w_nm, l_nm, fingers, dummies, sd_columns, bus_nm, ring_nm, well_nm)
    cell.port_order, cell.instances = mos_netlist(spec, w_nm, l_nm, fingers, deep_nwell)
    return cell


def mos_netlist(spec, w_nm, l_nm, fingers, deep_nwell=False):
    """The intended circuit: one kit device of total width W; dummies are left out."""
    device = mos_instance("M1", spec.name, ("D", "G", "S", "B"), w_nm, l_nm, fingers)
    return ["D", "G", "S", "B"] + (["NW"] if deep_nwell else []), [device]


def draw_mos(cell, spec, w_nm, l_nm, fingers, dummies, sd_columns, bus_nm, ring_nm,
             well_nm=None):
    """Draw a multi-finger device; region k is a source for even k, a drain for odd k."""
    row = FingerRow(cell, spec, w_nm, l_nm, fingers, dummies, sd_columns)
    columns = [row.region(k) for k in range(fingers + 1)]
    for x in columns:
        row.mcons(x)
    sources, drains = columns[0::2], columns[1::2]
    heads = [row.gate(k, below=False) for k in range(fingers)]

    # gate row: li bar and a met1 pad over the first source
    gate_y = row.gate_row(heads, below=False)
    cell.add("li1", Rect(sources[0], gate_y, heads[-1] + LICON + LI_END, gate_y + LICON))
    cell.add("mcon", Rect(sources[0], gate_y, sources[0] + MCON, gate_y + MCON))
    pad_x1 = sources[0] + MCON + M1_END
    pad_height = MCON + 2 * M1_SIDE
    pad_x0 = min(min(island.x0 for island in row.islands),
                 pad_x1 - snap_up(-(-rule("m1.6") // pad_height)))
    gate_pad = Rect(pad_x0, gate_y - M1_SIDE, pad_x1, gate_y + MCON + M1_SIDE)

    # source straps down to their bus
    source_bus = Rect(sources[0] - M1_SIDE, -SOURCE_BUS_GAP - bus_nm,
                      sources[-1] + MCON + M1_SIDE, -SOURCE_BUS_GAP)
    for x in sources:
        cell.add("met1", Rect(x - M1_SIDE, source_bus.y0, x + MCON + M1_SIDE, row.strap_top))

    # drain straps up to their bus
    drain_y0 = gate_pad.y1 + rule("m1.2") + DRAIN_BUS_GAP
    drain_bus = Rect(drains[0] - M1_SIDE, drain_y0, drains[-1] + MCON + M1_SIDE,
                     drain_y0 + bus_nm)
    for x in drains:
        cell.add("met1", Rect(x - M1_SIDE, row.strap_bottom, x + MCON + M1_SIDE, drain_bus.y1))

    row.draw_dummies()
    row.draw_marks()
    ring, well = row.draw_ring(ring_nm, well_nm)

    # ports
    cell.add_port("D", "inout", "met1", drain_bus)
    cell.add_port("G", "input", "met1", gate_pad)
    cell.add_port("S", "inout", "met1", source_bus)
    cell.add_port("B", "inout", "met1", ring.met1_bottom)
    if well:
        cell.add_port("NW", "inout", "met1", well.tap.met1_bottom)
    cell.to_origin()
