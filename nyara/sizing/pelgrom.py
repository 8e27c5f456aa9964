# ---------------------------------------------------------------------------
# pelgrom.py   Threshold mismatch of device pairs by Monte Carlo
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from nyara.devices import kit_device
from nyara.errors import CheckError, parse_number, read_text
from nyara.netlist import number
from nyara.ngspice import check_log, run_ngspice
from nyara.sizing.tables import (GENERATOR, PELGROM_COLUMNS, PelgromRow, length_text, load,
                                 short_name, significant)

CORNER = "tt"
GM_ID = 15                    # 1/V, bias of both devices, from the tables
BIAS_VDS = 0.3                # V, table column the bias current is read from
SAMPLES = 200
SIGMA_LIMIT = 3               # standard errors of the sigma ratio

# W and L in um. Every geometry draws its own block of seeds, so that the two
# areas at one L are independent samples and their sigma ratio is a real check.
GEOMETRIES = (
    ("nfet_01v8_lvt", 2, 0.5),
    ("nfet_01v8_lvt", 8, 0.5),
    ("nfet_01v8_lvt", 4, 1),
    ("nfet_01v8_lvt", 16, 1),
    ("pfet_01v8_lvt", 2, 0.5),
    ("pfet_01v8_lvt", 8, 0.5),
    ("pfet_01v8_lvt", 4, 1),
    ("pfet_01v8_lvt", 16, 1),
)

SAMPLE = re.compile(r"^sample\s+(\S+)\s+dvgs\s*=\s*(\S+)\s*$")


def first_seed(index):
    # ngspice refuses seed 0
    return 1 + index * SAMPLES


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def pair_deck(device, w, l, current, seed, corner, library, samples=SAMPLES):
    """Two diode-connected devices at one current, sampled afresh after each setseed."""
    kit = kit_device(device)
    if kit.polarity == "n":
        sources = [f"Ia    0 a {current:.6g}", f"Ib    0 b {current:.6g}"]
    else:
        sources = [f"Ia    a 0 {current:.6g}", f"Ib    b 0 {current:.6g}"]
    size = f"w={number(w)} l={number(l)} nf=1"
    return "\n".join([
        f"* Pelgrom pair: {kit.name}, W/L = {w:g}/{l:g} um, {samples} samples",
        f".lib {library} {corner.process}_mm",
        f".temp {corner.temp:g}",
        "",
        *sources,
        f"Xa    a a 0 0 {kit.name} {size}",
        f"Xb    b b 0 0 {kit.name} {size}",
        "",
        ".control",
        "set num_threads=1",
        "let k = 0",
        f"dowhile k < {samples}",
        f"  let seed = {seed} + k",
        "  setseed $&seed",
        "  reset",
        "  op",
        "  let dvgs = v(a) - v(b)",
        '  echo "sample $&k dvgs = $&dvgs"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def read_samples(path, samples=SAMPLES):
    """Delta VGS of every sample in V, each sample printed exactly once."""
    check_log(path)
    found = {}
    for line_number, line in enumerate(read_text(path, "the Monte Carlo log").splitlines(),
                                       start=1):
        match = SAMPLE.match(line)
        if not match:
            continue
        where = f"{path}: line {line_number}"
        index = parse_number(match.group(1), where)
        if index != int(index) or not 0 <= index < samples:
            raise CheckError(f"{where}: sample {match.group(1)} is not one of 0 to "
                             f"{samples - 1}")
        if int(index) in found:
            raise CheckError(f"{where}: sample {int(index)} is printed a second time")
        found[int(index)] = parse_number(match.group(2), where)
    if len(found) != samples:
        raise CheckError(f"{path} holds {len(found)} samples, not {samples}")
    return np.array([found[k] for k in range(samples)])


def summary(device, w, l, seed, current, dvgs):
    sigma_mv = float(np.std(dvgs, ddof=1)) * 1e3
    return PelgromRow(short_name(device), w, l, len(dvgs), seed, current * 1e6,
                      float(np.mean(dvgs)) * 1e3, sigma_mv, sigma_mv * math.sqrt(w * l))


def run_pair(job):
    device, w, l, current, seed, corner, library, folder = job
    log = run_ngspice(pair_deck(device, w, l, current, seed, corner, library), folder)
    return summary(device, w, l, seed, current, read_samples(log))


def jobs(corners, library, run, tables):
    """One Monte Carlo run for each geometry, biased at the tables' gm/ID 15 current."""
    corner = next((corner for corner in corners if corner.name == CORNER), None)
    if corner is None:
        raise CheckError(f"the corners hold no {CORNER}, where the mismatch is measured")
    found = []
    for index, (device, w, l) in enumerate(GEOMETRIES):
        point = load(device, l, tables).lookup(GM_ID, CORNER, BIAS_VDS)
        folder = Path(run) / f"{device}_w{length_text(w)}_l{length_text(l)}"
        found.append((run_pair, (device, w, l, point.id_w * w, first_seed(index), corner,
                                 library, folder)))
    return found


# ---------------------------------------------------------------------------
# Area scaling
# ---------------------------------------------------------------------------

def ratio_error(samples_a, samples_b):
    """Standard error of the ratio of two sample sigmas, relative."""
    return math.sqrt(1 / (2 * (samples_a - 1)) + 1 / (2 * (samples_b - 1)))


def area_checks(rows):
    """Sigma of each smaller area over the next larger one at one L, against sqrt(area)."""
    groups = {}
    for row in rows:
        groups.setdefault((row.device, row.l), []).append(row)
    checks = []
    for (device, l), group in groups.items():
        if len(group) < 2:
            raise CheckError(f"{device} at L = {l:g} um has a single area, so its scaling "
                             "cannot be checked")
        group = sorted(group, key=lambda row: row.w * row.l)
        for small, large in zip(group, group[1:]):
            if small.w * small.l == large.w * large.l:
                raise CheckError(f"{device} at L = {l:g} um holds two rows of one area")
            expected = math.sqrt(large.w * large.l / (small.w * small.l))
            deviation = small.sigma_mv / large.sigma_mv / expected - 1
            limit = SIGMA_LIMIT * ratio_error(small.samples, large.samples)
            checks.append((f"{device} sigma {small.w:g}/{small.l:g} over {large.w:g}/"
                           f"{large.l:g} um {small.sigma_mv / large.sigma_mv:.3f}, sqrt of "
                           f"the area ratio {expected:.3f} ({100 * deviation:+.1f}%, limit "
                           f"{100 * limit:.1f}%)", abs(deviation) <= limit))
    return checks


# ---------------------------------------------------------------------------
# File
# ---------------------------------------------------------------------------

def write(path, rows, corners):
    corner = next(corner for corner in corners if corner.name == CORNER)
    lines = [
        GENERATOR,
        f"# corner={CORNER} section={corner.process}_mm temp_c={corner.temp:g} "
        f"gm_id={GM_ID} samples={SAMPLES} rows={len(rows)}",
        "# two diode-connected devices; sample k is drawn after setseed first_seed + k",
        ",".join(PELGROM_COLUMNS),
    ]
    for row in rows:
        lines.append(",".join([row.device, f"{row.w:g}", f"{row.l:g}", str(row.samples),
                               str(row.first_seed)]
                              + [significant(value) for value in
                                 (row.current, row.mean_mv, row.sigma_mv, row.avt)]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
