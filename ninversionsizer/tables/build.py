"""gm/ID device tables: batch ngspice sweeps of the kit's MOS devices, and the table files."""

import argparse
import hashlib
import json
import subprocess
import sys
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from .. import kit

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
TEMPERATURES = (-40, 27, 85)

FINGER_WIDTH = 2.0
FINGERS = 4
AXES = {
    "length_um": (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 5.0),
    "vgs_v": tuple(round(0.01 * step, 2) for step in range(121)),
    "vds_v": (0.005, 0.01, 0.025, 0.05) + tuple(round(0.1 * step, 1) for step in range(1, 13)),
    "vsb_v": (0.0, 0.2, 0.4, 0.6),
}
SMALL_AXES = {
    "length_um": (0.13, 0.25, 0.5, 1.0),
    "vgs_v": tuple(round(0.02 * step, 2) for step in range(61)),
    "vds_v": (0.005, 0.05, 0.6, 1.2),
    "vsb_v": (0.0, 0.4),
}
AXIS_NAMES = tuple(AXES)

# Stored quantities and the PSP operating-point values they are made of
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cdd", "css", "cjd", "cjs")
UNITS = {"id": "A", "gm": "S", "gds": "S", "gmb": "S", "vth": "V", "vdss": "V",
         "cgg": "F", "cgs": "F", "cdd": "F", "css": "F", "cjd": "F", "cjs": "F"}
SUMS = {
    "id": ("ids",), "gm": ("gm",), "gds": ("gds",), "gmb": ("gmb",), "vth": ("vth",),
    "vdss": ("vdss",),
    "cgg": ("cgg", "cgsol", "cgdol"),
    "cgs": ("cgs", "cgsol"),
    "cdd": ("cdd", "cgdol", "cjd"),
    "css": ("css", "cgsol", "cjs"),
    "cjd": ("cjd",),
    "cjs": ("cjs",),
}
OPERATING_POINT = ("ids", "gm", "gds", "gmb", "vth", "vdss", "cgg", "cgs", "cdd", "css", "cgsol",
                   "cgdol", "cjd", "cjs")
MAGNITUDES = ("id", "vth", "vdss")

MODEL_FILES = ("ngspice/models/cornerMOSlv.lib", "ngspice/models/sg13g2_moslv_mod.lib",
               "ngspice/models/sg13g2_moslv_parm.lib", "ngspice/osdi/psp103.osdi")
FORMAT = 3


class TableError(RuntimeError):
    pass


def file_name(device, corner, temperature):
    return f"{device}_{corner}_{temperature}C.npz"


def kit_version(name=kit.KIT):
    """Digest of the model files that the tables come from."""
    digest = hashlib.sha256()
    tech = kit.kit_dir(name) / "libs.tech"
    for name in MODEL_FILES:
        path = tech / name
        if not path.is_file():
            raise kit.KitError(f"model file {path} is missing")
        digest.update(path.read_bytes())
    return f"{kit.KIT} models sha256:{digest.hexdigest()[:16]}"


# sweep deck
def instance(device, length_index, vds_index, vsb_index):
    return f"x{device[-4]}_{length_index}_{vds_index}_{vsb_index}"


def operating_point_name(device, name, quantity):
    return f"@n.{name}.n{device}[{quantity}]"


def deck(corner, temperature, axes=AXES):
    """One DC sweep of VGS over every (device, L, VDS, VSB) instance at once.

    PMOS voltages are applied with the opposite sign, so every axis is a magnitude.
    """
    vgs = axes["vgs_v"]
    step = round(vgs[1] - vgs[0], 6)
    if any(abs(b - a - step) > 1e-9 for a, b in zip(vgs, vgs[1:])):
        raise TableError("the VGS axis must be evenly spaced")
    lines = [f"gm/ID table sweep, {corner} at {temperature} C",
             f".lib cornerMOSlv.lib {corner}",
             f".temp {temperature}",
             "vgate gn 0 0",
             "egate gp 0 gn 0 -1"]
    for index, vds in enumerate(axes["vds_v"]):
        lines += [f"vdn{index} dn{index} 0 {vds}", f"vdp{index} dp{index} 0 {-vds}"]
    for index, vsb in enumerate(axes["vsb_v"]):
        lines += [f"vbn{index} bn{index} 0 {-vsb}", f"vbp{index} bp{index} 0 {vsb}"]

    saves = []
    for device in DEVICES:
        side = device[-4]
        for length_index, length in enumerate(axes["length_um"]):
            for vds_index in range(len(axes["vds_v"])):
                for vsb_index in range(len(axes["vsb_v"])):
                    name = instance(device, length_index, vds_index, vsb_index)
                    lines.append(f"{name} d{side}{vds_index} g{side} 0 b{side}{vsb_index} {device} "
                                 f"w={FINGER_WIDTH * FINGERS:g}u l={length:g}u ng={FINGERS}")
                    saves += [operating_point_name(device, name, value) for value in OPERATING_POINT]
    for start in range(0, len(saves), 6):
        lines.append(".save " + " ".join(saves[start:start + 6]))
    lines.append(f".dc vgate {vgs[0]} {vgs[-1]} {step}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_sweep(corner, temperature, folder, axes=AXES):
    """Runs one corner and temperature in its own folder and returns its raw file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(deck(corner, temperature, axes))
    env = kit.environment()
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "-r", "sweep.raw", "sweep.sp"], cwd=folder,
                                env=env, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        shown = errors[0] if errors else f"exit status {result.returncode}"
        raise TableError(f"ngspice failed in {folder}: {shown}")
    return folder / "sweep.raw"


def read_sweep(raw, axes=AXES):
    """Arrays of every stored quantity for both devices, indexed [L, VGS, VDS, VSB]."""
    from spicelib import RawRead

    # Read every trace at once: fetching traces one by one rereads the file each time.
    try:
        data = RawRead(str(raw), traces_to_read="*", verbose=False)
    except Exception as error:
        raise TableError(f"raw file {raw} is unreadable: {error}") from error
    names = {name.lower().removeprefix("i(").removeprefix("v(").removesuffix(")"): name
             for name in data.get_trace_names()}
    shape = tuple(len(axes[name]) for name in AXIS_NAMES)
    tables = {}
    for device in DEVICES:
        values = {quantity: np.empty(shape) for quantity in OPERATING_POINT}
        for length_index in range(shape[0]):
            for vds_index in range(shape[2]):
                for vsb_index in range(shape[3]):
                    name = instance(device, length_index, vds_index, vsb_index)
                    for quantity in OPERATING_POINT:
                        key = operating_point_name(device, name, quantity).lower()
                        if key not in names:
                            raise TableError(f"raw file {raw} lacks {key}")
                        wave = np.asarray(data.get_wave(names[key]), dtype=float)
                        if wave.shape != (shape[1],):
                            raise TableError(f"raw file {raw} holds {wave.shape[0]} points of "
                                             f"{key}, not {shape[1]}")
                        values[quantity][length_index, :, vds_index, vsb_index] = wave
        table = {quantity: sum(values[part] for part in SUMS[quantity]) for quantity in QUANTITIES}
        for quantity in MAGNITUDES:
            table[quantity] = np.abs(table[quantity])
        tables[device] = table
    return tables


# table files
def header(device, corner, temperature, axes, version, command):
    return {"format": FORMAT, "kit": kit.KIT, "kit_version": version, "device": device,
            "corner": corner, "temperature_c": temperature, "finger_width_um": FINGER_WIDTH,
            "fingers": FINGERS, "axes": {name: list(axes[name]) for name in AXIS_NAMES},
            "quantities": list(QUANTITIES), "units": UNITS,
            "made_by": command}


def write_table(path, info, table):
    arrays = {quantity: table[quantity] for quantity in QUANTITIES}
    np.savez_compressed(path, header=np.array(json.dumps(info)), **arrays)


def read_table(path, device=None, corner=None, temperature=None):
    """Header and arrays of one table file, checked against what the caller asked for."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing")
    try:
        with np.load(path, allow_pickle=False) as data:
            info = json.loads(str(data["header"]))
            arrays = {quantity: np.array(data[quantity]) for quantity in info["quantities"]}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError,
            TypeError) as error:
        raise TableError(f"table {path} is truncated or garbled: {error}") from error

    asked = {"kit": kit.KIT, "device": device, "corner": corner, "temperature_c": temperature}
    for key, value in asked.items():
        if value is not None and info.get(key) != value:
            raise TableError(f"table {path} holds {key} {info.get(key)!r}, not {value!r}")
    if info.get("format") != FORMAT:
        raise TableError(f"table {path} has format {info.get('format')!r}, not {FORMAT}, so it "
                         "is from an older release; rebuild it with make tables")
    missing = [quantity for quantity in QUANTITIES if quantity not in arrays]
    if missing:
        raise TableError(f"table {path} lacks {', '.join(missing)}")
    shape = tuple(len(info["axes"][name]) for name in AXIS_NAMES)
    for quantity, array in arrays.items():
        if array.shape != shape:
            raise TableError(f"table {path}: {quantity} has shape {array.shape}, not {shape}")
        if not np.all(np.isfinite(array)):
            raise TableError(f"table {path}: {quantity} holds values that are not finite")
    return info, arrays


# build
def build_one(corner, temperature, out, runs, axes, version, command):
    started = time.perf_counter()
    raw = run_sweep(corner, temperature, Path(runs) / f"{corner}_{temperature}C", axes)
    tables = read_sweep(raw, axes)
    for device, table in tables.items():
        info = header(device, corner, temperature, axes, version, command)
        write_table(Path(out) / file_name(device, corner, temperature), info, table)
    return corner, temperature, time.perf_counter() - started


def build(out, runs, corners=CORNERS, temperatures=TEMPERATURES, axes=AXES, jobs=None,
          command="make tables"):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    version = kit_version()
    jobs = max(1, min(jobs or kit.cores(), kit.cores()))
    work = [(corner, temperature) for corner in corners for temperature in temperatures]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(build_one, corner, temperature, out, runs, axes, version, command)
                   for corner, temperature in work]
        for future in futures:
            corner, temperature, seconds = future.result()
            print(f"tables: {corner} at {temperature} C in {seconds:.1f} s")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.tables.build")
    parser.add_argument("command", choices=("build", "small"))
    parser.add_argument("--out", type=Path, default=Path("build/tables"))
    parser.add_argument("--runs", type=Path, default=Path("build/runs/tables"))
    parser.add_argument("--jobs", type=int, help="worker processes, nproc by default")
    options = parser.parse_args(arguments)
    try:
        if options.command == "build":
            build(options.out, options.runs, jobs=options.jobs)
        else:
            build(options.out, options.runs, corners=("mos_tt",), temperatures=(27,),
                  axes=SMALL_AXES, jobs=1,
                  command=f"python -m ninversionsizer.tables.build small --out {options.out}")
    except (TableError, kit.KitError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
