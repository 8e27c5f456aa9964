# ---------------------------------------------------------------------------
# mos.py   Multi-finger MOS with dummies and its own body ring
# ---------------------------------------------------------------------------

from nyara.cell import Cell
from nyara.devices import lookup
from nyara.geometry import Rect, bounding, cut_array, size_tag, snap_down, snap_up, to_nm
from nyara.netlist import Instance
from nyara.primitives.tap_ring import WELL_RING_MIN, check_ring, draw_deep_nwell, draw_ring
from nyara.rules import rule

LICON = rule("licon.1")
LICON_SPACE = rule("licon.2")
MCON = rule("ct.1")
GATE_TO_LICON = 60            # licon.11 plus a grid step
DIFF_TO_LICON = rule("licon.5c")
LI_END = rule("li.5")
M1_SIDE = rule("m1.4")
M1_END = rule("m1.5")
M1_WIDTH = MCON + 2 * M1_SIDE
GATE_ROW = 235                # poly licon above the diffusion: licon.9 plus psd.5a
SOURCE_BUS_GAP = 200          # source bus below the diffusion
DRAIN_BUS_GAP = 150           # drain bus above the gate pad, beyond m1.2
LVID_OVER_GATE = 100
THICK_MARK = 185              # hvi around the ring, as the kit's generator draws it
MAX_COLUMNS = 4


def sd_width(columns):
    """Width of a source or drain region holding `columns` contact columns."""
    return 2 * GATE_TO_LICON + columns * LICON + (columns - 1) * LICON_SPACE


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


def mos_name(spec, w_nm, l_nm, fingers, dummies, sd_columns=1, ring_nm=None, well_nm=None):
    """Cell name from the parameters; defaults leave no mark."""
    name = f"mos_{spec.short}_w{size_tag(w_nm)}_l{size_tag(l_nm)}_f{fingers}_d{dummies}"
    if sd_columns > 1:
        name += f"_c{sd_columns}"
    if ring_nm is not None and ring_nm != spec.tap_width:
        name += f"_r{size_tag(ring_nm)}"
    if well_nm is not None:
        name += "_dnw" if well_nm == WELL_RING_MIN else f"_dnw{size_tag(well_nm)}"
    return name


def mos(device="nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, dummies=1, sd_columns=1,
        bus=0.4, ring_width=None, deep_nwell=False, well_ring=WELL_RING_MIN / 1000, name=None):
    """A multi-finger MOS with met1 source and drain buses and its own tap ring.

    w is the finger width and l the gate length, both in um; the netlist gives
    W as the total width. Ports are D G S B, and NW with deep_nwell, which sets
    the p-well of an n-channel device in deep n-well under an n-well ring.
    """
    spec, w_nm, l_nm, bus_nm, ring_nm, well_nm = check(
        device, w, l, fingers, dummies, sd_columns, bus, ring_width, deep_nwell, well_ring)
    well_nm = well_nm if deep_nwell else None
    cell = Cell(name or mos_name(spec, w_nm, l_nm, fingers, dummies, sd_columns, ring_nm, well_nm),
                about=f"{spec.name} {fingers} x {w} / {l} um, {dummies} dummies a side")
    draw_mos(cell, spec, w_nm, l_nm, fingers, dummies, sd_columns, bus_nm, ring_nm, well_nm)
    cell.port_order, cell.instances = mos_netlist(spec, w_nm, l_nm, fingers, deep_nwell)
    return cell


def mos_netlist(spec, w_nm, l_nm, fingers, deep_nwell=False):
    """The intended circuit: one kit device of total width W; dummies are left out."""
    device = Instance("M1", spec.name, ("D", "G", "S", "B"),
                      {"W": w_nm * fingers / 1000, "L": l_nm / 1000, "nf": fingers})
    return ["D", "G", "S", "B"] + (["NW"] if deep_nwell else []), [device]


def draw_mos(cell, spec, w_nm, l_nm, fingers, dummies, sd_columns, bus_nm, ring_nm, well_nm=None):
    sd = sd_width(sd_columns)
    pitch = l_nm + sd
    npc = rule("licon.15")

    # diffusion islands: left dummies, the device, right dummies
    main = Rect(0, 0, fingers * pitch + sd, w_nm)
    dummy_islands = []
    if dummies:
        span = dummies * pitch + sd
        dummy_islands = [Rect(-spec.diff_space - span, 0, -spec.diff_space, w_nm),
                         Rect(main.x1 + spec.diff_space, 0, main.x1 + spec.diff_space + span, w_nm)]
    islands = [main] + dummy_islands
    for island in islands:
        cell.add("diff", island)

    # contact rows shared by every source and drain region
    licon_y = cut_array(0, w_nm, LICON, LICON_SPACE, DIFF_TO_LICON)
    li_y0, li_y1 = licon_y[0] - LI_END, licon_y[-1] + LICON + LI_END
    mcon_y = cut_array(li_y0 + M1_SIDE, li_y1 - M1_SIDE, MCON, rule("ct.2"), 0)

    def region(x0, li_bottom=li_y0):
        """Contacts of one source or drain region; returns its mcon column x."""
        first = x0 + GATE_TO_LICON
        for j in range(sd_columns):
            x = first + j * (LICON + LICON_SPACE)
            for y in licon_y:
                cell.add("licon", Rect(x, y, x + LICON, y + LICON))
        last = first + (sd_columns - 1) * (LICON + LICON_SPACE) + LICON
        cell.add("li1", Rect(first, li_bottom, last, li_y1))
        return x0 + sd // 2 - MCON // 2

    def gate(x0, below):
        """Gate poly with its contact head above (or below) the diffusion."""
        lx = x0 + snap_down((l_nm - LICON) // 2)
        if below:
            ly = -GATE_ROW - LICON
            cell.add("poly", Rect(x0, ly - rule("licon.8a"), x0 + l_nm, w_nm + rule("poly.8")))
        else:
            ly = w_nm + GATE_ROW
            cell.add("poly", Rect(x0, -rule("poly.8"), x0 + l_nm, ly + LICON + rule("licon.8a")))
        cell.add("licon", Rect(lx, ly, lx + LICON, ly + LICON))
        return lx

    # device: region k is a source for even k and a drain for odd k
    columns = [region(k * pitch) for k in range(fingers + 1)]
    sources, drains = columns[0::2], columns[1::2]
    heads = [gate(k * pitch + sd, below=False) for k in range(fingers)]

    # gate row: npc, li bar and a met1 pad over the first source
    gate_y = w_nm + GATE_ROW
    cell.add("npc", Rect(heads[0] - npc, gate_y - npc, heads[-1] + LICON + npc,
                         gate_y + LICON + npc))
    cell.add("li1", Rect(sources[0], gate_y, heads[-1] + LICON + LI_END, gate_y + LICON))
    cell.add("mcon", Rect(sources[0], gate_y, sources[0] + MCON, gate_y + MCON))
    pad_x1 = sources[0] + MCON + M1_END
    pad_height = MCON + 2 * M1_SIDE
    pad_x0 = min(min(island.x0 for island in islands),
                 pad_x1 - snap_up(-(-rule("m1.6") // pad_height)))
    gate_pad = Rect(pad_x0, gate_y - M1_SIDE, pad_x1, gate_y + MCON + M1_SIDE)

    # source straps down to their bus, drain straps up to theirs
    strap_top = mcon_y[-1] + MCON + M1_END
    strap_bottom = mcon_y[0] - M1_END
    source_bus = Rect(sources[0] - M1_SIDE, -SOURCE_BUS_GAP - bus_nm,
                      sources[-1] + MCON + M1_SIDE, -SOURCE_BUS_GAP)
    drain_y0 = gate_pad.y1 + rule("m1.2") + DRAIN_BUS_GAP
    drain_bus = Rect(drains[0] - M1_SIDE, drain_y0, drains[-1] + MCON + M1_SIDE,
                     drain_y0 + bus_nm)
    for x in columns:
        for y in mcon_y:
            cell.add("mcon", Rect(x, y, x + MCON, y + MCON))
    for x in sources:
        cell.add("met1", Rect(x - M1_SIDE, source_bus.y0, x + MCON + M1_SIDE, strap_top))
    for x in drains:
        cell.add("met1", Rect(x - M1_SIDE, strap_bottom, x + MCON + M1_SIDE, drain_bus.y1))

    # dummies: every terminal on the body, tied in li1 below the diffusion
    tie_y = -GATE_ROW - LICON
    ties = []
    for island in dummy_islands:
        for k in range(dummies + 1):
            region(island.x0 + k * pitch, li_bottom=tie_y)
        dummy_heads = [gate(island.x0 + k * pitch + sd, below=True) for k in range(dummies)]
        cell.add("npc", Rect(dummy_heads[0] - npc, tie_y - npc,
                             dummy_heads[-1] + LICON + npc, tie_y + LICON + npc))
        tie = Rect(island.x0 + GATE_TO_LICON, tie_y, island.x1 - GATE_TO_LICON, tie_y + LICON)
        cell.add("li1", tie)
        ties.append(tie)

    # threshold, oxide and implant marks
    diff_box = bounding(islands)
    gate_box = Rect(diff_box.x0 + sd, 0, diff_box.x1 - sd, w_nm)
    cell.add(spec.implant, diff_box.grow(rule("nsd.5a")))
    if "lvtn" in spec.marks:
        cell.add("lvtn", gate_box.grow(rule("lvtn.4b")))
    if "lvid" in spec.marks:
        for island in islands:
            for k in range((island.width - sd) // pitch):
                x0 = island.x0 + k * pitch + sd
                cell.add("lvid", Rect(x0 - LVID_OVER_GATE, -LVID_OVER_GATE,
                                      x0 + l_nm + LVID_OVER_GATE, w_nm + LVID_OVER_GATE))
    if "hvntm" in spec.marks:
        cell.add("hvntm", diff_box.grow(rule("hvntm.3")))

    # body ring around everything drawn so far
    content = cell.bbox(("diff", "poly", "npc", "li1", "met1", "licon", "mcon"))
    room = rule("m1.2") + M1_SIDE + (ring_nm - LICON) // 2
    inner = Rect(snap_down(min(diff_box.x0 - spec.diff_to_tap, content.x0 - room)),
                 snap_down(min(diff_box.y0 - spec.diff_to_tap, content.y0 - room)),
                 snap_up(max(diff_box.x1 + spec.diff_to_tap, content.x1 + room)),
                 snap_up(max(diff_box.y1 + spec.diff_to_tap, content.y1 + room)))
    ring = draw_ring(cell, inner, spec.tap_kind, ring_nm)
    for tie in ties:
        cell.add("li1", Rect(tie.x0, ring.outer.y0, tie.x0 + LICON, tie.y1))
    if spec.well:
        cell.add(spec.well, ring.outer.grow(rule("difftap.10")))
    well = draw_deep_nwell(cell, ring.outer, well_nm) if well_nm else None
    if spec.thick:
        cell.add("hvi", (well.well_outer if well else ring.outer).grow(THICK_MARK))

    # ports on met1
    cell.add_port("D", "inout", "met1", drain_bus)
    cell.add_port("G", "input", "met1", gate_pad)
    cell.add_port("S", "inout", "met1", source_bus)
    cell.add_port("B", "inout", "met1", ring.met1_bottom)
    if well:
        cell.add_port("NW", "inout", "met1", well.tap.met1_bottom)
    cell.to_origin()
