# ---------------------------------------------------------------------------
# devices.py   Kit MOS devices, their limits and drawing layers
# ---------------------------------------------------------------------------

from dataclasses import dataclass

from nyara.rules import rule

KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Device:
    name: str                 # full kit name
    short: str                # used in cell names
    polarity: str             # "n" or "p"
    l_min: int                # nm
    l_max: int | None         # nm, None where the model has no upper bound of concern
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
# thick oxide needs difftap.15b plus a grid step.
DEVICES = {
    "sky130_fd_pr__nfet_01v8_lvt": Device(
        name="sky130_fd_pr__nfet_01v8_lvt", short="nlvt", polarity="n",
        l_min=350, l_max=None, w_min=420, thick=False, marks=("lvtn",),
        diff_space=rule("difftap.3"), diff_to_tap=340, tap_width=rule("licon.1")),
    "sky130_fd_pr__pfet_01v8_lvt": Device(
        name="sky130_fd_pr__pfet_01v8_lvt", short="plvt", polarity="p",
        l_min=350, l_max=None, w_min=420, thick=False, marks=("lvtn",),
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
    full = name if name.startswith(KIT_PREFIX) else KIT_PREFIX + str(name)
    if full not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise ValueError(f"device '{name}' is not a Nyara MOS device; known devices: {known}")
    return DEVICES[full]
