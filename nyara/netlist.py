# ---------------------------------------------------------------------------
# netlist.py   SPICE subcircuit writer for Nyara cells
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from nyara.devices import kit_device
from nyara.geometry import NM_PER_UM

KIT_PREFIX = "sky130_fd_pr__"
CONTACT = 0.29                # um, one contact column across a source or drain region


@dataclass
class Instance:
    name: str                      # without the leading X
    model: str                     # kit device or own subcircuit
    nets: tuple
    params: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.model.startswith(KIT_PREFIX):
            lowered = {key.lower() for key in self.params}
            if "m" in lowered:
                raise ValueError(
                    f"instance {self.name}: m= on own subcircuit {self.model} "
                    "is refused; repeat the instance instead")


def mos_instance(name, model, nets, finger_width, length, fingers, **extra):
    """A kit MOS of `fingers` fingers, sizes in nm; W is the total width, W and L in um."""
    params = {"W": finger_width * fingers / NM_PER_UM, "L": length / NM_PER_UM, "nf": fingers}
    return Instance(name, model, tuple(nets), {**params, **extra})


def number(value):
    """A SPICE number in microns, without trailing zeros."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text if text not in ("", "-0") else "0"


def instance_line(inst):
    words = ["X" + inst.name, *inst.nets, inst.model]
    for key, value in inst.params.items():
        words.append(f"{key}={number(value) if isinstance(value, float) else value}")
    return " ".join(words)


def subckt(name, ports, instances, header=None):
    lines = []
    if header:
        lines += [f"* {line}" if line else "*" for line in header]
    lines.append(f".subckt {name} {' '.join(ports)}")
    lines += [instance_line(inst) for inst in instances]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Finger lines of sized devices
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Geometry:
    key: str                  # instance name in the sizing file
    device: str               # kit name without the prefix
    finger: float             # um
    length: float             # um
    fingers: int
    body: float = 0.0         # V, an nfet's source above its bulk in the curves

    @property
    def width(self):
        return self.finger * self.fingers


def diffusion(finger, fingers):
    """Drain and source area (um2) and perimeter (um) of one finger, from the drawn row.

    Neighbouring fingers share a region, one contact column wide, and drains sit
    inside, so a row of n fingers has ceil(n/2) drains and floor(n/2) + 1 sources.
    Returns (drain area, drain perimeter, source area, source perimeter).
    """
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    column = finger * CONTACT / fingers
    edge = (finger + 2 * CONTACT) / fingers
    return drains * column, drains * edge, sources * column, sources * edge


def finger_line(name, nets, geometry):
    """One finger of the geometry as a kit instance, nf = 1, with its share of diffusion.
    The kit's model bins on W, so fingers are never merged into one instance."""
    drain, drain_edge, source, source_edge = diffusion(geometry.finger, geometry.fingers)
    kit = kit_device(geometry.device)
    device = mos_instance(name, kit.name, nets.split(), round(geometry.finger * NM_PER_UM),
                          round(geometry.length * NM_PER_UM), 1, ad=drain, pd=drain_edge,
                          **{"as": source}, ps=source_edge)
    return instance_line(device)


def finger_lines(name, nets, geometry):
    """Every finger of the geometry, named name0, name1 and so on."""
    return [finger_line(f"{name}{k}", nets, geometry) for k in range(geometry.fingers)]
