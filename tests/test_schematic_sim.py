# ---------------------------------------------------------------------------
# test_schematic_sim.py   Primitive netlists simulated as drawn in ngspice
# ---------------------------------------------------------------------------

import pytest

from nyara.errors import CheckError
from nyara.ngspice import check_log, model_library, run_ngspice
from nyara.primitives.diff_pair import diff_pair

DECK = """\
* pair netlist at tt
.lib {library} tt
.temp 27
{subckt}
Vdd  vdd 0 1.2
Vg   g   0 0.75
Itail s  0 3u
Xdut vdd vdd g g s 0 {name}
.control
set num_threads=1
op
.endc
.end
"""


# The kit's models pick their bin from the total W while BSIM4 evaluates the finger
# width, so W = 4 with nf = 4 falls outside its bin and ngspice stops on a negative
# Pclm. Extracted netlists carry one device per finger and are not affected.
@pytest.mark.xfail(strict=True, reason="listed miss: kit bins on total W with nf > 1")
def test_pair_netlist_runs_in_ngspice(tmp_path):
    cell = diff_pair("nfet_01v8_lvt", w=1.0, l=0.5, fingers=4, pattern="ABBA", dummies=2)
    deck = DECK.format(library=model_library(), subckt=cell.spice(), name=cell.name)
    try:
        log = run_ngspice(deck, tmp_path)
        check_log(log)
    except CheckError as error:
        pytest.fail(str(error))
