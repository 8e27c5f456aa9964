# ---------------------------------------------------------------------------
# conftest.py   Shared fixtures: catalogued cells written once per session
# ---------------------------------------------------------------------------

import pytest

from nyara import catalog


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every catalogued cell, with its views written to a session folder."""
    out = tmp_path_factory.mktemp("build")
    cells = catalog.primitives()
    for cell in cells:
        cell.write_views(out)
    return out, cells
