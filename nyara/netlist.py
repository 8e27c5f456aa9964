# ---------------------------------------------------------------------------
# netlist.py   SPICE subcircuit writer for Nyara cells
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

from nyara.geometry import NM_PER_UM

KIT_PREFIX = "sky130_fd_pr__"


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
