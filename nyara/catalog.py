# ---------------------------------------------------------------------------
# catalog.py   Primitive sizes built by make and signed off
# ---------------------------------------------------------------------------

from nyara.primitives.header_switch import header_row, header_switch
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

    # header switch segments and an abutted row
    lambda: header_switch(w=0.42, l=0.35, fingers=1),
    lambda: header_switch(w=1.0, l=0.35, fingers=1),
    lambda: header_switch(w=1.0, l=0.35, fingers=4),
    lambda: header_switch(w=2.0, l=0.5, fingers=1),
    lambda: header_row(header_switch(w=1.0, l=0.35, fingers=1), 4),
]


def primitives():
    return [make() for make in PRIMITIVES]
