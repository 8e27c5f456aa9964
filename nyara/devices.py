# ---------------------------------------------------------------------------
# devices.py   Kit MOS devices, their limits and drawing layers
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from nyara.errors import CheckError
from nyara.geometry import NM_PER_UM, to_nm
from nyara.rules import rule

KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name: str                 # full kit name
    short: str                # used in cell names
    polarity: str             # "n" or "p"
    l_min: int                # nm
    l_max: int                # nm, the longest gate the kit's models cover
    w_min: int                # finger width, nm
    thick: bool               # thick oxide (hvi)
    marks: tuple              # extra drawing layers over the gates or diffusion
    diff_space: int           # diff to diff
    diff_to_tap: int          # diff to the body ring's tap
    tap_width: int            # body ring tap width

    @property
    def well(self):
        return "nwell" if self.polarity == "p" else None

    @property
    def implant(self):
        return "psdm" if self.polarity == "p" else "nsdm"

    @property
    def tap_kind(self):
        return "ntap" if self.polarity == "p" else "ptap"


# Ring clearance of 340 nm follows the kit's own generator for thin oxide;
# thick oxide keeps difftap.15b plus 10 nm, two grid steps. The lvt models'
# last length bin ends at 20.2 um, so their gates stop at 20 um.
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": Device(
        name="sky130_fd_pr__nfet_01v8_lvt", short="nlvt", polarity="n",
        l_min=350, l_max=20000, w_min=420, thick=False, marks=("lvtn",),
        diff_space=rule("difftap.3"), diff_to_tap=340, tap_width=rule("licon.1")),
    "sky130_fd_pr__pfet_01v8_lvt": Device(
        name="sky130_fd_pr__pfet_01v8_lvt", short="plvt", polarity="p",
        l_min=350, l_max=20000, w_min=420, thick=False, marks=("lvtn",),
        diff_space=rule("difftap.3"), diff_to_tap=340, tap_width=rule("licon.1")),
    "sky130_fd_pr__nfet_03v3_nvt": Device(
        name="sky130_fd_pr__nfet_03v3_nvt", short="nnvt", polarity="n",
        l_min=500, l_max=900, w_min=420, thick=True,
        marks=("lvtn", "hvi", "lvid", "hvntm"),
        diff_space=rule("difftap.15a"), diff_to_tap=rule("difftap.15b") + 10,
        tap_width=rule("difftap.14")),
}


def lookup(name):
    """Device by its full kit name or by the name without the kit prefix."""
    full = name if str(name).startswith(KIT_PREFIX) else KIT_PREFIX + str(name)
    if full not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise ValueError(f"device '{name}' is not a Nyara MOS device; known devices: {known}")
    return DEVICES[full]


def kit_device(name):
    """The device named by a sizing file or table, refused as a CheckError when unknown."""
    try:
        return lookup(name)
    except ValueError as error:
        raise CheckError(str(error)) from None


# ---------------------------------------------------------------------------
# Size limits
# ---------------------------------------------------------------------------

SD_COLUMNS_MAX = 4                                  # contact columns in a source or drain
SERIES_MIN = 2                                      # gates in a series stack
STRAP_WIDTH = rule("ct.1") + 2 * rule("m1.4")       # met1 over an mcon column
WELL_RING_MIN = rule("nwell.5a") + rule("nwell.7")
RING_KINDS = ("ptap", "ntap")

# family    dummies a side at least    thick oxide drawn
FAMILIES = {
    "mos":    (0,                         True),
    "pair":   (2,                         False),
    "mirror": (2,                         True),
}


@dataclass(frozen=True, kw_only=True)
class MosSize:
    """Checked MOS parameters, lengths in nm."""
    device: Device
    w: int                    # finger width
    l: int                    # gate length
    fingers: int
    dummies: int              # a side
    sd_columns: int           # contact columns in each source and drain
    bus: int                  # source and drain bus width
    ring_width: int           # body ring tap width
    deep_nwell: bool
    well_ring: int | None     # n-well ring width, None without deep n-well
    series: bool = False      # gates in series on uncontacted diffusion
    rows: int = 1             # strips of a folded series stack


def check_ring(kind, ring_width_nm, deep_nwell=False, well_ring_nm=WELL_RING_MIN):
    """Refuse a tap ring that cannot be drawn or would not isolate its p-well."""
    if kind not in RING_KINDS:
        raise ValueError(f"ring kind '{kind}' is not one of {', '.join(RING_KINDS)}")
    least = rule("licon.1")
    if ring_width_nm < least:
        raise ValueError(f"ring width {ring_width_nm / NM_PER_UM} um is too narrow for a "
                         f"contact; the least is {least / NM_PER_UM} um")
    if deep_nwell and kind != "ptap":
        raise ValueError("the deep n-well option isolates a p-well, so it needs a ptap ring")
    if deep_nwell and well_ring_nm < WELL_RING_MIN:
        raise ValueError(f"n-well ring width {well_ring_nm / NM_PER_UM} um would not enclose its "
                         f"p-well; it must overlap the deep n-well edge by "
                         f"{rule('nwell.5a') / NM_PER_UM} um outside and "
                         f"{rule('nwell.7') / NM_PER_UM} um inside, "
                         f"{WELL_RING_MIN / NM_PER_UM} um in all")


def check_count(label, value, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{label} = {value!r} must be a whole number of at least {least}")


def check_series(series, rows, fingers, dummies):
    """Refuse a series stack that cannot be drawn; fingers and dummies are checked counts."""
    if not isinstance(series, bool):
        raise ValueError(f"series = {series!r} must be True or False")
    check_count("rows", rows, 1)
    if not series:
        if rows != 1:
            raise ValueError(f"rows = {rows} folds a series stack only; a parallel device "
                             "takes rows = 1")
        return
    if fingers < SERIES_MIN:
        raise ValueError(f"fingers = {fingers} is below the {SERIES_MIN} gates of a series stack")
    if fingers % rows:
        raise ValueError(f"fingers = {fingers} is not a multiple of rows = {rows}; every strip "
                         "of a folded stack holds the same number of gates")
    if rows > 1 and dummies:
        raise ValueError(f"dummies = {dummies} on a stack of rows = {rows}; a folded stack "
                         "draws no dummies, so it takes dummies = 0")


def check_mos(device, w, l, fingers, dummies, sd_columns, bus, ring_width, deep_nwell, well_ring,
              family="mos", series=False, rows=1):
    """Refuse MOS parameters outside the limits before anything is drawn.

    Lengths are in um, ring_width None for the device's own tap width. Returns
    the sizes in nm.
    """
    spec = lookup(device)
    w_nm = to_nm(w, "finger width w")
    l_nm = to_nm(l, "gate length l")
    bus_nm = to_nm(bus, "bus width")
    ring_nm = spec.tap_width if ring_width is None else to_nm(ring_width, "ring width")
    well_nm = to_nm(well_ring, "n-well ring width")

    # body ring and deep n-well
    if not isinstance(deep_nwell, bool):
        raise ValueError(f"deep_nwell = {deep_nwell!r} must be True or False")
    if deep_nwell and spec.polarity != "n":
        raise ValueError(f"deep_nwell isolates a p-well, so it needs an n-channel device, "
                         f"not {spec.name}")
    check_ring(spec.tap_kind, ring_nm, deep_nwell, well_nm)

    # device size
    if w_nm < spec.w_min:
        raise ValueError(f"finger width w = {w} um is below the {spec.w_min / NM_PER_UM} um "
                         f"minimum of {spec.name}")
    if l_nm < spec.l_min:
        raise ValueError(f"gate length l = {l} um is below the {spec.l_min / NM_PER_UM} um "
                         f"minimum of {spec.name}")
    if l_nm > spec.l_max:
        raise ValueError(f"gate length l = {l} um is above the {spec.l_max / NM_PER_UM} um "
                         f"maximum of {spec.name}, the longest its model covers")

    # counts and straps
    check_count("fingers", fingers, 1)
    check_count("dummies", dummies, 0)
    check_series(series, rows, fingers, dummies)
    check_count("sd_columns", sd_columns, 1)
    if sd_columns > SD_COLUMNS_MAX:
        raise ValueError(f"sd_columns = {sd_columns} is above the {SD_COLUMNS_MAX} columns drawn")
    if bus_nm < STRAP_WIDTH:
        raise ValueError(f"bus width = {bus} um is below the {STRAP_WIDTH / NM_PER_UM} um "
                         "strap width")

    # what the family draws
    least_dummies, thick = FAMILIES[family]
    if spec.thick and not thick:
        raise ValueError(f"device {spec.name} is not drawn as a {family}; use an lvt device")
    if dummies < least_dummies:
        raise ValueError(f"dummies = {dummies} a side is below the {least_dummies} that keep the "
                         "outer units' diffusion length near the inner ones'")

    return MosSize(device=spec, w=w_nm, l=l_nm, fingers=fingers, dummies=dummies,
                   sd_columns=sd_columns, bus=bus_nm, ring_width=ring_nm, deep_nwell=deep_nwell,
                   well_ring=well_nm if deep_nwell else None, series=series, rows=rows)
