# ---------------------------------------------------------------------------
# common.py   Configuration and catalogue readers for the own checks
# ---------------------------------------------------------------------------

import tomllib
from pathlib import Path

from nyara import catalog
from nyara.errors import CheckError, read_text
from nyara.ngspice import read_corners


def read_config(path):
    """[vars] of a signoff configuration and the corners of the limits it includes, by name."""
    try:
        config = tomllib.loads(read_text(path, "the signoff configuration"))
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    root = Path(path).resolve().parents[1]
    includes = config.get("include", [])
    corners = {}
    for include in [includes] if isinstance(includes, str) else includes:
        corners.update((corner.name, corner) for corner in read_corners(root / include))
    return config.get("vars", {}), corners


def config_var(config_vars, name, path):
    value = config_vars.get(name)
    if not value:
        raise CheckError(f"{path} names no {name} in [vars]")
    return value


def catalogued(name):
    for cell in catalog.cells():
        if cell.name == name:
            return cell
    raise CheckError(f"no catalogued cell is named {name}")
