# ---------------------------------------------------------------------------
# gmid.py   gm/ID sweeps of the detector's devices at every corner
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nyara.devices import kit_device
from nyara.errors import CheckError, parse_number, read_text
from nyara.netlist import number
from nyara.ngspice import LIMITS, check_log, model_library, read_corners, run_ngspice
from nyara.sizing import pelgrom
from nyara.sizing.tables import (COLUMNS, GENERATOR, length_text, read_table, significant,
                                 table_name)

WIDTH = 5.0                   # um, nf = 1
VDS = (0.1, 0.3, 0.6)         # V; 0.6 V is VIN/2 at 1.2 V
VGS_MAX = 1.2                 # V
STEP = 0.01                   # V
SIZE_LIMIT = 300_000          # bytes, above which every other VGS point is dropped
# The device's own id is read rather than the drain source's current, which adds
# junction leakage that depends on the drawn diffusion and bends the weak end.
VECTORS = ("id", "gm", "gds", "vdsat")

PLOT_CORNER = "tt"
PLOT_VDS = 0.3


@dataclass(frozen=True)
class Sweep:
    device: str
    lengths: tuple            # um
    vgs_min: float            # V


# The native is a depletion device at the hot corners, so its sweep starts below zero.
SWEEPS = (
    Sweep("nfet_01v8_lvt", (0.35, 0.5, 1, 2, 4), 0.0),
    Sweep("pfet_01v8_lvt", (0.35, 0.5, 1, 2, 4), 0.0),
    Sweep("nfet_03v3_nvt", (0.5, 0.7, 0.9), -0.3),
)


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

def kit_sections(library):
    text = read_text(library, "the kit model library")
    return set(re.findall(r"^\.lib\s+(\S+)\s*$", text, re.MULTILINE))


def check_processes(corners, library):
    """Refuse a corner whose process is no section of the kit library."""
    sections = kit_sections(library)
    for corner in corners:
        if corner.process not in sections:
            raise CheckError(f"corner {corner.name} names process {corner.process}, which is "
                             "not a section of the kit library")
    return corners


# ---------------------------------------------------------------------------
# Sweep decks
# ---------------------------------------------------------------------------

def vgs_points(vgs_min):
    count = round((VGS_MAX - vgs_min) / STEP) + 1
    return np.round(vgs_min + STEP * np.arange(count), 6)


def operating_vectors(kit):
    return [f"@m.xm1.m{kit.name}[{name}]" for name in VECTORS]


def sweep_deck(device, length, vgs_min, corner, library):
    """DC sweeps of VGS at each VDS; a pfet is swept with negative gate and drain."""
    kit = kit_device(device)
    sign = -1 if kit.polarity == "p" else 1
    vectors = " ".join(operating_vectors(kit))
    lines = [
        f"* gm/ID sweep: {kit.name}, L = {length:g} um, W = {WIDTH:g} um, corner {corner.name}",
        f".lib {library} {corner.process}",
        f".temp {corner.temp:g}",
        "",
        "Vd    d 0 0",
        "Vg    g 0 0",
        f"Xm1   d g 0 0 {kit.name} w={number(WIDTH)} l={number(length)} nf=1",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
    ]
    for index, vds in enumerate(VDS):
        lines += [
            f"alter Vd dc = {number(sign * vds)}",
            f"dc Vg {number(sign * vgs_min)} {number(sign * VGS_MAX)} {number(sign * STEP)}",
            f"wrdata vds{index}.txt {vectors}",
        ]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_wrdata(path, vgs):
    """Columns of one wrdata file: the sweep and the four operating vectors."""
    lines = read_text(path, "the sweep output").splitlines()
    if not lines:
        raise CheckError(f"{path} is empty")
    names = lines[0].split()
    if len(names) != 1 + len(VECTORS):
        raise CheckError(f"{path}: line 1 names {len(names)} columns, not {1 + len(VECTORS)}")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise CheckError(f"{path}: line {line_number} has {len(words)} values, not "
                             f"{len(names)}")
        rows.append([parse_number(word, f"{path}: line {line_number}") for word in words])
    if len(rows) != len(vgs):
        raise CheckError(f"{path} holds {len(rows)} points, not {len(vgs)}")
    data = np.array(rows)
    if not np.allclose(np.abs(data[:, 0]), np.abs(vgs), atol=1e-6):
        raise CheckError(f"{path}: the swept VGS is not the expected {vgs[0]:g} to "
                         f"{vgs[-1]:g} V in {STEP:g} V steps")
    return data


def sweep_points(data, vgs, vds):
    """Table rows (vgs, vds, id_w, gm_id, gm_gds, vdsat) of one wrdata file, as magnitudes."""
    current, gm, gds, vdsat = (np.abs(data[:, k]) for k in range(1, 5))
    if np.any(current <= 0) or np.any(gm <= 0) or np.any(gds <= 0):
        raise CheckError("a swept point has a zero drain current, gm or gds")
    return np.column_stack([vgs, np.full(len(vgs), vds), current / WIDTH, gm / current,
                            gm / gds, vdsat])


def run_sweep(job):
    """One (device, L, corner) run in its own folder; returns its table rows."""
    device, length, vgs_min, corner, library, folder = job
    log = run_ngspice(sweep_deck(device, length, vgs_min, corner, library), folder)
    check_log(log)
    vgs = vgs_points(vgs_min)
    parts = [sweep_points(read_wrdata(Path(folder) / f"vds{index}.txt", vgs), vgs, vds)
             for index, vds in enumerate(VDS)]
    return np.vstack(parts)


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def table_text(device, length, vgs_min, corners, results, thin):
    kit = kit_device(device)
    step = 2 * STEP if thin else STEP
    lines = []
    for corner in corners:
        for row in results[corner.name]:
            if thin and round((row[0] - vgs_min) / STEP) % 2:
                continue
            lines.append(",".join([corner.name, *(significant(value) for value in row)]))
    header = [
        GENERATOR,
        f"# device={kit.name} l_um={length:g} w_um={WIDTH:g} nf=1 vsb=0 vgs_step={step:g} "
        f"rows={len(lines)}",
        "# per width at nf = 1 from the device's own id; a pfet's vgs, vds, id_w and vdsat "
        "are magnitudes",
        ",".join(COLUMNS),
    ]
    return "\n".join(header + lines) + "\n"


def write_table(folder, device, length, vgs_min, corners, results):
    text = table_text(device, length, vgs_min, corners, results, thin=False)
    if len(text) > SIZE_LIMIT:
        text = table_text(device, length, vgs_min, corners, results, thin=True)
    path = Path(folder) / table_name(device, length)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def check_falling(table):
    """Every curve must fall from its gm/ID peak to the end of the sweep."""
    for (corner, vds), curve in table.curves.items():
        if curve.stop != len(curve.vgs):
            raise CheckError(f"{table.path}: gm/ID at {corner}, VDS {vds:g} V rises again "
                             f"at VGS {curve.vgs[curve.stop]:g} V")


# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------

def plot_device(sweep, tables, path, corners, mpl_folder):
    os.environ["MPLCONFIGDIR"] = str(Path(mpl_folder).resolve())
    Path(mpl_folder).mkdir(parents=True, exist_ok=True)
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    temp = next(corner.temp for corner in corners if corner.name == PLOT_CORNER)
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 3.6), dpi=100)
    for length in sweep.lengths:
        curve = tables[length].curve(PLOT_CORNER, PLOT_VDS)
        part = slice(curve.start, curve.stop)
        label = f"L = {length:g} um"
        left.semilogx(curve.id_w[part], curve.gm_id[part], label=label)
        right.semilogy(curve.gm_id[part], curve.gm_gds[part], label=label)

    left.set_xlabel("ID/W (A/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("gm/gds")
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
    right.legend(fontsize=8)
    kit = kit_device(sweep.device)
    figure.suptitle(f"{kit.name}, {PLOT_CORNER} ({temp:g} C), |VDS| = {PLOT_VDS:g} V, "
                    f"W = {WIDTH:g} um", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)
    return path


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run_all(jobs, workers):
    """Results in job order; every run that fails is named with its folder or file."""
    results, failed = [], []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, job) for function, job in jobs]
        for future in futures:
            try:
                results.append(future.result())
            except CheckError as error:
                failed.append(str(error))
    if failed:
        raise CheckError(f"{len(failed)} of {len(jobs)} runs failed: " + "; ".join(failed))
    return results


def sweep_tables(corners, library, run, tables_folder, workers):
    jobs, keys = [], []
    for sweep in SWEEPS:
        for length in sweep.lengths:
            for corner in corners:
                folder = Path(run) / "sweeps" / (f"{sweep.device}_l{length_text(length)}_"
                                                 f"{corner.name}")
                jobs.append((run_sweep, (sweep.device, length, sweep.vgs_min, corner,
                                         library, folder)))
                keys.append((sweep.device, length, corner.name))
    rows = dict(zip(keys, run_all(jobs, workers)))

    written = []
    for sweep in SWEEPS:
        for length in sweep.lengths:
            results = {corner.name: rows[(sweep.device, length, corner.name)]
                       for corner in corners}
            written.append(write_table(tables_folder, sweep.device, length, sweep.vgs_min,
                                       corners, results))
    return written, len(jobs)


def make_tables(args, corners, library):
    start = time.monotonic()
    written, count = sweep_tables(corners, library, args.run, args.tables, args.jobs)
    print(f"gmid: {count} sweeps in {time.monotonic() - start:.0f} s on {args.jobs} workers")
    for path in written:
        print(f"gmid: {path} {path.stat().st_size} bytes")

    for sweep in SWEEPS:
        tables = {length: read_table(Path(args.tables) / table_name(sweep.device, length))
                  for length in sweep.lengths}
        for table in tables.values():
            check_falling(table)
        path = plot_device(sweep, tables, Path(args.plots) / f"gmid_{sweep.device}.png",
                           corners, Path(args.run) / "matplotlib")
        print(f"gmid: {path} {path.stat().st_size} bytes")


def make_pelgrom(args, corners, library):
    """Runs the pairs and writes the file; returns the number of failed area checks."""
    start = time.monotonic()
    jobs = pelgrom.jobs(corners, library, Path(args.run) / "pelgrom", args.tables)
    rows = run_all(jobs, args.jobs)
    checks = pelgrom.area_checks(rows)
    path = pelgrom.write(args.pelgrom, rows, corners)
    print(f"gmid: {len(rows)} Monte Carlo runs in {time.monotonic() - start:.0f} s")
    for row in rows:
        print(f"gmid: {row.device} {row.w:g}/{row.l:g} um sigma {row.sigma_mv:.3f} mV "
              f"A_VT {row.avt:.2f} mV um")
    failed = 0
    for text, ok in checks:
        print(f"gmid: {text}  {'ok' if ok else 'FAIL'}")
        failed += not ok
    print(f"gmid: {path}")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nyara.sizing.gmid")
    parser.add_argument("--jobs", type=int, default=4, help="worker processes")
    parser.add_argument("--limits", default=str(LIMITS), help="locked limits with the corners")
    parser.add_argument("--run", default="build/gmid", help="run folders")
    parser.add_argument("--tables", default="sizing/gmid", help="folder of the table files")
    parser.add_argument("--pelgrom", default="sizing/pelgrom.csv", help="Pelgrom file")
    parser.add_argument("--plots", default="doc", help="folder of gmid_DEVICE.png")
    parser.add_argument("--part", choices=("tables", "pelgrom", "all"), default="all")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        library = model_library()
        corners = check_processes(read_corners(args.limits), library)
        if args.part in ("tables", "all"):
            make_tables(args, corners, library)
        if args.part in ("pelgrom", "all"):
            failed = make_pelgrom(args, corners, library)
            if failed:
                print(f"gmid: FAIL: {failed} area check(s) outside the sampling error",
                      file=sys.stderr)
                return 1
    except CheckError as error:
        print(f"gmid: FAIL: {error}", file=sys.stderr)
        return 1
    print("gmid: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
