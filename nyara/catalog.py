# ---------------------------------------------------------------------------
# catalog.py   Primitive sizes built by make and signed off
# ---------------------------------------------------------------------------

from nyara.primitives.mim_decap import mim_decap
from nyara.primitives.mos import mos

# Each entry builds one cell; signoff/primitives.toml lists the same names.
PRIMITIVES = [
    lambda: mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1),
    lambda: mos("nfet_01v8_lvt", w=1.0, l=1.0, fingers=4, dummies=1),
    lambda: mos("nfet_01v8_lvt", w=0.42, l=0.35, fingers=1, dummies=0),
    lambda: mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1, sd_columns=2),
    lambda: mos("pfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1),
    lambda: mos("pfet_01v8_lvt", w=2.0, l=1.0, fingers=2, dummies=2),
    lambda: mos("nfet_03v3_nvt", w=1.0, l=0.5, fingers=4, dummies=1),
    lambda: mos("nfet_03v3_nvt", w=2.0, l=0.9, fingers=2, dummies=0),
    lambda: mim_decap(width=8.0, length=8.0),
    lambda: mim_decap(width=10.0, length=16.0),
    lambda: mim_decap(width=8.0, length=8.0, columns=2, rows=2),
]


def primitives():
    return [make() for make in PRIMITIVES]
