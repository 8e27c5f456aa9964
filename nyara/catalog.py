# ---------------------------------------------------------------------------
# catalog.py   Cells built by make, by sign-off configuration
# ---------------------------------------------------------------------------

from nyara.blocks import bias
from nyara.blocks.tub import tub_row
from nyara.primitives.diff_pair import diff_pair
from nyara.primitives.diffusion_resistor import diffusion_resistor
from nyara.primitives.header_switch import header_row, header_switch
from nyara.primitives.mirror_row import mirror_row
from nyara.primitives.mim_decap import mim_decap
from nyara.primitives.mos import mos

# Each entry builds one cell; signoff/primitives.toml lists the same names.
# The one-finger cells carry the ring kinds, each the body's only tie.
PRIMITIVES = [
    lambda: mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1),
    lambda: mos("nfet_01v8_lvt", w=1.0, l=1.0, fingers=4, dummies=1),
    lambda: mos("nfet_01v8_lvt", w=0.42, l=0.35, fingers=1, dummies=0),
    lambda: mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1, sd_columns=2),
    lambda: mos("pfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1),
    lambda: mos("pfet_01v8_lvt", w=2.0, l=1.0, fingers=2, dummies=2),
    lambda: mos("nfet_03v3_nvt", w=1.0, l=0.5, fingers=4, dummies=1),
    lambda: mos("nfet_03v3_nvt", w=2.0, l=0.9, fingers=2, dummies=0),

    # p-tap rings
    lambda: mos("nfet_01v8_lvt", w=2.0, l=1.0, fingers=1, dummies=0, ring_width=0.29),

    # n-tap rings
    lambda: mos("pfet_01v8_lvt", w=0.42, l=0.35, fingers=1, dummies=0),
    lambda: mos("pfet_01v8_lvt", w=2.0, l=1.0, fingers=1, dummies=0, ring_width=0.29),

    # p-tap rings over deep n-well
    lambda: mos("nfet_01v8_lvt", w=0.42, l=0.35, fingers=1, dummies=0, deep_nwell=True),
    lambda: mos("nfet_01v8_lvt", w=2.0, l=1.0, fingers=1, dummies=0, ring_width=0.29,
                deep_nwell=True, well_ring=2.0),
    lambda: mos("nfet_03v3_nvt", w=1.0, l=0.5, fingers=1, dummies=0, deep_nwell=True),

    # differential pairs
    lambda: diff_pair("nfet_01v8_lvt", w=1.0, l=0.5, fingers=4, pattern="ABBA", dummies=2),
    lambda: diff_pair("pfet_01v8_lvt", w=1.0, l=0.5, fingers=8, pattern="ABBA", dummies=2),
    lambda: diff_pair("nfet_01v8_lvt", w=2.0, l=1.0, fingers=8, pattern="ABBA/BAAB", dummies=2),
    lambda: diff_pair("nfet_01v8_lvt", w=1.0, l=1.145, fingers=8, pattern="ABBA/BAAB",
                      dummies=2),

    # mirror rows: reference first
    lambda: mirror_row("nfet_01v8_lvt", w=1.0, l=1.0, ratios=[2, 1, 2, 4], dummies=2),
    lambda: mirror_row("pfet_01v8_lvt", w=0.5, l=1.0, ratios=[1, 2, 4], dummies=2),
    lambda: mirror_row("nfet_01v8_lvt", w=0.42, l=0.5, ratios=[2, 2], dummies=3),
    lambda: mirror_row("pfet_01v8_lvt", w=1.745, l=3.02, ratios=[5, 2], dummies=2, bus=0.325),

    # mirror rows with a source bus per device: the bias cell's 1:4 pair and its native cascodes
    lambda: mirror_row("nfet_01v8_lvt", w=5.0, l=2.0, ratios=[1, 4], dummies=3,
                       sources="separate"),
    lambda: mirror_row("nfet_03v3_nvt", w=0.42, l=0.9, ratios=[8, 8], dummies=2,
                       sources="separate"),

    # MiM decap tiles and an abutted array
    lambda: mim_decap(width=8.0, length=8.0),
    lambda: mim_decap(width=10.0, length=16.0),
    lambda: mim_decap(width=8.0, length=8.0, columns=2, rows=2),

    # header switch segments and an abutted row
    lambda: header_switch(w=0.42, l=0.35, fingers=1),
    lambda: header_switch(w=1.0, l=0.35, fingers=1),
    lambda: header_switch(w=1.0, l=0.35, fingers=4),
    lambda: header_switch(w=2.0, l=0.5, fingers=1),
    lambda: header_row(header_switch(w=1.0, l=0.35, fingers=1), 4),

    # series stacks
    lambda: mos("pfet_01v8_lvt", w=0.42, l=16, fingers=20, dummies=0, series=True, rows=4),
    lambda: mos("nfet_03v3_nvt", w=0.42, l=0.9, fingers=4, series=True),

    # diffusion resistors
    lambda: diffusion_resistor(w=0.5, l=50.5, segments=8, dummies=1),
    lambda: diffusion_resistor(w=0.42, l=2.1, segments=3, dummies=2),
    lambda: diffusion_resistor(w=1.0, l=10.0, segments=1, dummies=0),
    lambda: diffusion_resistor(w=0.715, l=24.425, segments=4, dummies=1),
    lambda: diffusion_resistor(w=0.525, l=2.1, segments=1, dummies=0),

    # one deep n-well tub around two lvt cells and a native
    lambda: tub_row([mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, dummies=1),
                     mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, dummies=1),
                     mos("nfet_03v3_nvt", w=1.0, l=0.5, fingers=1, dummies=0)]),
]


# Blocks of the droop detector, drawn from the sizing file; the netlist each writes is
# the one its own make target writes from the same file.
def bias_cell():
    return bias.layout(*bias.read_sizing())


BLOCKS = [bias_cell]

# each signoff/NAME.toml and the cells it lists
CONFIGURATIONS = {
    "primitives": PRIMITIVES,
    "droop_detector": BLOCKS,
}


def primitives():
    return [make() for make in PRIMITIVES]


def cells(configuration=None):
    """Every catalogued cell, or those of one sign-off configuration."""
    if configuration is None:
        return [make() for makers in CONFIGURATIONS.values() for make in makers]
    if configuration not in CONFIGURATIONS:
        known = ", ".join(CONFIGURATIONS)
        raise ValueError(f"no sign-off configuration '{configuration}' is catalogued; known: {known}")
    return [make() for make in CONFIGURATIONS[configuration]]
