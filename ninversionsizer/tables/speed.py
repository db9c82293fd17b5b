"""Speed of the table build against one ngspice run per point, and of the table lookup."""

import argparse
import math
import os
import platform
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures.process import BrokenProcessPool
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .. import kit
from . import build, lookup, proof
from .build import (AXES, AXIS_NAMES, CORNERS, DEVICES, FINGER_WIDTH, FINGERS, TEMPERATURES,
                     TableError)

COMMAND = "make speed"
DEVICE = "sg13_lv_nmos"
CORNER = "mos_tt"
TEMPERATURE = 27

NAIVE_POINTS = 1000
SEED = 1
AGREEMENT = 1.0
LOOKUP_POINTS = 1_000_000
LOOKUP_REPEATS = 3

OUT = Path("runs/tables.md")
SCRATCH = Path("build/runs/speed")

FIGURES = ("commit", "cpu", "cpu_count", "nproc", "load", "ngspice", "workers", "build_jobs", "build_seconds",
           "build_points", "parent_rss_kib", "child_rss_kib", "table_files", "table_bytes",
           "batch_seconds", "batch_points", "naive_points", "naive_seconds", "naive_difference",
           "lookup_points", "lookup_seconds", "scipy_seconds", "channel_seconds")


class SpeedError(RuntimeError):
    pass


# machine and tree
def cpu_model(path="/proc/cpuinfo"):
    try:
        text = Path(path).read_text()
    except OSError:
        return platform.machine()
    match = re.search(r"^model name\s*:\s*(.+)$", text, re.MULTILINE)
    return match.group(1).strip() if match else platform.machine()


def ngspice_version():
    env = kit.environment()
    if shutil.which("ngspice", path=env.get("PATH")) is None:
        raise SpeedError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-v"], env=env, capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if result.returncode != 0 or not match:
        raise SpeedError(f"ngspice -v gave no version (exit status {result.returncode})")
    return match.group(0)


# grid
def grid_shape(axes=AXES):
    return tuple(len(axes[name]) for name in AXIS_NAMES)


def job_points(axes=AXES):
    """Operating points of one corner and temperature, both devices."""
    return len(DEVICES) * math.prod(grid_shape(axes))


def draw(count, axes=AXES, seed=SEED):
    """Grid indices [L, VGS, VDS, VSB] of count distinct points of one device."""
    shape = grid_shape(axes)
    total = math.prod(shape)
    if not 1 <= count <= total:
        raise SpeedError(f"{count} naive points do not fit a grid of {total}")
    flat = np.random.default_rng(seed).choice(total, size=count, replace=False)
    return np.stack(np.unravel_index(flat, shape), axis=-1)


def grid_values(index, axes=AXES):
    return {name: axes[name][position] for name, position in zip(AXIS_NAMES, index)}


def describe(values):
    return (f"L {values['length_um']:g} um, VGS {values['vgs_v']:g} V, VDS {values['vds_v']:g} V, "
            f"VSB {values['vsb_v']:g} V")


# table build
def folder_size(folder):
    files = sorted(Path(folder).glob("*.npz"))
    return len(files), sum(path.stat().st_size for path in files)


def measure_build(folder, workers, corners, temperatures):
    """Whole table set on a pool of workers: wall time, peak memory and size."""
    started = time.perf_counter()
    build.build(folder / "tables", folder / "runs", corners=corners, temperatures=temperatures,
                 jobs=workers, command=COMMAND)
    seconds = time.perf_counter() - started

    # Read both peaks now, before this process runs anything larger of its own.
    parent = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    child = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    files, size = folder_size(folder / "tables")
    jobs = len(corners) * len(temperatures)
    if files != len(DEVICES) * jobs:
        raise SpeedError(f"the build left {files} tables in {folder / 'tables'}, "
                         f"not {len(DEVICES) * jobs}")
    return {"build_jobs": jobs, "build_seconds": seconds, "build_points": jobs * job_points(),
            "parent_rss_kib": parent, "child_rss_kib": child, "table_files": files,
            "table_bytes": size}


def measure_batch(folder, axes=AXES):
    """One corner and temperature alone in this process, as on one worker."""
    (folder / "tables").mkdir(parents=True, exist_ok=True)
    _, _, seconds = build.build_one(CORNER, TEMPERATURE, folder / "tables", folder / "runs", axes,
                                     build.kit_version(), COMMAND)
    return {"batch_seconds": seconds, "batch_points": job_points(axes)}


# naive way
def naive_deck(values, number):
    """One .op of one device at one grid point, printing what the batch sweep saves."""
    name = "xdevice"
    lines = [f"naive point {number}, {DEVICE} at {CORNER} and {TEMPERATURE} C",
             f".lib cornerMOSlv.lib {CORNER}",
             f".temp {TEMPERATURE}",
             f"vdrain d 0 {proof.volts(values['vds_v'])}",
             f"vgate g 0 {proof.volts(values['vgs_v'])}",
             f"vbulk b 0 {proof.volts(-values['vsb_v'])}",
             f"{name} d g 0 b {DEVICE} w={FINGER_WIDTH * FINGERS:g}u "
             f"l={values['length_um']:g}u ng={FINGERS}",
             ".control",
             "op",
             "print " + " ".join(build.operating_point_name(DEVICE, name, quantity)
                                 for quantity in build.OPERATING_POINT),
             f"let id = abs({build.operating_point_name(DEVICE, name, 'ids')})",
             "print id",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def run_naive(indices, folder, axes=AXES):
    """Every point in its own ngspice process, one after another; seconds and ID of each."""
    currents = []
    started = time.perf_counter()
    for number, index in enumerate(indices, 1):
        values = grid_values(index, axes)
        try:
            printed = proof.simulate(naive_deck(values, number), folder, names=("id",))
        except proof.ProofError as error:
            raise SpeedError(f"naive point {number} at {describe(values)}: {error}") from None
        currents.append(printed["id"])
    return time.perf_counter() - started, np.array(currents)


def agreement(naive, table, limit=AGREEMENT):
    """Largest ID difference in percent of the table's, failing above the limit."""
    naive, table = np.asarray(naive, dtype=float), np.asarray(table, dtype=float)
    difference = 100.0 * np.abs(naive - table) / np.abs(table)
    worst = int(np.argmax(np.where(np.isfinite(difference), difference, np.inf)))
    if not difference[worst] <= limit:
        raise SpeedError(f"naive point {worst + 1} gives ID {naive[worst]:.6g} A, "
                         f"{difference[worst]:.3g} % off the table's {table[worst]:.6g} A, "
                         f"more than {limit:g} %")
    return float(difference[worst])


def measure_naive(count, folder, table_folder, axes=AXES):
    indices = draw(count, axes)
    seconds, currents = run_naive(indices, folder, axes)
    path = Path(table_folder) / build.file_name(DEVICE, CORNER, TEMPERATURE)
    _, arrays = build.read_table(path, DEVICE, CORNER, TEMPERATURE)
    expected = arrays["id"][tuple(indices.T)]
    return {"naive_points": count, "naive_seconds": seconds,
            "naive_difference": agreement(currents, expected)}


# lookup
def lookup_points(table, count, seed=SEED):
    rng = np.random.default_rng(seed)
    axes = table.axes
    length = np.exp(rng.uniform(np.log(axes["length_um"][0]), np.log(axes["length_um"][-1]), count))
    return [length] + [rng.uniform(axes[name][0], axes[name][-1], count) for name in AXIS_NAMES[1:]]


def best_time(call, repeats=LOOKUP_REPEATS):
    best = math.inf
    for _ in range(repeats):
        started = time.perf_counter()
        call()
        best = min(best, time.perf_counter() - started)
    return best


def scipy_interpolation(table_folder):
    """The interpolation of the earlier lookup: scipy's RegularGridInterpolator on the stored
    grid, once for the quantities and once each for n and log IS."""
    path = Path(table_folder) / build.file_name(DEVICE, CORNER, TEMPERATURE)
    info, arrays = build.read_table(path, DEVICE, CORNER, TEMPERATURE)
    table = lookup.Table(info, arrays, path)
    grid = [np.log(table.axes["length_um"])] + [table.axes[name] for name in AXIS_NAMES[1:]]
    stacked = np.stack([table.stored(quantity, arrays) for quantity in build.QUANTITIES], axis=-1)
    slope, log_specific = table.ekv(arrays)
    curve_grid = (grid[0], grid[2], grid[3])
    interpolators = (RegularGridInterpolator(grid, stacked),
                     RegularGridInterpolator(curve_grid, slope),
                     RegularGridInterpolator(curve_grid, log_specific))

    def run(points):
        flat = np.stack([np.log(points[0])] + list(points[1:]), axis=-1)
        curve = flat[:, [0, 2, 3]]
        return (interpolators[0](flat), interpolators[1](curve), interpolators[2](curve))
    return run


def channel_points(table, count, seed=SEED):
    """Points with VDS of either sign whose swapped VGD and VDB stay inside the table."""
    rng = np.random.default_rng(seed)
    axes = table.axes
    length = np.exp(rng.uniform(np.log(axes["length_um"][0]), np.log(axes["length_um"][-1]), count))
    vsb = rng.uniform(axes["vsb_v"][-1] - 0.1, axes["vsb_v"][-1], count)
    vds = rng.uniform(0.1 - axes["vsb_v"][-1], 1.0, count)
    vgs = rng.uniform(axes["vgs_v"][0], axes["vgs_v"][-1] - 0.5, count)
    return length, vgs, vds, vsb


def measure_lookup(table_folder, count=LOOKUP_POINTS, repeats=LOOKUP_REPEATS):
    table = lookup.load(DEVICE, CORNER, TEMPERATURE, folder=table_folder)
    points = lookup_points(table, count)
    reference = scipy_interpolation(table_folder)
    swapped = channel_points(table, count)
    return {"lookup_points": count,
            "lookup_seconds": best_time(lambda: table.at(*points), repeats),
            "scipy_seconds": best_time(lambda: reference(points), repeats),
            "channel_seconds": best_time(lambda: table.channel(*swapped), repeats)}


# report
def rounded(value, digits=3):
    """Value to about that many significant figures, without an exponent."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    places = digits - 1 - math.floor(math.log10(abs(value)))
    return f"{round(value, places):,.{max(places, 0)}f}"


def mebibytes(kib):
    return f"{rounded(kib / 1024)} MiB"


def ratio(naive_per_point, batch_per_point):
    return naive_per_point / batch_per_point


def comparison(naive_per_point, batch_per_point):
    value = ratio(naive_per_point, batch_per_point)
    if value >= 1:
        return f"The naive way takes {rounded(value)} times as long per point as the batch sweep."
    return f"The batch sweep takes {rounded(1 / value)} times as long per point as the naive way."


def report(figures):
    """Text of runs/tables.md from the measured figures."""
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SpeedError(f"the report lacks {', '.join(missing)}")
    made = f"`{COMMAND}`"
    workers = figures["workers"]
    points = figures["naive_points"]
    build_rate = figures["build_points"] / figures["build_seconds"]
    batch_point = figures["batch_seconds"] / figures["batch_points"]
    naive_point = figures["naive_seconds"] / figures["naive_points"]
    lookup_rate = figures["lookup_points"] / figures["lookup_seconds"]
    scipy_rate = figures["lookup_points"] / figures["scipy_seconds"]
    channel_rate = figures["lookup_points"] / figures["channel_seconds"]
    grid = " × ".join(str(size) for size in grid_shape())

    rows = [
        (f"Table build, {figures['build_jobs']} jobs on {workers} workers, wall time",
         f"{rounded(figures['build_seconds'])} s"),
        ("Operating points in the build", f"{figures['build_points']:,}"),
        ("Build rate", f"{rounded(build_rate)} points/s"),
        ("Peak memory of the parent process", mebibytes(figures["parent_rss_kib"])),
        ("Peak memory of the largest worker or ngspice process",
         mebibytes(figures["child_rss_kib"])),
        (f"Size of the {figures['table_files']} table files",
         mebibytes(figures["table_bytes"] / 1024)),
        (f"Batch, one {CORNER} {TEMPERATURE} C job on one worker, "
         f"{figures['batch_points']:,} points",
         f"{rounded(figures['batch_seconds'])} s, {rounded(batch_point * 1e3)} ms per point"),
        (f"Naive, {points:,} points of {DEVICE} on one worker",
         f"{rounded(figures['naive_seconds'])} s, {rounded(naive_point * 1e3)} ms per point"),
        ("Time per point, naive over batch", rounded(ratio(naive_point, batch_point))),
        ("Largest ID difference, naive against table",
         f"{rounded(figures['naive_difference'], 2)} %"),
        (f"Lookup, {figures['lookup_points']:,} off-grid points in one call, "
         f"best of {LOOKUP_REPEATS}",
         f"{rounded(figures['lookup_seconds'])} s, {rounded(lookup_rate)} points/s"),
        (f"Same points, scipy RegularGridInterpolator as in the earlier lookup, best of "
         f"{LOOKUP_REPEATS}",
         f"{rounded(figures['scipy_seconds'])} s, {rounded(scipy_rate)} points/s"),
        (f"Table.channel, {figures['lookup_points']:,} points with VDS of either sign, best of "
         f"{LOOKUP_REPEATS}",
         f"{rounded(figures['channel_seconds'])} s, {rounded(channel_rate)} points/s"),
    ]

    lines = [
        f"<!-- Generated by {COMMAND} on commit {figures['commit']}; do not edit. -->",
        "# Table build speed",
        "",
        "We build the gm/ID tables with one batch ngspice DC sweep per corner and temperature. "
        "Each sweep steps VGS once over an instance of both devices at every length, VDS and VSB, "
        "and the jobs run in a pool of worker processes. "
        "This page compares that with the naive way of one ngspice run per operating point, "
        "and gives the speed of the table lookup. "
        f"Every figure was measured by {made} on commit {figures['commit']}.",
        "",
        f"Machine: {figures['cpu']}, {figures['cpu_count']} cores, of which the run could use "
        f"{figures['nproc']} (nproc under its CPU affinity), {figures['ngspice']}. "
        f"The 1-minute load average was {figures['load']:.2f} when the run started, "
        "so other work shared the machine to that extent.",
        "",
        "| Figure | Value | Made by |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {value} | {made} |" for name, value in rows]
    lines += [
        "",
        "## Build",
        "",
        f"The build writes every table into a scratch folder with {workers} workers. "
        "The parent figure is the peak resident set of the Python process that runs the pool "
        "(RUSAGE_SELF). "
        "The largest-process figure is RUSAGE_CHILDREN, the peak of the single largest process "
        "below the parent that has been waited for. "
        "The ngspice runs are grandchildren, and Linux counts them because each worker waits for "
        "its ngspice run and the parent waits for the workers. "
        f"It is a peak of one process, not a sum, and up to {workers} workers with their "
        "ngspice runs were alive at once.",
        "",
        "## Naive way",
        "",
        f"The naive way starts one ngspice process per operating point, which runs one `.op` of "
        f"one {DEVICE} at {CORNER} and {TEMPERATURE} C and prints the operating-point values "
        "that the batch sweep saves. "
        f"The {points:,} points are drawn without replacement from the {grid} grid "
        f"(L, VGS, VDS, VSB) by numpy `default_rng({SEED})`, and they run one after another. "
        f"The batch time per point is the wall time of the {CORNER} {TEMPERATURE} C job run alone "
        "on one worker, from its deck to its two table files, divided by its operating points "
        "of both devices. "
        f"The ID of every naive point must agree with the table at the same grid point to within "
        f"{AGREEMENT:g} %, or the run fails. "
        + comparison(naive_point, batch_point),
        "",
        "## Lookup",
        "",
        f"The lookup figure is one vectorised `Table.at` call on the {DEVICE} {CORNER} "
        f"{TEMPERATURE} C table, at points drawn uniformly in VGS, VDS and VSB and in log L "
        "over the table's range. "
        "The channel figure is one `Table.channel` call at VDS from -0.5 to 1 V and VSB from 0.5 "
        "to 0.6 V, so that about a third of the points are looked up with drain and source "
        "swapped.",
        "",
        "The earlier lookup spent nearly all its time in scipy's RegularGridInterpolator. "
        "On a 4-D grid its linear method takes the general path, which for every one of the 16 "
        "cell corners builds full-length index and weight arrays and gathers the rows of all "
        "quantities by fancy indexing, and the lookup called it three times (the stored "
        "quantities, n and log IS), each with its own search for the cell. "
        "The scipy row above times those three calls alone on the same points. "
        "The lookup now holds every column, n and log IS included, in one flat array, with "
        "each cell corner at a fixed offset from the cell's first row. "
        "It searches each axis once and then, in blocks of a few thousand points that stay in "
        "the cache, gathers the 16 corner rows with `np.take` and weights them with one "
        "`np.matmul`. "
        "The results equal scipy's to rounding, which "
        "`tests/test_lookup.py::test_interpolation_equals_scipy_at_random_points` checks at "
        "20,000 random points (relative difference under 1e-12).",
    ]
    return "\n".join(lines) + "\n"


# run
def reduced(options):
    return (options.naive_points != NAIVE_POINTS or tuple(options.corners) != CORNERS
            or tuple(options.temperatures) != TEMPERATURES)


def measure(options):
    if CORNER not in options.corners or TEMPERATURE not in options.temperatures:
        raise SpeedError(f"the build must include {CORNER} at {TEMPERATURE} C")
    if reduced(options) and options.out == OUT:
        raise SpeedError(f"a reduced run must name its own --out, to keep {OUT} from a full run")
    scratch = options.scratch
    for part in ("tables", "runs", "batch", "naive"):
        shutil.rmtree(scratch / part, ignore_errors=True)
    workers = max(1, min(options.jobs or kit.cores(), kit.cores()))
    figures = {"commit": kit.revision(("ninversionsizer",)), "workers": workers,
               "load": os.getloadavg()[0]}

    print(f"speed: building {len(options.corners) * len(options.temperatures)} jobs "
          f"on {workers} workers")
    figures.update(measure_build(scratch, workers, options.corners, options.temperatures))
    print(f"speed: one {CORNER} {TEMPERATURE} C job on one worker")
    figures.update(measure_batch(scratch / "batch"))
    print(f"speed: {options.naive_points} naive points, one ngspice run each")
    figures.update(measure_naive(options.naive_points, scratch / "naive", scratch / "tables"))
    print(f"speed: lookup of {LOOKUP_POINTS:,} points")
    figures.update(measure_lookup(scratch / "tables"))

    figures.update(cpu=cpu_model(), cpu_count=os.cpu_count(), nproc=kit.cores(),
                   ngspice=ngspice_version())
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.tables.speed")
    parser.add_argument("--jobs", type=int, help="build workers, nproc by default")
    parser.add_argument("--naive-points", type=int, default=NAIVE_POINTS)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--scratch", type=Path, default=SCRATCH)
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--temperatures", nargs="+", type=int, choices=TEMPERATURES,
                        default=list(TEMPERATURES))
    options = parser.parse_args(arguments)
    try:
        text = report(measure(options))
        kit.write_atomically(options.out, text)
    except (SpeedError, TableError, kit.KitError, BrokenProcessPool, OSError) as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    print(f"speed: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
