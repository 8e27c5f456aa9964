# ---------------------------------------------------------------------------
# netlist.py   SPICE subcircuit writer for Nyara cells
# ---------------------------------------------------------------------------

from dataclasses import dataclass, field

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
