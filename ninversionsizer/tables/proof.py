"""Proof of the device tables against ngspice at bias points off the table grid."""

import argparse
import math
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import kit, spice
from . import lookup
from .build import AXES, AXIS_NAMES, CORNERS, DEVICES, FINGER_WIDTH, TEMPERATURES, TableError

QUANTITIES = ("id", "gm", "cgs")
CHANNEL_QUANTITIES = ("id", "gm", "css")
LIMIT = 10.0
POINT_COUNT = 10
PMOS_LEAST = 3
REGION_LEAST = 3
WEAK_BELOW = 0.1
MODERATE_UP_TO = 10.0
LOW_VDS_UNDER = 0.05

# A point must sit at least this share of a table cell away from every grid line.
MARGIN = 0.1

GM_STEP = 0.001
FREQUENCY = 1e6
RUN_TIMEOUT = 300


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    temperature: int
    length: float
    fingers: int
    vgs: float
    vds: float
    vsb: float

    def axis_values(self):
        return dict(zip(AXIS_NAMES, (self.length, self.vgs, self.vds, self.vsb)))


POINTS = (
    Point("sg13_lv_nmos", "mos_tt", 27, 0.42, 3, 0.207, 0.63, 0.13),
    Point("sg13_lv_nmos", "mos_ss", 85, 0.15, 8, 0.486, 0.85, 0.05),
    Point("sg13_lv_nmos", "mos_ff", -40, 1.25, 2, 0.223, 0.25, 0.33),
    Point("sg13_lv_nmos", "mos_sf", 27, 0.21, 6, 0.533, 0.45, 0.27),
    Point("sg13_lv_nmos", "mos_fs", 85, 4.0, 1, 0.203, 1.05, 0.55),
    Point("sg13_lv_pmos", "mos_tt", -40, 0.3, 5, 0.443, 0.75, 0.07),
    Point("sg13_lv_pmos", "mos_ss", 27, 2.5, 10, 0.363, 0.37, 0.45),
    Point("sg13_lv_pmos", "mos_ff", 85, 0.6, 4, 0.217, 0.15, 0.15),
    Point("sg13_lv_pmos", "mos_sf", -40, 0.9, 7, 0.546, 1.15, 0.35),
    Point("sg13_lv_pmos", "mos_fs", 27, 1.8, 12, 0.412, 0.55, 0.5),
)

# Looked up through Table.channel: one under 50 mV of VDS, one with drain and source swapped
# (VGD 0.327 V, VDS 0.072 V and VDB 0.298 V in the table)
CHANNEL_POINTS = (
    Point("sg13_lv_nmos", "mos_tt", 27, 0.3, 4, 0.315, 0.018, 0.25),
    Point("sg13_lv_nmos", "mos_ff", 85, 0.45, 6, 0.255, -0.072, 0.37),
)


# point checks
def cell_share(name, value, axis):
    """Where the value sits in its table cell, from 0 to 1, or None outside the axis."""
    axis = np.asarray(axis, dtype=float)
    if not math.isfinite(value) or value < axis[0] or value > axis[-1]:
        return None
    if name == "length_um":
        value, axis = math.log(value), np.log(axis)
    if name == "vds_v" and value < LOW_VDS_UNDER:
        value, axis = math.log(value), np.log(axis)
    upper = min(max(int(np.searchsorted(axis, value, side="right")), 1), len(axis) - 1)
    return float((value - axis[upper - 1]) / (axis[upper] - axis[upper - 1]))


def point_problems(point, axes=AXES):
    problems = []
    if point.device not in DEVICES:
        problems.append(f"device {point.device!r} has no table")
    if point.corner not in CORNERS:
        problems.append(f"corner {point.corner!r} has no table")
    if point.temperature not in TEMPERATURES:
        problems.append(f"temperature {point.temperature} C has no table")
    if not isinstance(point.fingers, int) or point.fingers < 1:
        problems.append(f"fingers {point.fingers!r} is not a whole number of 1 or more")
    for name, value in point.axis_values().items():
        share = cell_share(name, value, axes[name])
        if share is None:
            problems.append(f"{name} {value:g} is outside the table")
        elif not MARGIN <= share <= 1 - MARGIN:
            problems.append(f"{name} {value:g} lies on a grid line of the table")
    return problems


def check_points(points, axes=AXES):
    problems = []
    for number, point in enumerate(points, 1):
        problems += [f"point {number}: {problem}" for problem in point_problems(point, axes)]
    if len(points) != POINT_COUNT:
        problems.append(f"{len(points)} points, not {POINT_COUNT}")
    if len(set(points)) != len(points):
        problems.append("two points are the same")
    pmos = sum(point.device == "sg13_lv_pmos" for point in points)
    if pmos < PMOS_LEAST:
        problems.append(f"{pmos} PMOS points, fewer than {PMOS_LEAST}")
    for field in ("device", "corner", "temperature", "length", "fingers", "vgs", "vds", "vsb"):
        if len({getattr(point, field) for point in points}) < 2:
            problems.append(f"every point has the same {field}")
    if problems:
        raise ProofError("; ".join(problems))


def swapped(point):
    """The point as the table sees it, with drain and source swapped when VDS is negative."""
    if point.vds >= 0:
        return point
    return replace(point, vgs=round(point.vgs - point.vds, 9), vds=-point.vds,
                   vsb=round(point.vsb + point.vds, 9))


def check_channel_points(points, axes=AXES):
    problems = []
    for number, point in enumerate(points, POINT_COUNT + 1):
        problems += [f"point {number}: {problem}"
                     for problem in point_problems(swapped(point), axes)]
    if not any(0 < point.vds < LOW_VDS_UNDER for point in points):
        problems.append(f"no channel point has VDS under {LOW_VDS_UNDER * 1e3:g} mV")
    if not any(point.vds < 0 for point in points):
        problems.append("no channel point has a negative VDS")
    if problems:
        raise ProofError("; ".join(problems))


def region(ic):
    if ic < WEAK_BELOW:
        return "weak"
    if ic <= MODERATE_UP_TO:
        return "moderate"
    return "strong"


def check_regions(ics):
    counts = {name: sum(region(ic) == name for ic in ics) for name in ("weak", "moderate")}
    short = [f"{count} points in {name} inversion, fewer than {REGION_LEAST}"
             for name, count in counts.items() if count < REGION_LEAST]
    if short:
        raise ProofError("; ".join(short))


# judging
def error(tool, deck):
    """Error of the tool's value in percent of the deck's."""
    return 100.0 * (tool - deck) / deck


def missed(errors):
    # A value that is not finite counts as a miss.
    return any(not abs(value) <= LIMIT for value in errors.values())


def judge(tool, deck, quantities=QUANTITIES):
    errors = {quantity: error(tool[quantity], deck[quantity]) for quantity in quantities}
    return errors, missed(errors)


def verdict(misses, failures, total=POINT_COUNT, channel=(0, 0), channel_total=len(CHANNEL_POINTS)):
    channel_misses, channel_failures = channel
    if not (misses or failures or channel_misses or channel_failures):
        return "proof: pass"
    parts = []
    if misses:
        parts.append(f"{misses} of {total} points missed")
    if failures:
        parts.append(f"{failures} of {total} points failed to run")
    if channel_misses:
        parts.append(f"{channel_misses} of {channel_total} low and reversed VDS points missed")
    if channel_failures:
        parts.append(f"{channel_failures} of {channel_total} low and reversed VDS points failed "
                     "to run")
    return "proof: " + ", ".join(parts)


def widest_difference(own, other):
    """Point, quantity and error of the largest difference between the two devices' tables."""
    best = None
    for number, (mine, theirs) in enumerate(zip(own, other), 1):
        for quantity in QUANTITIES:
            difference = error(theirs[quantity], mine[quantity])
            if best is None or abs(difference) > abs(best[2]):
                best = (number, quantity, difference)
    if best is None or not abs(best[2]) > LIMIT:
        raise ProofError(f"no point has NMOS and PMOS tables more than {LIMIT:g} % apart, "
                         "so the proof cannot tell the devices apart")
    return best


# deck
def other_device(device):
    return DEVICES[1 - DEVICES.index(device)]


def volts(value):
    return f"{round(value, 9):g}"


def deck(point, number, capacitance="cgs"):
    """Operating point, gate steps of plus and minus GM_STEP, then an AC drive on the source.

    Cgs is read from the gate current and Css, the source node's own capacitance, from the
    source current.
    """
    sign = 1 if point.device == "sg13_lv_nmos" else -1
    lines = [f"proof point {number}, {point.device} at {point.corner} and {point.temperature} C",
             f".lib cornerMOSlv.lib {point.corner}",
             f".temp {point.temperature}",
             # tight tolerances, because gm comes from a difference of two currents
             ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
             f"vdrain d 0 {volts(sign * point.vds)}",
             f"vgate g 0 {volts(sign * point.vgs)}",
             "vsource s 0 dc 0 ac 1",
             f"vbulk b 0 {volts(-sign * point.vsb)}",
             f"xdevice d g s b {point.device} w={FINGER_WIDTH * point.fingers:g}u "
             f"l={point.length:g}u ng={point.fingers}",
             ".control",
             "op",
             f"alter vgate dc = {volts(sign * (point.vgs + GM_STEP))}",
             "op",
             f"alter vgate dc = {volts(sign * (point.vgs - GM_STEP))}",
             "op",
             f"alter vgate dc = {volts(sign * point.vgs)}",
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
             # plots op1, op2 and op3 hold the nominal, upper and lower gate voltage
             "let id = abs(op1.i(vsource))",
             f"let gm = (abs(op2.i(vsource)) - abs(op3.i(vsource))) / {2 * GM_STEP:g}",
             f"let cgs = imag(i(vgate)) / (2 * pi * {FREQUENCY:g})",
             f"let css = -imag(i(vsource)) / (2 * pi * {FREQUENCY:g})"]
    lines += [f"print {quantity}" for quantity in ("id", "gm", capacitance)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(text, source, names=QUANTITIES):
    """Values that the deck printed, each once, finite and positive."""
    lines = text.splitlines()
    errors = [line.strip() for line in lines if "error" in line.lower()]
    if errors:
        raise ProofError(f"{source}: {errors[0]}")
    return spice.printed(text, names, source, ProofError, positive=True)


def judge_run(returncode, text, source, names=QUANTITIES):
    if returncode != 0:
        raise ProofError(f"{source}: ngspice exited with status {returncode}")
    return read_output(text, source, names)


def simulate(text, folder, names=QUANTITIES):
    """Runs one deck in its own folder and returns the values it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = kit.environment()
    if shutil.which("ngspice", path=env.get("PATH")) is None:
        raise ProofError("ngspice is not on PATH")
    log_path = folder / "ngspice.log"
    log_path.unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ProofError(f"{log_path}: ngspice ran longer than {RUN_TIMEOUT} s") from None
    return judge_run(result.returncode, log_path.read_text(errors="replace"), log_path, names)


def run_folder(runs, point, number):
    return Path(runs) / f"{number:02d}_{point.device}_{point.corner}_{point.temperature}C"


# tool side
def tool_values(table, point):
    values = table.at(point.length, point.vgs, point.vds, point.vsb, fingers=point.fingers,
                      finger_width=FINGER_WIDTH)
    return {name: float(values[name]) for name in QUANTITIES + ("ic",)}


def channel_values(table, point):
    """Magnitudes of ID and gm as the deck measures them, and Css, through Table.channel."""
    values = table.channel(point.length, point.vgs, point.vds, point.vsb, fingers=point.fingers,
                           finger_width=FINGER_WIDTH)
    return {"id": abs(float(values["id"])), "gm": abs(float(values["gm"])),
            "css": float(values["css"]), "ic": math.nan}


def lookups(points, folder):
    tables = {}
    own, other = [], []
    for point in points:
        for device in (point.device, other_device(point.device)):
            key = (device, point.corner, point.temperature)
            if key not in tables:
                tables[key] = lookup.load(*key, folder=folder)
        own.append(tool_values(tables[(point.device, point.corner, point.temperature)], point))
        other.append(tool_values(tables[(other_device(point.device), point.corner,
                                         point.temperature)], point))
    return own, other


# report
COLUMNS = (("#", 2), ("device", 6), ("corner", 6), ("T/C", 4), ("L/um", 5), ("ng", 3),
           ("VGS/V", 6), ("VDS/V", 6), ("VSB/V", 6), ("IC", 7),
           ("ID/uA tool", 10), ("deck", 10), ("err%", 6),
           ("gm/uS tool", 10), ("deck", 10), ("err%", 6),
           ("Cgs/fF tool", 11), ("deck", 10), ("err%", 6), ("result", 6))
CHANNEL_COLUMNS = COLUMNS[:16] + (("Css/fF tool", 11),) + COLUMNS[17:]
SCALES = {"id": 1e6, "gm": 1e6, "cgs": 1e15, "css": 1e15}


def row(number, point, tool, deck_values, errors, result, quantities=QUANTITIES):
    cells = [str(number), point.device.removeprefix("sg13_lv_"), point.corner.removeprefix("mos_"),
             str(point.temperature), f"{point.length:g}", str(point.fingers), f"{point.vgs:.3f}",
             f"{point.vds:.3f}", f"{point.vsb:.2f}",
             f"{tool['ic']:.3g}" if math.isfinite(tool["ic"]) else "-"]
    for quantity in quantities:
        scale = SCALES[quantity]
        cells.append(f"{tool[quantity] * scale:.4g}")
        if deck_values is None:
            cells += ["-", "-"]
        else:
            cells += [f"{deck_values[quantity] * scale:.4g}", f"{errors[quantity]:+.1f}"]
    cells.append(result)
    return " ".join(cell.rjust(width) for cell, (_, width) in zip(cells, COLUMNS))


def collect(runs):
    measured, failures = [], []
    for number, future in runs:
        try:
            measured.append(future.result())
        except (ProofError, kit.KitError, OSError) as problem:
            measured.append(None)
            failures.append(f"point {number}: {problem}")
    return measured, failures


def report(points, first, tools, measured, columns, quantities):
    print(" ".join(title.rjust(width) for title, width in columns))
    misses = 0
    for number, (point, tool, deck_values) in enumerate(zip(points, tools, measured), first):
        if deck_values is None:
            print(row(number, point, tool, None, None, "error", quantities))
            continue
        errors, miss = judge(tool, deck_values, quantities)
        misses += miss
        print(row(number, point, tool, deck_values, errors, "miss" if miss else "pass", quantities))
    return misses


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.tables.proof")
    parser.add_argument("--tables", type=Path, default=Path("build/tables"))
    parser.add_argument("--runs", type=Path, default=Path("build/runs/proof"))
    options = parser.parse_args(arguments)
    started = time.perf_counter()
    numbered = list(enumerate(POINTS, 1))
    channel_numbered = list(enumerate(CHANNEL_POINTS, POINT_COUNT + 1))

    try:
        check_points(POINTS)
        check_channel_points(CHANNEL_POINTS)
        workers = min(len(POINTS) + len(CHANNEL_POINTS), kit.cores())
        with ThreadPoolExecutor(max_workers=workers) as pool:
            runs = [(number, pool.submit(simulate, deck(point, number),
                                         run_folder(options.runs, point, number)))
                    for number, point in numbered]
            channel_runs = [(number, pool.submit(simulate, deck(point, number, "css"),
                                                 run_folder(options.runs, point, number),
                                                 CHANNEL_QUANTITIES))
                            for number, point in channel_numbered]
            own, other = lookups(POINTS, options.tables)
            check_regions([values["ic"] for values in own])
            widest = widest_difference(own, other)
            channel_own = [channel_values(lookup.load(point.device, point.corner,
                                                      point.temperature, options.tables), point)
                           for point in CHANNEL_POINTS]
            measured, failures = collect(runs)
            channel_measured, channel_failures = collect(channel_runs)
    except (ProofError, TableError, kit.KitError) as problem:
        print(f"proof: {problem}", file=sys.stderr)
        print("proof: the points could not be judged")
        return 1

    misses = report(POINTS, 1, own, measured, COLUMNS, QUANTITIES)
    print()
    channel_misses = report(CHANNEL_POINTS, POINT_COUNT + 1, channel_own, channel_measured,
                            CHANNEL_COLUMNS, CHANNEL_QUANTITIES)
    for failure in failures + channel_failures:
        print(f"proof: {failure}", file=sys.stderr)

    number, quantity, difference = widest
    point = POINTS[number - 1]
    print(f"swapped tables: at point {number} the {other_device(point.device)} table gives "
          f"{quantity} {difference:+.0f} % off the {point.device} table, so a swap misses there")
    print(f"proof: {len(POINTS) + len(CHANNEL_POINTS)} points in "
          f"{time.perf_counter() - started:.1f} s, limit {LIMIT:g} %")
    print(verdict(misses, len(failures), len(POINTS),
                  (channel_misses, len(channel_failures)), len(CHANNEL_POINTS)))
    return 1 if misses or failures or channel_misses or channel_failures else 0


if __name__ == "__main__":
    sys.exit(main())
