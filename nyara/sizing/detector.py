# ---------------------------------------------------------------------------
# detector.py   Sizes and budgets of the bias cell and comparator
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, replace

from nyara.blocks.bias import RESISTOR_SEGMENTS
from nyara.errors import CheckError
from nyara.geometry import GRID, NM_PER_UM
from nyara.netlist import Geometry
from nyara.sizing.operating import Device

# specification
TRIP = 0.75                   # V, VREF_DROOP
REGULATED = 0.875             # V, where the droop step starts
OVERDRIVE = 0.05              # V, past the trip point at the end of each step
SUPPLIES = (0.9, 1.2)         # V
CODES = (0, 7)
NOMINAL_CODE = 4
QUIESCENT_LIMIT = 20e-6       # A
DELAY_LIMIT = 10e-9           # s
OFFSET_LIMIT = 15.0           # mV, mean plus three sigma
UNIT_LIMIT = 0.03             # a trim unit's share of its tail at code 4
UNIT_AREA = 12.0              # um2, least gate area of a trim unit
HEADROOM_UT = 4               # UT across every device that must stay saturated
LOAD = 100e-15                # F on DROOP
WIRING = 5e-15                # F on every node until extraction replaces it
STARTUP = 50e-9               # A, most the start-up leg may draw once the loop runs

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15

TIME_STEP = 5e-12             # s, hand integration of the droop and release edges
TIME_LIMIT = 200e-9           # s, an edge not done by then is reported as a miss


def thermal_voltage(temp):
    return BOLTZMANN * (temp + ZERO_C) / CHARGE


# ---------------------------------------------------------------------------
# Design targets
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Targets:
    bias_current: float = 0.5e-6       # A per branch at tt
    bias_ratio: int = 4                # MN2 over MN1
    mirror_length: float = 2.0         # um, bias NMOS and both tails
    mirror_finger: float = 5.0         # um
    bias_finger: float = 2.5           # um, MN1 and MN2: two-finger units of a mirror row
    square_current: float = 0.2e-6     # A per square of the mirror devices at tt
    pmos_finger: float = 8.0           # um, bias PMOS mirror
    pmos_fingers: int = 8
    pmos_length: float = 2.0
    native_finger: float = 0.42
    native_fingers: int = 16
    native_length: float = 0.9
    tail1_ratio: float = 22.5          # first tail at code 4 over the bias branch
    tail2_ratio: float = 7.0
    unit_share: float = 0.015          # one trim unit over its tail at code 4
    pair_finger: float = 1.5           # um, each of eight fingers a side
    pair_fingers: int = 8
    pair_length: float = 1.0
    load_finger: float = 2.5
    load_fingers: int = 8
    load_length: float = 0.5
    stage2_length: float = 0.5
    stage2_density: float = 1.3        # second stage's current per square over the load's;
                                       # above 1 it trades systematic offset for delay
    tail2_length: float = 1.0          # um, second tail base, short for its drain load
    switch_finger: float = 0.42
    switch_length: float = 0.35
    inverter1_n: float = 1.0           # um, L = 0.35 um; weak, to raise the threshold
    inverter1_p: float = 3.0           # um
    inverter2_n: float = 4.0
    inverter2_p: float = 12.0
    inverter_n_length: float = 0.35
    inverter_p_length: float = 0.5     # um; 0.35 um leaks about 0.67 uA/um at ff_hot
    cascode_finger: float = 0.42       # um, native cascode of the second tail
    cascode_fingers: int = 16
    cascode_length: float = 0.9
    body_drop: float = 0.05            # V, MN2's source on the resistor above the p-well
    leg_share: float = 1 / 16          # each of the cascode gate leg's three branches
    leg_branches: int = 3
    replica_branches: int = 2          # the replica diode's sink and its twin, each leg_share
    startup_stack: int = 20            # pull-up PMOS devices in series, gates at VSS
    startup_length: float = 16.0       # um, each of them 0.42 um wide; the models end at 20 um
    resistor_width: float = 0.5        # um
    resistor_segments: int = RESISTOR_SEGMENTS


# ---------------------------------------------------------------------------
# Sizes
# ---------------------------------------------------------------------------

def snap(value, step=0.005):
    return round(round(value / step) * step, 6)


def fingers_for(width, finger):
    return max(1, round(width / finger))


def unit_geometry(key, current, square_current, width_floor=0.42):
    """A trim unit of UNIT_AREA or more carrying `current` at the mirror's square current."""
    squares = current / square_current
    length = math.ceil(math.sqrt(UNIT_AREA / squares) / 0.05 - 1e-9) * 0.05
    length = round(length, 6)
    width = snap(max(width_floor, squares * length))
    return Geometry(key, "nfet_01v8_lvt", width, length, 1)


def size(targets=Targets()):
    """Geometries of both blocks from the targets, before any corner is looked at."""
    t = targets
    square = t.square_current
    mirror_squares = lambda current: current / square

    def mirror(key, current, length=t.mirror_length, finger=t.mirror_finger):
        width = mirror_squares(current) * length
        count = fingers_for(width, finger)
        return Geometry(key, "nfet_01v8_lvt", snap(width / count), length, count)

    tail1 = t.tail1_ratio * t.bias_current
    tail2 = t.tail2_ratio * t.bias_current
    mn1 = mirror("MN1", t.bias_current, finger=t.bias_finger)
    geometries = {
        "MN1": mn1,
        "MN2": replace(mn1, key="MN2", fingers=mn1.fingers * t.bias_ratio, body=t.body_drop),
        "MP1": Geometry("MP1", "pfet_01v8_lvt", t.pmos_finger, t.pmos_length, t.pmos_fingers),
        "MC1": Geometry("MC1", "nfet_03v3_nvt", t.native_finger, t.native_length,
                        t.native_fingers),
        "MT1": mirror("MT1", tail1 * (1 - NOMINAL_CODE * t.unit_share)),
        "MU1": unit_geometry("MU1", tail1 * t.unit_share, square),
        "MT2": mirror("MT2", tail2 * (1 - NOMINAL_CODE * t.unit_share), t.tail2_length),
        "MU2": unit_geometry("MU2", tail2 * t.unit_share, square),
        "MS": Geometry("MS", "nfet_01v8_lvt", t.switch_finger, t.switch_length, 1),
        "MK2": Geometry("MK2", "nfet_03v3_nvt", t.cascode_finger, t.cascode_length,
                        t.cascode_fingers),
        "MA": Geometry("MA", "nfet_01v8_lvt", t.pair_finger, t.pair_length, t.pair_fingers),
        "ML": Geometry("ML", "pfet_01v8_lvt", t.load_finger, t.load_length, t.load_fingers),
        "MI1N": Geometry("MI1N", "nfet_01v8_lvt", t.inverter1_n, t.inverter_n_length, 1),
        "MI1P": Geometry("MI1P", "pfet_01v8_lvt", t.inverter1_p, t.inverter_p_length, 1),
        "MI2N": Geometry("MI2N", "nfet_01v8_lvt", t.inverter2_n, t.inverter_n_length, 1),
        "MI2P": Geometry("MI2P", "pfet_01v8_lvt", t.inverter2_p, t.inverter_p_length, 1),
    }

    # second stage: the load's current per square at the second tail's current
    load_squares = t.load_finger * t.load_fingers / t.load_length
    stage2_width = load_squares * tail2 / (tail1 / 2) / t.stage2_density * t.stage2_length
    count = fingers_for(stage2_width, t.load_finger)
    geometries["MP2"] = Geometry("MP2", "pfet_01v8_lvt", snap(stage2_width / count),
                                 t.stage2_length, count)
    return geometries


def bias_leg(geometries, targets=Targets()):
    """The bias cell's devices outside the beta multiplier: the replica that holds the
    mirror's output drain at the diode's voltage, the cascode gate leg and the start-up.
    Each leg branch carries leg_share of the bias current: its PMOS is that share of
    MP1's width, and its NMOS sink that share of MN1's W/L at the narrowest width."""
    t = targets
    mp1, mn1 = geometries["MP1"], geometries["MN1"]
    share = t.leg_share
    pmos = Geometry("MG1", "pfet_01v8_lvt", snap(mp1.width * share), mp1.length, 1)
    sink_length = snap(0.42 * mn1.length / (mn1.width * share), 0.01)
    sink = Geometry("MGS", "nfet_01v8_lvt", 0.42, sink_length, 1)
    return {
        "MQ": replace(mp1, key="MQ"),
        "MD": replace(pmos, key="MD"),
        "MR": replace(sink, key="MR"),
        "MG1": pmos,
        "MGT": Geometry("MGT", "nfet_01v8_lvt", 4.0, 0.5, 1),
        "MGB": Geometry("MGB", "nfet_01v8_lvt", 0.42, 4.0, 1),
        "MGC": Geometry("MGC", "nfet_03v3_nvt", t.native_finger, t.native_length, 1),
        "MGF": Geometry("MGF", "nfet_01v8_lvt", 0.42, 1.0, 1),
        "MGS": sink,
        "MSU": Geometry("MSU", "pfet_01v8_lvt", 0.42, t.startup_length, t.startup_stack),
        "MSN": Geometry("MSN", "nfet_03v3_nvt", t.native_finger, t.native_length, 4),
        "MSD": Geometry("MSD", "nfet_01v8_lvt", 1.0, 1.0, 1),
        "MS1": Geometry("MS1", "nfet_01v8_lvt", 1.0, 0.5, 1),
        "MS2": Geometry("MS2", "nfet_01v8_lvt", 0.42, 1.0, 1),
    }


LEG_CAPACITOR = (10.0, 10.0)  # um, MiM on the cascode gate leg's high node, about 200 fF


def intended(targets):
    """Current (A) each mirror device and the second stage must carry at tt, code 4."""
    t = targets
    tail1 = t.tail1_ratio * t.bias_current
    tail2 = t.tail2_ratio * t.bias_current
    return {"MT1": tail1 * (1 - NOMINAL_CODE * t.unit_share), "MU1": tail1 * t.unit_share,
            "MT2": tail2 * (1 - NOMINAL_CODE * t.unit_share), "MU2": tail2 * t.unit_share,
            "MP2": tail2}


def refine(geometries, devices, targets):
    """Widths rescaled to the currents simulated at tt: the tails and units at MN1's gate
    drive, and the second stage at the load's gate drive divided by its density, so
    that at a density of 1 the first stage carries no systematic offset. Lengths differ
    from MN1's, so the square-law ratio alone misses by tens of percent."""
    t = targets
    goals = intended(t)
    vbn = devices["MN1"].gate(t.bias_current)
    drive = {key: vbn for key in ("MT1", "MU1", "MT2", "MU2")}
    drive["MP2"] = devices["ML"].gate(t.tail1_ratio * t.bias_current / 2)
    refined = dict(geometries)
    for key, gate in drive.items():
        geometry = geometries[key]
        width = geometry.width * goals[key] / devices[key].current(gate)
        if key == "MP2":
            width /= t.stage2_density
        if geometry.fingers == 1:
            refined[key] = replace(geometry, finger=snap(max(width, 0.42)))
            continue
        finger = t.load_finger if key == "MP2" else t.mirror_finger
        count = fingers_for(width, finger)
        refined[key] = replace(geometry, finger=snap(width / count), fingers=count)
    return refined


# ---------------------------------------------------------------------------
# Bias current
# ---------------------------------------------------------------------------

def solve(function, low, high, what, steps=200):
    """Root of a function that rises through zero between low and high (log bisection)."""
    f_low, f_high = function(low), function(high)
    if f_low > 0 or f_high < 0:
        raise CheckError(f"{what}: no solution between {low:.3g} and {high:.3g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            high = middle
        else:
            low = middle
        if high / low < 1 + 1e-9:
            break
    return math.sqrt(low * high)


def solve_linear(function, low, high, what, steps=100):
    """Root of a function that rises through zero between low and high."""
    if function(low) > 0 or function(high) < 0:
        raise CheckError(f"{what}: no solution between {low:.4g} and {high:.4g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def resistor_length(devices, targets, ohm_per_um):
    """Body length (um) that sets the bias current at tt, from the two NMOS gate drives."""
    current = targets.bias_current
    drop = devices["MN1"].gate(current) - devices["MN2"].gate(current)
    if drop <= 0:
        raise CheckError(f"MN2 needs {-drop * 1000:.1f} mV more gate drive than MN1 at "
                         f"{current * 1e6:g} uA, so no resistor sets the bias")
    return snap(drop / current / ohm_per_um, GRID / NM_PER_UM * targets.resistor_segments)


def bias_current(devices, resistance):
    """Branch current where MN1's gate drive exceeds MN2's by the resistor's drop."""
    mn1, mn2 = devices["MN1"], devices["MN2"]

    def excess(current):
        return current * resistance - (mn1.gate(current) - mn2.gate(current))

    low = max(mn1.values["id"][0], mn2.values["id"][0]) * 1.01
    high = min(mn1.values["id"][-1], mn2.values["id"][-1]) * 0.99
    return solve(excess, low, high, "bias current")


# ---------------------------------------------------------------------------
# Corner figures
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    corner: str
    supply: float
    codes: tuple = (NOMINAL_CODE, NOMINAL_CODE)

    def __str__(self):
        return f"{self.corner}, {self.supply:g} V, codes {self.codes[0]} and {self.codes[1]}"


class Corner:
    """Every figure of the design at one corner, from that corner's operating curves."""

    def __init__(self, corner, curves, geometries, targets, resistor_um, bias=None):
        """With no bias given, the branch current is solved by hand from the curves."""
        self.name = corner.name
        self.temp = corner.temp
        self.ut = thermal_voltage(corner.temp)
        self.targets = targets
        self.devices = {key: Device(geometry, curves) for key, geometry in geometries.items()}
        self.resistance = resistor_um * curves.ohm_per_um
        self.bias = bias if bias is not None else bias_current(self.devices, self.resistance)
        self.vbn = self.devices["MN1"].gate(self.bias)

    def tail(self, which, code):
        base, unit = ("MT1", "MU1") if which == 1 else ("MT2", "MU2")
        return self.devices[base].current(self.vbn) + code * self.devices[unit].current(self.vbn)

    def unit_share(self, which):
        unit = "MU1" if which == 1 else "MU2"
        return self.devices[unit].current(self.vbn) / self.tail(which, NOMINAL_CODE)

    # stacks

    def bias_stack(self, supply):
        """Native's drain-source voltage above 4 UT on the PMOS diode branch."""
        park = self.bias * self.resistance + HEADROOM_UT * self.ut
        vsg = self.devices["MP1"].gate(self.bias)
        native = supply - vsg - park
        gate = park + self.devices["MC1"].gate(self.bias)
        return {"park_v": park, "pmos_vsg_v": vsg, "native_vds_v": native,
                "native_gate_v": gate, "margin_v": native - HEADROOM_UT * self.ut}

    def pair_source(self, current):
        return TRIP - self.devices["MA"].gate(current / 2)

    def first_stack(self, supply, code):
        """Tail and pair headroom at the trip point."""
        current = self.tail(1, code)
        source = self.pair_source(current)
        drain = supply - self.devices["ML"].gate(current / 2)
        need = HEADROOM_UT * self.ut
        tail_need = max(need, self.devices["MT1"].at(self.vbn, "vdsat"))
        return {"source_v": source, "drain_v": drain, "pair_vds_v": drain - source,
                "pair_margin_v": drain - source - need, "tail_margin_v": source - tail_need}

    # current

    def quiescent(self, supply, codes=(CODES[-1], CODES[-1])):
        """Current from VIN with DROOP high, the worse state. The second tail's cascode
        holds its drain, so VIN does not raise it."""
        t = self.targets
        tail2 = self.tail(2, codes[1])
        leak_high = self.devices["MI1P"].leakage + self.devices["MI2N"].leakage
        leak_low = self.devices["MI1N"].leakage + self.devices["MI2P"].leakage
        parts = {
            "bias": 2 * self.bias,
            "cascode_leg": (t.leg_branches + t.replica_branches) * t.leg_share * self.bias,
            "startup": STARTUP,
            "tail1": self.tail(1, codes[0]),
            "tail2": tail2,
            "inverters": max(leak_high, leak_low),
        }
        parts["total"] = sum(parts.values())
        return parts

    # capacitances

    def node_x(self, current):
        """First-stage output: second-stage gate, pair and load drains, wiring."""
        d = self.devices
        half = current / 2
        stage2 = d["MP2"].point(self.tail(2, NOMINAL_CODE), "cgg")
        return (stage2 + 2 * d["MP2"].point(self.tail(2, NOMINAL_CODE), "cgdo")
                + d["MA"].point(half, "capbd") + d["MA"].point(half, "cgdo")
                + d["ML"].point(half, "capbd") + d["ML"].point(half, "cgdo") + WIRING)

    def node_y(self, code):
        """Second-stage output: its drain, the second tail's native cascode, the first
        inverter's gates. The cascode keeps the tail and its switched units off Y."""
        d = self.devices
        tail2 = self.tail(2, code)
        gates = d["MI1N"].at(0.45, "cgg") + d["MI1P"].at(0.45, "cgg")
        return (d["MP2"].point(tail2, "capbd") + d["MP2"].point(tail2, "cgdo")
                + d["MK2"].point(tail2, "capbd") + d["MK2"].point(tail2, "cgdo")
                + gates + WIRING)

    def node_z(self):
        d = self.devices
        return (d["MI1N"].at(0.45, "capbd") + d["MI1P"].at(0.45, "capbd")
                + d["MI2N"].at(0.45, "cgg") + d["MI2P"].at(0.45, "cgg") + WIRING)

    def node_out(self):
        d = self.devices
        return d["MI2N"].at(0.45, "capbd") + d["MI2P"].at(0.45, "capbd") + LOAD + WIRING

    # delay

    def split(self, current, difference):
        """Drain currents of the output and diode sides, the diode side's gate lower by
        `difference` (V), at a tail current."""
        pair = self.devices["MA"]
        low = pair.vgs[0] + max(difference, 0.0) + 1e-4
        high = pair.vgs[-1] + min(difference, 0.0) - 1e-4

        def excess(drive):
            return pair.current(drive) + pair.current(drive - difference) - current

        drive = solve_linear(excess, low, high, f"pair split at {current:.3g} A")
        return pair.current(drive), pair.current(drive - difference)

    def edge(self, supply, codes, droop):
        """Hand-integrated delay from VREG crossing the trip point to DROOP at VIN/2."""
        d = self.devices
        tail1, tail2 = self.tail(1, codes[0]), self.tail(2, codes[1])
        stage2 = d["MP2"]
        c_x, c_y = self.node_x(tail1), self.node_y(codes[1])
        output_side, diode_side = self.split(tail1, OVERDRIVE if droop else -OVERDRIVE)
        slope = (output_side - diode_side) / c_x          # V/s, X falls in a droop
        source = self.pair_source(tail1)
        if droop:
            x, y, x_end = supply - 0.05, 0.0, source + 0.05
        else:
            x, y, x_end = TRIP - d["MA"].gate(tail1) + 0.05, supply, supply - 0.01
        half = supply / 2

        time, stage_time = 0.0, None
        while time < TIME_LIMIT:
            x = max(x - slope * TIME_STEP, x_end) if droop else min(x - slope * TIME_STEP, x_end)
            drive = supply - x
            up = stage2.current(drive) if stage2.vgs[0] <= drive <= stage2.vgs[-1] else 0.0
            y += (up - tail2) * TIME_STEP / c_y
            y = min(max(y, 0.0), supply)
            time += TIME_STEP
            if (droop and y >= half) or (not droop and y <= half):
                stage_time = time
                break
        if stage_time is None:
            return {"x_ff": c_x * 1e15, "y_ff": c_y * 1e15, "total_ns": math.inf,
                    "stage_ns": math.inf, "inverters_ns": 0.0}

        # inverters at full gate drive, the first one slowed by the second stage's slope
        first_on = d["MI1N"] if droop else d["MI1P"]
        second_on = d["MI2P"] if droop else d["MI2N"]
        ramp = abs(up - tail2) / c_y
        inverters = (self.node_z() * half / first_on.current(supply)
                     + 0.2 * supply / max(ramp, 1.0)
                     + self.node_out() * half / second_on.current(supply))
        return {"x_ff": c_x * 1e15, "y_ff": c_y * 1e15, "stage_ns": stage_time * 1e9,
                "inverters_ns": inverters * 1e9, "total_ns": (stage_time + inverters) * 1e9}

    # offset

    def offset(self, pelgrom, codes=(NOMINAL_CODE, NOMINAL_CODE)):
        """Systematic and random input offset (mV)."""
        d = self.devices
        tail1, tail2 = self.tail(1, codes[0]), self.tail(2, codes[1])
        half = tail1 / 2
        gm_pair = d["MA"].point(half, "gm")
        gm_load = d["ML"].point(half, "gm")
        gds = d["MA"].point(half, "gds") + d["ML"].point(half, "gds")
        systematic = (d["MP2"].gate(tail2) - d["ML"].gate(half)) * gds / gm_pair
        pair = pelgrom_sigma(pelgrom, d["MA"].geometry)
        load = pelgrom_sigma(pelgrom, d["ML"].geometry) * gm_load / gm_pair
        sigma = math.hypot(pair, load)
        return {"systematic_mv": systematic * 1000, "sigma_mv": sigma,
                "pair_mv": pair, "load_mv": load,
                "worst_mv": abs(systematic * 1000) + 3 * sigma}


def pelgrom_sigma(rows, geometry):
    """sigma of the pair's VGS difference (mV) from the coefficient at the nearest length."""
    matching = [row for row in rows if row.device == geometry.device]
    if not matching:
        raise CheckError(f"the Pelgrom file holds no {geometry.device}")
    nearest = min(abs(row.l - geometry.length) for row in matching)
    chosen = [row.avt for row in matching if abs(row.l - geometry.length) == nearest]
    avt = max(chosen)
    return avt / math.sqrt(geometry.width * geometry.length)


# ---------------------------------------------------------------------------
# Worst cases and limits
# ---------------------------------------------------------------------------

def worst(figures, key=lambda value: value):
    """The (point, figure) of greatest key; on equal keys the first listed stays."""
    if not figures:
        raise CheckError("no figures to choose a worst case from")
    best = None
    for point, figure in figures:
        if best is None or key(figure) > key(best[1]):
            best = (point, figure)
    return best


def least(figures, key=lambda value: value):
    return worst(figures, key=lambda value: -key(value))


@dataclass(frozen=True)
class Budget:
    name: str
    figure: float
    limit: float
    unit: str
    where: str
    higher_is_worse: bool = True

    @property
    def margin(self):
        return self.limit - self.figure if self.higher_is_worse else self.figure - self.limit

    @property
    def met(self):
        return self.margin >= 0

    def line(self):
        sense = "at most" if self.higher_is_worse else "at least"
        state = "met" if self.met else "MISSED"
        return (f"{self.name}: {self.figure:.4g} {self.unit} at {self.where}, limit "
                f"{sense} {self.limit:g} {self.unit}, margin {self.margin:.4g} {self.unit}, "
                f"{state}")


def judge(budgets):
    """Raise naming every budget past its limit."""
    missed = [budget for budget in budgets if not budget.met]
    if missed:
        raise CheckError("; ".join(budget.line() for budget in missed))
