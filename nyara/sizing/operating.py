# ---------------------------------------------------------------------------
# operating.py   Operating curves of drawn device geometries by corner
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nyara.blocks.bias import RESISTOR
from nyara.devices import kit_device
from nyara.errors import CheckError, read_text
from nyara.netlist import finger_line, number
from nyara.ngspice import check_log, corner_lines, read_figures, run_ngspice

SWEEP_MAX = 1.2               # V, gate drive magnitude
SWEEP_STEP = 0.005            # V
NATIVE_SHIFT = 0.3            # V, the native's gate runs from -0.3 V
VDS = 0.3                     # V, drain-source magnitude of every curve
VECTORS = ("id", "gm", "gds", "cgg", "capbd", "cgdo", "vdsat")
RESISTOR_PROBE = (0.5, 100.0)  # um, W and L of the body whose resistance is printed


@dataclass(frozen=True)
class Curves:
    """Per-device arrays over the gate drive, the off current at |VDS| = VIN, and
    the resistance of the probe body (Ohm per um of length).

    One finger is simulated and its figures are scaled by the finger count,
    except VDSAT.
    """
    vgs: np.ndarray
    values: dict              # key -> {vector: array}
    leakage: dict             # key -> A
    ohm_per_um: float


def instance(geometry):
    kit = kit_device(geometry.device)
    if kit.polarity == "p":
        nets = "dp gp vdd vdd"
    elif kit.thick:
        nets = "dn gn 0 0"
    elif geometry.body:
        nets = f"dn s 0 b{geometry.key.lower()}"
    else:
        nets = "dn s 0 0"
    return finger_line(geometry.key, nets, geometry)


def deck_head(title, corner, library):
    """Title, process section, the corner's resistor setting and temperature."""
    return [f"* {title}", *corner_lines(corner, library, parts=("res",)), ""]


def vector(geometry, name):
    return f"@m.x{geometry.key.lower()}.m{kit_device(geometry.device).name}[{name}]"


def deck(geometries, corner, library):
    """DC sweep of every geometry side by side, then the off currents at |VDS| = VIN."""
    keys = [geometry.key for geometry in geometries]
    if len(set(keys)) != len(keys):
        raise CheckError("two geometries share an instance name")
    width, length = RESISTOR_PROBE
    lines = deck_head(f"operating curves at {corner.name}", corner, library) + [
        f"Vr    r   0 1",
        f"Xr    r   0 0 {RESISTOR} w={number(width)} l={number(length)}",
        f"Vs    s   0 0",
        f"Vdd   vdd 0 {number(SWEEP_MAX)}",
        f"Vdn   dn  0 {number(VDS)}",
        f"Vdp   dp  0 {number(SWEEP_MAX - VDS)}",
        f"Bp    gp  0 V = {number(SWEEP_MAX)} - v(s)",
        f"Bn    gn  0 V = v(s) - {number(NATIVE_SHIFT)}",
        *(instance(geometry) for geometry in geometries),
        *(f"Vb{geometry.key} b{geometry.key.lower()} 0 {number(-geometry.body)}"
          for geometry in geometries if geometry.body),
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for geometry in geometries:
        names = " ".join(vector(geometry, name) for name in VECTORS)
        lines += [f"save {names}"]
    lines += ["save i(Vr)", f"dc Vs 0 {number(SWEEP_MAX)} {number(SWEEP_STEP)}"]
    for geometry in geometries:
        names = " ".join(vector(geometry, name) for name in VECTORS)
        lines.append(f"wrdata {geometry.key.lower()}.txt {names}")

    # off state: gate at the source, drain across the whole supply
    lines += ["alter Vs dc = 0", f"alter Vdn dc = {number(SWEEP_MAX)}", "alter Vdp dc = 0", "op",
              "let ohm_per_um = abs(1 / i(Vr)) / " + number(length),
              'echo "ohm_per_um = $&ohm_per_um"']
    for geometry in geometries:
        lines += [f"let leak_{geometry.key.lower()} = abs({vector(geometry, 'id')})",
                  f'echo "leak_{geometry.key.lower()} = $&leak_{geometry.key.lower()}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def sweep_points():
    count = round(SWEEP_MAX / SWEEP_STEP) + 1
    return np.round(SWEEP_STEP * np.arange(count), 6)


def read_curves(folder, geometries):
    """Curves of one corner's run; a native's gate drive is shifted down by its offset."""
    folder = Path(folder)
    log = folder / "run.log"
    check_log(log)
    points = sweep_points()
    values = {}
    for geometry in geometries:
        data = read_curve_file(folder / f"{geometry.key.lower()}.txt", points)
        values[geometry.key] = {
            name: np.abs(data[:, k + 1]) * (1 if name == "vdsat" else geometry.fingers)
            for k, name in enumerate(VECTORS)}
    names = [f"leak_{geometry.key.lower()}" for geometry in geometries]
    figures = read_figures(log, names + ["ohm_per_um"])
    leakage = {geometry.key: figures[f"leak_{geometry.key.lower()}"] * geometry.fingers
               for geometry in geometries}
    return Curves(points, values, leakage, figures["ohm_per_um"])


def read_curve_file(path, points):
    text = read_text(path, "the operating curve")
    lines = text.splitlines()
    if not lines or len(lines[0].split()) != 1 + len(VECTORS):
        raise CheckError(f"{path}: line 1 does not name the sweep and {len(VECTORS)} vectors")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 1 + len(VECTORS):
            raise CheckError(f"{path}: line {line_number} has {len(words)} values")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"{path}: line {line_number} holds a value that is not a number") \
                from None
        if not all(math.isfinite(value) for value in row):
            raise CheckError(f"{path}: line {line_number} holds a value that is not finite")
        rows.append(row)
    if len(rows) != len(points):
        raise CheckError(f"{path} holds {len(rows)} points, not {len(points)}")
    return np.array(rows)


def run_corner(job):
    geometries, corner, library, folder = job
    run_ngspice(deck(geometries, corner, library), folder)
    return read_curves(folder, geometries)


# ---------------------------------------------------------------------------
# Lookup
# ---------------------------------------------------------------------------

class Device:
    """One geometry's curves at one corner, looked up by current or by gate drive."""

    def __init__(self, geometry, curves):
        self.geometry = geometry
        kit = kit_device(geometry.device)
        self.vgs = curves.vgs - (NATIVE_SHIFT if kit.thick else 0.0)
        self.values = curves.values[geometry.key]
        self.leakage = curves.leakage[geometry.key]

    def where(self):
        return f"{self.geometry.key} ({self.geometry.device} {self.geometry.width:g}/" \
               f"{self.geometry.length:g} um)"

    def gate(self, current):
        """Gate drive (V, magnitude) that carries current (A)."""
        current_curve = self.values["id"]
        if not current_curve[0] < current < current_curve[-1]:
            raise CheckError(f"{self.where()} cannot carry {current:.4g} A within the swept "
                             f"{current_curve[0]:.3g} to {current_curve[-1]:.3g} A")
        rising = np.maximum.accumulate(current_curve)
        keep = np.concatenate([[True], rising[1:] > rising[:-1]])
        return float(np.interp(math.log(current), np.log(rising[keep]), self.vgs[keep]))

    def at(self, vgs, name):
        if not self.vgs[0] <= vgs <= self.vgs[-1]:
            raise CheckError(f"{self.where()}: gate drive {vgs:.4g} V is outside the sweep")
        if name == "id":
            return float(np.exp(np.interp(vgs, self.vgs, np.log(self.values["id"]))))
        return float(np.interp(vgs, self.vgs, self.values[name]))

    def current(self, vgs):
        return self.at(vgs, "id")

    def point(self, current, name):
        return self.at(self.gate(current), name)
