"""The mixer's Verilog-A model in the conversion and bandwidth benches against the extracted block."""

import argparse
import functools
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import kit
from ..devices import DescriptionError
from ..spectrum import SpectrumError
from ..values import read_records
from . import description, post, veriloga
from .bench_runs import CheckError, Run, simulate
from .judgement import (Judged, Section, console_table, finite, markdown_table, percent,
                        share_error, summary_rows, within, within_share)

COMMAND = "make model-check"
SOURCES = ("ninversionsizer", "benches", "designs", "views")

MODEL = kit.ROOT / "build" / "mixer" / "mixer.va"
OSDI = kit.ROOT / "build" / "mixer" / "mixer.osdi"
VALUES = kit.ROOT / "build" / "signoff" / "mixer" / "spec" / "values.csv"
RUNS = kit.ROOT / "build" / "runs" / "mixer_model"
REPORT = kit.ROOT / "runs" / "mixer_model.md"

CORNER = "tt"
NETLIST = "layout"
WORKERS = 2

# sign-off row, bench figure and unit of each compared figure
FIGURES = {
    "conversion_gain": ("conversion", "cg_db", "dB"),
    "if_bandwidth": ("bandwidth", "if_bw_mhz", "MHz"),
    "supply_current": ("conversion", "idd_ua", "uA"),
}

# limits
GAIN_DB = 0.5
BANDWIDTH_SHARE = 0.10
CURRENT_SHARE = 0.05

MODEL_NAME = "mixer_model"


# sign-off figures
def reference_figures(path):
    """The extracted block's figures at tt from signoff's values.csv, each exactly once."""
    path = Path(path)
    found = {}
    for record in read_records(path, CheckError):
        row = record.row
        if row not in FIGURES or record.where != CORNER or record.netlist != NETLIST:
            continue
        where = f"{path}: {row} at {CORNER}"
        if record.unit != FIGURES[row][2]:
            raise CheckError(f"{where} is in {record.unit!r}, not {FIGURES[row][2]}")
        if row in found:
            raise CheckError(f"{where} is listed twice")
        found[row] = record.value
    missing = [row for row in FIGURES if row not in found]
    if missing:
        raise CheckError(f"{path} has no {', '.join(missing)} at {CORNER} of the {NETLIST}")
    return found


# decks
def wrapper_text(osdi, pins=description.PINS):
    """The model as the subcircuit that the benches instantiate, with its OSDI loaded."""
    nodes = " ".join(pins)
    return "\n".join([f"* Written by {COMMAND} around {Path(osdi).resolve()}",
                      f".model {MODEL_NAME} {description.NAME}",
                      f".subckt {description.NAME} {nodes}",
                      f"nmodel {nodes} {MODEL_NAME}",
                      f".ends {description.NAME}"]) + "\n"


def model_deck(run, corners, wrapper, osdi):
    """A bench deck on the model, as bench_runs builds it, with the OSDI loaded and KLU."""
    title, _, body = run.deck(corners, netlist=wrapper).partition("\n")
    return "\n".join([title, ".options klu", ".control", f"pre_osdi {Path(osdi).resolve()}",
                      ".endc", body])


RUN_LIST = (Run("conversion", "conversion", CORNER), Run("bandwidth", "bandwidth", CORNER))

# The model's RF pins draw no current, so its conversion run is read without the RF input row.
POSTS = {"conversion": functools.partial(post.conversion, rf_pins=False),
         "bandwidth": post.bandwidth}


def model_figures(corners, folder, osdi=OSDI, workers=WORKERS):
    """Bench figures of the model at tt, and the wall time of each run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wrapper = folder / "model.spice"
    wrapper.write_text(wrapper_text(osdi))
    decks = {run.name: model_deck(run, corners, wrapper, osdi) for run in RUN_LIST}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, text, folder / name) for name, text in decks.items()}
        seconds = {name: future.result() for name, future in futures.items()}
    figures = {}
    for run in RUN_LIST:
        try:
            printed = POSTS[run.bench](folder / run.name, run.environment(corners))
        except (post.BenchError, SpectrumError) as error:
            raise CheckError(f"{run.name}: {error}") from None
        figures |= {f"{run.bench}.{name}": value for name, value in printed.items()}
    return figures, seconds


# judgement
def compare(model, reference):
    """Each model figure against the extracted block's, as judged rows."""
    judged = []
    for row, (bench, figure, unit) in FIGURES.items():
        value, block = model[f"{bench}.{figure}"], reference[row]
        if row == "conversion_gain":
            passed = within(value, block, GAIN_DB)
            limit = f"{GAIN_DB:g} dB"
            difference = f"{value - block:+.3f} dB" if finite(value, block) else "-"
        else:
            share = BANDWIDTH_SHARE if row == "if_bandwidth" else CURRENT_SHARE
            passed = within_share(value, block, share)
            limit = f"{100 * share:g} %"
            difference = percent(share_error(value, block))
        judged.append(Judged(row, f"{bench}.{figure}, {difference}", f"{value:.6g} {unit}",
                             f"{block:.6g} {unit}", limit, passed))
    return judged


def verdict(judged):
    misses = [item.check for item in judged if not item.passed]
    return "model check: pass" if not misses else f"model check: missed {', '.join(misses)}"


def shown(path):
    """A path inside the project relative to its root, any other as given."""
    try:
        return Path(path).resolve().relative_to(kit.ROOT)
    except ValueError:
        return path


def report(judged, model, written, values_path, seconds, revision, command=COMMAND, osdi=OSDI,
           runs=RUNS):
    section = Section("Comparison", judged=judged)
    lines = [f"Generated by {command} on commit {revision}", "", "# Mixer model check", "",
             f"The mixer's Verilog-A model, compiled by openvaf into {shown(osdi)}, is run in the "
             "conversion and bandwidth benches at tt "
             "with KLU, and its figures are read by the benches' post functions. They are "
             f"compared with the extracted block's figures at tt in {shown(values_path)}. Each deck "
             f"and log is in {shown(runs)}.", "",
             markdown_table(summary_rows([section])), "",
             f"The model's lo_if_dbc reads {model['conversion.lo_if_dbc']:.2f} dBc, against the "
             f"{written['lo_if_feedthrough_dbc']:g} dBc that it was written from, and it is not "
             "judged. The model's time steps sit at the bench's limit of 40 ps, and the linear "
             "interpolation between them takes about 0.3 dB off a tone at f_lo.", "",
             f"The two runs took {seconds['conversion']:.1f} s and {seconds['bandwidth']:.1f} s "
             "on one thread each. Only tt is compared, because the model holds the figures of "
             "that corner alone.", "", verdict(judged), ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.mixer.model_check")
    parser.add_argument("--values", type=Path, default=VALUES)
    parser.add_argument("--osdi", type=Path, default=OSDI)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(arguments)
    given = sys.argv[1:] if arguments is None else list(arguments)
    command = f"{parser.prog} {' '.join(given)}" if given else COMMAND
    started = time.perf_counter()

    try:
        reference = reference_figures(options.values)
        written = veriloga.load_figures()
        if not options.osdi.is_file():
            raise CheckError(f"{options.osdi} is missing; make model-check compiles it")
        stale = MODEL.is_file() and options.osdi.stat().st_mtime < MODEL.stat().st_mtime
        if options.osdi == OSDI and stale:
            raise CheckError(f"{options.osdi} is older than {MODEL}; make model-check compiles it")
        corners = {corner["name"]: corner for corner in kit.all_corners()}
        revision = kit.revision(SOURCES)
        model, seconds = model_figures(corners, options.runs, options.osdi,
                                       min(WORKERS, kit.cores()))
    except (CheckError, DescriptionError, kit.KitError, OSError) as error:
        print(f"model check: {error}", file=sys.stderr)
        return 1

    judged = compare(model, reference)
    print(console_table(summary_rows([Section("Comparison", judged=judged)])))
    print(f"model check: 2 runs in {time.perf_counter() - started:.0f} s")
    print(verdict(judged))
    kit.write_atomically(options.report, report(judged, model, written, options.values, seconds,
                                                revision, command, options.osdi, options.runs))
    return 0 if all(item.passed for item in judged) else 1


if __name__ == "__main__":
    sys.exit(main())
