# ---------------------------------------------------------------------------
# channel.py   Two rows of placed cells around one routing channel
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from nyara.cell import Cell
from nyara.geometry import Rect
from nyara.routing import via_stack
from nyara.rules import rule

SPACING = {"met1": rule("m1.2"), "met2": rule("m2.2"), "met3": rule("m3.2")}

STRAP = 300             # met3 drops, met2 tracks and met4 leads
LEAD = 1500             # a met4 port's via3 beyond its cell, clear of capm.11
PAD = rule("via2.1a") + 2 * rule("via2.5")      # met2 jogs and met4 leads
CUT_AREA = rule("via2.1a")                       # one cut of every level fits
DROP_PITCH = 700        # drop to drop, pads included
TRACK_PITCH = 500
CHANNEL_MARGIN = 2000   # channel edge to the nearest row
SEARCH_STEP = 20
JOG_REACH = 4000        # how far off its port a stack may sit


@dataclass
class Slot:
    """One placed cell of a row and the net on each of its ports."""
    name: str
    cell: Cell
    nets: dict
    gap: int = 2000         # from the cell before it in the row
    devices: tuple = ()     # circuit instances it holds


@dataclass
class Drop:
    pin: str
    net: str
    x: int
    y: int
    layer: str
    jog: int | None         # x of the port-side stack where a met2 jog leads to the drop


def half(size):
    return (size + 9) // 10 * 5


def square(x, y, size):
    h = half(size)
    return Rect(x - h, y - h, x + h, y + h)


def stack_pads(x, y, layer, top="met3"):
    """Pads of the via stack at (x, y) from `layer` up to `top`, by layer, as drawn."""
    if layer == top:
        return []
    probe = Cell("stack")
    via_stack(probe, square(x, y, CUT_AREA), layer, top)
    return [(shape_layer, rect) for shape_layer, rect in probe.shapes
            if shape_layer.startswith("met")]


def draw_stack(cell, x, y, layer, top="met3"):
    """Via stack from `layer` up to `top` at (x, y)."""
    if layer != top:
        via_stack(cell, square(x, y, CUT_AREA), layer, top)


def clear(rect, layer, shapes, own):
    """True when no shape on `layer` but the port's own metal comes within spacing."""
    room = rect.grow(SPACING[layer])
    for shape_layer, shape in shapes:
        if shape_layer != layer or not overlaps(room, shape):
            continue
        if any(overlaps(shape, piece) for piece in own):
            continue
        return False
    return True


def overlaps(a, b):
    return a.x0 < b.x1 and b.x0 < a.x1 and a.y0 < b.y1 and b.y0 < a.y1


def place_row(block, slots, y, top):
    """Cells side by side from x = 0; a top row sits on y, a bottom row hangs from it."""
    x = 0
    placed = {}
    for slot in slots:
        x += slot.gap if placed else 0
        box = slot.cell.bbox()
        dy = y - box.y0 if top else y - box.y1
        block.place(slot.cell, x - box.x0, dy)
        placed[slot.name] = (slot, x - box.x0, dy)
        x += box.width
    return placed


def lead(block, rect, y, x, taken):
    """A met4 lead from a port to x beyond its cell, and a via3 down to met3 there."""
    if any(abs(x - other) < DROP_PITCH for other in taken):
        raise ValueError(f"the met4 lead at x = {x} nm meets another drop")
    taken.append(x)
    block.add("met4", Rect(rect.x1 - STRAP, y - half(PAD), x + half(PAD), y + half(PAD)))
    draw_stack(block, x, y, "met3", "met4")
    return x


def component(rect, layer, shapes):
    """The pieces of one layer's metal that touch `rect`, directly or through each other."""
    pieces = [shape for shape_layer, shape in shapes if shape_layer == layer]
    found = [piece for piece in pieces if touches(piece, rect)]
    grown = True
    while grown:
        grown = False
        for piece in pieces:
            if piece not in found and any(touches(piece, other) for other in found):
                found.append(piece)
                grown = True
    return found


def outermost(pieces, port):
    """The port's rectangle and each distinct piece that lies inside no other.

    A via stack's pads sit inside the straps they land on and offer a drop no
    place of its own. The port's rectangle is kept even inside a strap.
    """
    kept = []
    for piece in pieces:
        if piece in kept:
            continue
        if piece == port or not any(other != piece and other.contains(piece) for other in pieces):
            kept.append(piece)
    return kept


def touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def window(shapes, rect):
    return [(layer, shape) for layer, shape in shapes if overlaps(shape, rect)]


@dataclass
class Pin:
    """A port to route: its rectangle and the metal of its own cell, in block terms."""
    name: str
    net: str
    rect: Rect
    layer: str
    shapes: list
    box: Rect
    top: bool


def slot_pins(placed, top):
    pins = []
    for name, (slot, dx, dy) in placed.items():
        shapes = list(slot.cell.flat_shapes(dx, dy))
        box = slot.cell.bbox().moved(dx, dy)
        for port_name, net in slot.nets.items():
            port = slot.cell.port(port_name)
            pins.append(Pin(f"{name}.{port_name}", net, port.rect.moved(dx, dy), port.layer,
                            shapes, box, top))
    return pins


def choose_drops(block, pins, taken, wires, everything):
    """A drop position for every pin, clear of every cell's metal and of the drops chosen
    before it. A pin's stack may sit anywhere on the metal that the pin belongs to,
    nearest the channel first."""
    drops = []
    for pin in pins:
        edge = pin.box.y0 if pin.top else pin.box.y1
        if pin.layer == "met4":
            y = (pin.rect.y0 + pin.rect.y1) // 10 * 5
            x = lead(block, pin.rect, y, pin.box.x1 + LEAD, taken)
            drops.append(Drop(pin.name, pin.net, x, y, "met3", None))
            continue
        own = component(pin.rect, pin.layer, pin.shapes)
        choice = None
        anchors = outermost(own, pin.rect)
        for anchor in sorted(anchors, key=lambda piece: abs((piece.y0 + piece.y1) // 2 - edge)):
            y = (anchor.y0 + anchor.y1) // 10 * 5
            reach = Rect(anchor.x0 - JOG_REACH - DROP_PITCH, min(y, edge) - DROP_PITCH,
                         anchor.x1 + JOG_REACH + DROP_PITCH, max(y, edge) + DROP_PITCH)
            choice = pick(anchor, y, edge, pin.layer, window(everything + wires, reach), own,
                          taken)
            if choice:
                break
        if choice is None:
            raise ValueError(f"{pin.name}: no clear place for a via stack on {pin.rect}")
        x, jog, drawn = choice
        taken.append(x)
        wires += drawn
        drops.append(Drop(pin.name, pin.net, x, y, pin.layer, jog))
    return drops


def pick(rect, y, edge, layer, shapes, own, taken):
    """The drop x nearest the port's middle where the stack and the drop to `edge` are
    clear. Off the port, a met2 jog joins it to a stack at the port's middle.
    Returns x, the jog's start x or None, and the shapes drawn."""
    middle = (rect.x0 + rect.x1) // 10 * 5
    span = (rect.x1 - rect.x0) // 2
    for offset in range(0, span + JOG_REACH, SEARCH_STEP):
        for x in (middle - offset, middle + offset):
            if any(abs(x - other) < DROP_PITCH for other in taken):
                continue
            drawn = []
            jog = None
            if rect.x0 + half(PAD) <= x <= rect.x1 - half(PAD) or offset <= span:
                drawn += stack_pads(x, y, layer)
            else:
                jog = middle
                if layer == "met1":
                    drawn += stack_pads(middle, y, "met1", "met2")
                drawn.append(("met2", Rect(min(x, middle) - half(PAD), y - half(PAD),
                                           max(x, middle) + half(PAD), y + half(PAD))))
                drawn += stack_pads(x, y, "met2")
            drawn.append(("met3", Rect(x - STRAP // 2, min(y, edge), x + STRAP // 2, max(y, edge))))
            if all(clear(shape, shape_layer, shapes, own if shape_layer == layer else [])
                   for shape_layer, shape in drawn):
                return x, jog, drawn
    return None


def channel(block, top, bottom, ports, labels=(), extra=None):
    """Top row above and bottom row below a channel of met2 tracks, one per net, met3
    drops from every port to its net's track. `ports` are the nets labelled as the
    block's ports on their tracks, `labels` inner nets named there. `extra`, called
    with the block and both rows' placements once they are placed, returns more pins
    on metal that it draws in the block itself. Returns the placements of both rows."""
    nets = sorted({net for slot in top + bottom for net in slot.nets.values()})
    height = 2 * CHANNEL_MARGIN + len(nets) * TRACK_PITCH
    placed_top = place_row(block, top, height, True)
    placed_bottom = place_row(block, bottom, 0, False)
    pins = slot_pins(placed_top, True) + slot_pins(placed_bottom, False)
    if extra:
        pins += extra(block, placed_top, placed_bottom)
    unknown = {pin.net for pin in pins} - set(nets)
    if unknown:
        raise ValueError(f"extra pins on nets that no slot carries: {', '.join(sorted(unknown))}")

    everything = [shape for slot, dx, dy in [*placed_top.values(), *placed_bottom.values()]
                  for shape in slot.cell.flat_shapes(dx, dy)] + list(block.shapes)
    taken, wires = [], []
    drops = choose_drops(block, pins, taken, wires, everything)
    tracks = {net: CHANNEL_MARGIN + TRACK_PITCH // 2 + k * TRACK_PITCH for k, net in enumerate(nets)}

    for net in nets:
        xs = [drop.x for drop in drops if drop.net == net]
        y = tracks[net]
        track = Rect(min(xs) - half(PAD), y - STRAP // 2, max(xs) + half(PAD), y + STRAP // 2)
        block.add("met2", track)
        if net in ports:
            block.add_port(net, ports[net], "met2", track)
        elif net in labels:
            block.add_label(net, "met2", track)

    for drop in drops:
        y = tracks[drop.net]
        if drop.jog is None:
            draw_stack(block, drop.x, drop.y, drop.layer)
        else:
            if drop.layer == "met1":
                draw_stack(block, drop.jog, drop.y, "met1", "met2")
            block.add("met2", Rect(min(drop.x, drop.jog) - half(PAD), drop.y - half(PAD),
                                   max(drop.x, drop.jog) + half(PAD), drop.y + half(PAD)))
            draw_stack(block, drop.x, drop.y, "met2")
        block.add("met3", Rect(drop.x - STRAP // 2, min(drop.y, y), drop.x + STRAP // 2,
                               max(drop.y, y)))
        draw_stack(block, drop.x, y, "met2")
    return placed_top, placed_bottom
