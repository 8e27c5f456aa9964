# ---------------------------------------------------------------------------
# ngspice.py   Batch runs, run logs and the locked corner table
# ---------------------------------------------------------------------------

import functools
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from nyara.errors import CheckError, parse_number, read_text

LIMITS = Path("signoff/droop_detector.limits.toml")
SETTINGS = ("nom", "low", "high")     # resistor and capacitor settings, as the kit names its files
ONE_THREAD = "set num_threads=1"

# ngspice reports errors and failed measurements without always exiting non-zero
NGSPICE_ERROR = re.compile(r"^\s*error\b|failed!|aborted", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# ---------------------------------------------------------------------------
# Kit models and corners
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float               # C
    res: str = "nom"
    cap: str = "nom"


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set, so the kit models cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise CheckError(f"no kit model library at {path}")
    return path


def read_corners(path=LIMITS):
    """Corners of a limits file; a res or cap the file leaves out is nom."""
    return _read_corners(Path(path).resolve())


@functools.cache
def _read_corners(path):
    try:
        limits = tomllib.loads(read_text(path, "the limits file"))
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path}: {error}") from None
    entries = limits.get("corner", [])
    if not entries:
        raise CheckError(f"{path} holds no [[corner]] entries")

    corners = []
    for entry in entries:
        name = entry.get("name", "?")
        missing = [key for key in ("name", "process", "temp") if key not in entry]
        if missing:
            raise CheckError(f"{path}: corner {name} gives no {', '.join(missing)}")
        temp = parse_number(str(entry["temp"]), f"{path}: corner {name} temp")
        corner = Corner(str(name), str(entry["process"]), temp, entry.get("res", "nom"),
                        entry.get("cap", "nom"))
        for part in ("res", "cap"):
            if getattr(corner, part) not in SETTINGS:
                raise CheckError(f"{path}: corner {name} names {part} {getattr(corner, part)}, "
                                 f"which is not one of {', '.join(SETTINGS)}")
        corners.append(corner)
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise CheckError(f"{path} repeats a corner name")
    return tuple(corners)


def corner_lines(corner, library, parts=("res", "cap")):
    """Process section, the passives' settings off nom, and temperature."""
    lines = [f".lib {library} {corner.process}"]
    for part in parts:
        setting = getattr(corner, part)
        if setting != "nom":
            name = f"parameters_{part}_{setting}.spice"
            lines.append(f".include {Path(library).parent / 'continuous' / name}")
    return lines + [f".temp {corner.temp:g}"]


# ---------------------------------------------------------------------------
# Runs and logs
# ---------------------------------------------------------------------------

def run_ngspice(deck, folder, spiceinit=()):
    """Run one deck in batch mode in its own folder, on one thread; returns the run log."""
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "run.log"
    log.unlink(missing_ok=True)
    init = [ONE_THREAD] + [line for line in spiceinit if line != ONE_THREAD]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "bench.sp").write_text(deck)
    # Runs are bounded by their analyses and search counts, not by a time limit,
    # which a slower machine would trip on a good run.
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(done.stdout)
    if done.returncode:
        raise CheckError(f"ngspice in {folder} exited with {done.returncode}; see {log}")
    return log


def check_log(path):
    """Refuse a run log that reports an ngspice error or a failed measurement."""
    lines = read_text(path, "the ngspice run log").splitlines()
    for line_number, line in enumerate(lines, start=1):
        if NGSPICE_ERROR.search(line):
            raise CheckError(f"{path}: line {line_number}: {line.strip()}")


def read_figures(path, names):
    """Figures printed as 'name = value' in a bench's run log; each name exactly once."""
    found = {}
    for number, line in enumerate(read_text(path, "the bench's run log").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise CheckError(f"{path}: line {number} prints {name} a second time")
        found[name] = parse_number(match.group(2), f"{path}: line {number}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CheckError(f"{path} prints no {', '.join(missing)}")
    return found
