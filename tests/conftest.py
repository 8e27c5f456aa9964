# ---------------------------------------------------------------------------
# conftest.py   Shared fixtures: catalogued cells and bench runs
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from nyara import catalog
from nyara.ngspice import check_log, model_library, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_DEVICE = "sky130_fd_pr__"


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every catalogued cell, with its views written to a session folder."""
    out = tmp_path_factory.mktemp("build")
    cells = catalog.primitives()
    for cell in cells:
        cell.write_views(out)
    return out, cells


class Bench:
    """Bench decks run on a cell in the order signoff writes them: the kit's models
    at tt, the temperature, the parameters, the cell, then the deck after its title
    line with $ROOT filled in. The models are left out unless the cell or the deck
    names a kit device, so that a stand-in of ideal elements runs without them."""

    def __init__(self, folder):
        self.folder = folder

    def cell(self, case, **fields):
        """A stand-in from tests/cases with its fields in braces filled in."""
        text = (CASES / case).read_text()
        for key, value in fields.items():
            text = text.replace("{" + key + "}", str(value))
        return text

    def __call__(self, deck, cell, folder=".", temp=27, **params):
        """Run log of one run, in its own folder under the test's; an ngspice error
        or a failed measure raises CheckError."""
        body = (ROOT / deck).read_text().split("\n", 1)[1].replace("$ROOT", str(ROOT))
        lines = [f"* {Path(deck).name} in a test"]
        if KIT_DEVICE in cell or KIT_DEVICE in body:
            lines.append(f".lib {model_library()} tt")
        lines.append(f".temp {temp}")
        lines += [f".param {key}={value}" for key, value in params.items()]
        log = run_ngspice("\n".join(lines + [cell, body]), self.folder / folder)
        check_log(log)
        return log


@pytest.fixture
def bench(tmp_path):
    return Bench(tmp_path)
