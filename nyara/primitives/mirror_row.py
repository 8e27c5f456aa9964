# ---------------------------------------------------------------------------
# mirror_row.py   Ratioed current-mirror row with dummies
# ---------------------------------------------------------------------------

from nyara.cell import Cell
from nyara.geometry import size_tag
from nyara.netlist import Instance
from nyara.primitives.mos import check, draw_mos
from nyara.primitives.tap_ring import WELL_RING_MIN

UNIT_FINGERS = 2              # a unit is source, gate, drain, gate, source


def check_ratios(ratios):
    """Refuse a ratio list that cannot be drawn; returns it as a tuple."""
    if isinstance(ratios, str) or not hasattr(ratios, "__len__"):
        raise ValueError(f"ratios = {ratios!r} must be a list such as [1, 2, 4]")
    if len(ratios) < 2:
        raise ValueError(f"ratios = {list(ratios)} needs the reference and at least one output")
    for index, ratio in enumerate(ratios):
        if isinstance(ratio, bool) or not isinstance(ratio, int):
            raise ValueError(f"ratio {index} = {ratio!r} is not an integer")
        if ratio <= 0:
            raise ValueError(f"ratio {index} = {ratio} must be 1 or more")
    odd = [index for index, ratio in enumerate(ratios) if ratio % 2]
    if len(odd) > 1:
        raise ValueError(f"ratios {':'.join(map(str, ratios))} hold {len(odd)} odd entries; "
                         "only one can sit on the centre unit, so double them")
    return tuple(ratios)


def centroid_order(counts):
    """Device of each unit, every device placed in mirrored pairs about the centre.

    The one odd count takes the centre unit. Pairs are dealt from the centre
    outward, each to the device with the largest share of its pairs left.
    """
    total = sum(counts)
    order = [None] * total
    odd = [device for device, count in enumerate(counts) if count % 2]
    if odd:
        order[total // 2] = odd[0]
    pairs = [count // 2 for count in counts]
    left = list(pairs)
    for slot in range(total // 2 - 1, -1, -1):
        device = max((d for d in range(len(counts)) if left[d]),
                     key=lambda d: (left[d] / pairs[d], -d))
        order[slot] = order[total - 1 - slot] = device
        left[device] -= 1
    return order


def mirror_name(spec, w_nm, l_nm, ratios, dummies):
    return (f"mirror_{spec.short}_w{size_tag(w_nm)}_l{size_tag(l_nm)}_"
            f"r{'x'.join(map(str, ratios))}_d{dummies}")


def mirror_row(device="nfet_01v8_lvt", w=1.0, l=1.0, ratios=(2, 1, 2, 4), dummies=1,
               sd_columns=1, bus=0.4, ring_width=None, deep_nwell=False,
               well_ring=WELL_RING_MIN / 1000, name=None):
    """A reference and outputs of integer ratios on one row, with a common gate.

    Each ratio unit is two fingers of width w sharing a drain. Ports are G,
    D0 (the reference), D1 to Dn, S and B, and NW with deep_nwell.
    """
    ratios = check_ratios(ratios)
    units = sum(ratios)
    spec, w_nm, l_nm, bus_nm, ring_nm, well_nm = check(
        device, w, l, UNIT_FINGERS * units, dummies, sd_columns, bus, ring_width, deep_nwell,
        well_ring)
    cell = Cell(name or mirror_name(spec, w_nm, l_nm, ratios, dummies),
                about=f"{spec.name} mirror {':'.join(map(str, ratios))}, {w} / {l} um fingers")
    nets = [f"D{index}" for index in range(len(ratios))]
    order = centroid_order(ratios)
    draw_mos(cell, spec, w_nm, l_nm, UNIT_FINGERS * units, dummies, sd_columns, bus_nm,
             ring_nm, well_nm if deep_nwell else None,
             drain_nets=[nets[device] for device in order], bus_order=nets,
             gate_labels=[nets[order[k // UNIT_FINGERS]] for k in range(UNIT_FINGERS * units)])
    cell.port_order, cell.instances = mirror_netlist(spec, w_nm, l_nm, ratios, deep_nwell)
    return cell


def mirror_netlist(spec, w_nm, l_nm, ratios, deep_nwell=False):
    """One kit device for each output, W from its ratio; dummies are left out."""
    instances = []
    for index, ratio in enumerate(ratios):
        fingers = UNIT_FINGERS * ratio
        instances.append(Instance(f"M{index}", spec.name, (f"D{index}", "G", "S", "B"),
                                  {"W": w_nm * fingers / 1000, "L": l_nm / 1000, "nf": fingers}))
    ports = ["G"] + [f"D{index}" for index in range(len(ratios))] + ["S", "B"]
    return ports + (["NW"] if deep_nwell else []), instances
