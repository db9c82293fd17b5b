"""Checks of the mixer sizing model against simulation of the block it sized."""

import argparse
import math
import re
import shlex
import shutil
import statistics
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..devices import DescriptionError
from ..spectrum import SpectrumError
from ..values import read_records
from . import bench_runs, description, judgement, monte_carlo, post, sizing

CONFIG = "signoff/mixer.toml"
LIMITS = kit.ROOT / kit.LIMITS
NETLIST = kit.ROOT / "build" / "mixer" / "mixer.spice"
BIAS = kit.ROOT / "build" / "mixer" / "bias.spice"
SIZING = kit.ROOT / "designs" / "mixer" / "sizing.toml"
RUNS = kit.ROOT / "build" / "sizing_checks"
REPORT = kit.ROOT / "runs" / "mixer_sizing_checks.md"
TABLES = kit.ROOT / "build" / "tables"
COMMAND = "make sizing-checks"
SOURCES = ("ninversionsizer", "benches", "designs", "signoff")

TYPICAL = "tt"

# limits
GAIN_DB = 1.0
CURRENT_SHARE = 0.10
LO_DRIVE_SHARE = 0.20
RFMODE_DB = 1.0
OFFSET_SHARE = 0.20
CHANGE_SHARE = 0.30

# Monte Carlo
MC_SAMPLES = 200
MC_FOLDER = RUNS / "mc"
MC_REPORT = RUNS / "mixer_mc.md"
VARIANT_SAMPLES = 40


# The kit's NQS switch reads swnqs = rfmode * 5 in its PSP parameters.
NQS_POINTS = 5


class CheckError(RuntimeError):
    pass


# judgements
def finite(*values):
    return all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)


def within_db(value, reference, limit):
    return finite(value, reference) and abs(value - reference) <= limit


def within_share(value, reference, share):
    if not finite(value, reference) or reference == 0:
        return False
    return abs(value / reference - 1) <= share


def share_text(value, reference):
    if not finite(value, reference) or reference == 0:
        return "-"
    return f"{100 * (value / reference - 1):+.1f} %"


@dataclass
class Judged:
    check: str
    figure: str
    model: str
    simulated: str
    difference: str
    limit: str
    passed: bool
    command: str


class Section(judgement.Section):
    def fail(self, figure, error, command="-"):
        self.judged.append(Judged(self.title, figure, "-", "error", "-", "-", False, command))
        self.body.append(f"The check could not run: {error}")


# signoff values
def figure_rows(figure, limits=None):
    """Names of the specification rows that judge a bench figure."""
    path = Path(limits or LIMITS)
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"limits {path}: {error}") from None
    names = [row["name"] for row in rows if row.get("figure") == figure and "name" in row]
    if not names:
        raise CheckError(f"limits {path} have no row of {figure}")
    return names


def read_value(path, figure, where=TYPICAL, limits=None):
    """A figure at one place from signoff's values.csv; every row that judges it must agree."""
    path = Path(path)
    records = read_records(path, CheckError)
    names = figure_rows(figure, limits)
    values = {record.value for record in records if record.row in names and record.where == where}
    if not values:
        raise CheckError(f"{path} has no value of {figure} at {where}")
    if len(values) != 1:
        raise CheckError(f"{path}: the rows of {figure} at {where} disagree: {sorted(values)}")
    return values.pop()


def sim_command(bench, corner=TYPICAL, schematic=True):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    if schematic:
        words.append("--schematic")
    return words


def signoff_sim(bench, corner=TYPICAL, schematic=True):
    """One signoff sim of a bench; a missed row still gives figures, an error does not."""
    argv = sim_command(bench, corner, schematic)
    print(f"sizing checks: {shlex.join(argv)}", flush=True)
    try:
        result = subprocess.run(argv, cwd=kit.ROOT, env=kit.environment(), capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise CheckError("signoff is not on PATH") from None
    if result.returncode not in (0, 1) or "Not a sign-off." not in result.stdout:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise CheckError(f"{shlex.join(argv)} exited {result.returncode}: {tail}")
    return kit.ROOT / "build" / "signoff" / f"mixer.sim.{bench}" / "spec" / "values.csv"


# the model
def model_point(study):
    """The model's figures at tt and its offset terms, after checking that the built netlist is
    the point the study chose."""
    chosen = sizing.sizing_text(study["point"], study["settle_ns"], "-",
                                study["model"]["reference_ohms"]).partition("\n")[2]
    if not SIZING.is_file():
        raise CheckError(f"{SIZING} is missing")
    committed = SIZING.read_text().partition("\n")[2]
    if chosen != committed:
        raise CheckError(f"the study chooses another point than {SIZING.relative_to(kit.ROOT)}, "
                         "so the built block is not the one modelled; run make size first")
    return study["figures"].loc[TYPICAL]


# check 1 and 2
def simulated(section, values, figures, command):
    """The bench figures from a values file, or None with the section failed."""
    try:
        if isinstance(values, Exception):
            raise values
        return [read_value(values, figure) for figure in figures]
    except (CheckError, kit.KitError) as error:
        section.fail(", ".join(figure.partition(".")[2] for figure in figures), error, command)
        return None


def check_conversion(typical, values):
    section = Section("1 Gain and supply current")
    command = shlex.join(sim_command("conversion"))
    found = simulated(section, values, ("conversion.cg_db", "conversion.idd_ua"), command)
    if found is None:
        return section
    gain, current = found
    model_gain, model_current = float(typical["gain_db"]), float(typical["supply_ua"])
    section.judged += [
        Judged(section.title, "conversion gain", f"{model_gain:.2f} dB", f"{gain:.2f} dB",
               f"{model_gain - gain:+.2f} dB", f"{GAIN_DB:g} dB",
               within_db(model_gain, gain, GAIN_DB), command),
        Judged(section.title, "supply current", f"{model_current:.2f} uA", f"{current:.2f} uA",
               share_text(model_current, current), f"{100 * CURRENT_SHARE:g} %",
               within_share(model_current, current, CURRENT_SHARE), command)]
    section.body.append(
        f"The schematic transient at tt (`{command}`) gives cg_db = {gain:.3f} dB and "
        f"idd_ua = {current:.3f} uA. The model gives {model_gain:.3f} dB and "
        f"{model_current:.3f} uA at the VB of {float(typical['vb_v']):.3f} V and the IF level "
        f"of {float(typical['if_v']):.3f} V that it solves for.")
    return section


def check_lo_drive(typical, values):
    section = Section("2 LO drive")
    command = shlex.join(sim_command("lo_load"))
    found = simulated(section, values, ("lo_load.lo_drive_uw",), command)
    if found is None:
        return section
    drive, = found
    model = float(typical["lo_drive_devices_uw"])
    section.judged.append(
        Judged(section.title, "LO drive", f"{model:.2f} uW", f"{drive:.2f} uW",
               share_text(model, drive), f"{100 * LO_DRIVE_SHARE:g} %",
               within_share(model, drive, LO_DRIVE_SHARE), command))
    section.body.append(
        f"The lo_load bench on the schematic at tt (`{command}`) gives lo_drive_uw = "
        f"{drive:.2f} uW against the model's {model:.2f} uW for the devices alone, because the "
        "schematic has no wiring. The model counts the LO terminals of the quad and the replica "
        f"over the swing, {float(typical['pin_ff']):.1f} fF a pin.")
    return section


# check 3
def quad_instances(sizing_data=None):
    """Instance names of the quad switches in the netlist, without the replica."""
    block = description.block(sizing_data)
    return {f"X{device.name}" for device in block.devices
            if device.name.split("_")[0] in description.SWITCHES}


def rfmode_netlist(text, instances):
    """The netlist with rfmode=1 on each named instance and every other line unchanged."""
    lines = text.splitlines()
    wanted = {name.upper() for name in instances}
    done = set()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        name = words[0].upper() if words else ""
        end = index
        while end + 1 < len(lines) and lines[end + 1].lstrip().startswith("+"):
            end += 1
        if name in wanted:
            card = " ".join(lines[index:end + 1]).lower()
            if "sg13_lv_nmos" not in card.split():
                raise CheckError(f"{words[0]} is not an sg13_lv_nmos instance")
            if re.search(r"\brfmode\s*=", card):
                raise CheckError(f"{words[0]} already sets rfmode")
            if name in done:
                raise CheckError(f"{words[0]} appears twice")
            lines[end] = lines[end].rstrip() + " rfmode=1"
            done.add(name)
        index = end + 1
    missing = sorted(wanted - done)
    if missing:
        raise CheckError(f"the netlist lacks {', '.join(missing)}")
    return "\n".join(lines) + "\n"


PROBE_DECK = """Quad devices under rfmode
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
xmixer rfp rfn lop lon ibias ifp ifn vdd 0 mixer
vdd vdd 0 1.2
vrfp rfp 0 0
vrfn rfn 0 0
vlop lop 0 0.08
vlon lon 0 0.08
ibias vdd ibias 0.35u
.control
set num_threads = 1
op
showmod all
.endc
.end
"""


def nqs_models(text):
    """Instances whose PSP model has the non-quasi-static switch on, from showmod.

    showmod prints up to three models side by side, a column each, and leaves out parameters
    at their defaults, so swnqs = 0 does not appear at all.
    """
    found, names = set(), []
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["model"]:
            names = [word.split(":")[0].split(".")[-1].upper() for word in words[1:]]
        elif words[:1] == ["swnqs"]:
            if len(words) != len(names) + 1:
                raise CheckError(f"showmod gives {len(words) - 1} swnqs values for "
                                 f"{len(names)} models")
            found |= {name for name, value in zip(names, words[1:])
                      if float(value) == NQS_POINTS}
    return found


def check_rfmode(folder, workers, made=COMMAND):
    section = Section("3 Non-quasi-static switches")
    command = f"{made} (benches/mixer/conversion.sp at tt, rfmode=1 on the quad)"
    folder = Path(folder) / "rfmode"
    corners = {corner["name"]: corner for corner in kit.corners()}
    try:
        instances = quad_instances()
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / "mixer_rfmode.spice"
        copy.write_text(rfmode_netlist(NETLIST.read_text(), instances))
        runs = {"default": NETLIST, "rfmode": copy}
        bench = bench_runs.Run("conversion", "conversion")
        with ThreadPoolExecutor(max_workers=min(workers, 3)) as pool:
            jobs = {name: pool.submit(bench_runs.simulate, bench.deck(corners, netlist=path),
                                      folder / name) for name, path in runs.items()}
            probe = pool.submit(bench_runs.simulate,
                                PROBE_DECK.format(netlist=copy.resolve()), folder / "probe")
            seconds = {name: job.result() for name, job in jobs.items()}
            probe.result()
        switched = nqs_models((folder / "probe" / "ngspice.log").read_text())
        if switched != {name.upper() for name in instances}:
            raise CheckError(f"showmod finds swnqs = {NQS_POINTS} on {len(switched)} instances, "
                             f"not on the {len(instances)} quad devices alone")
        environment = bench.environment(corners)
        gains = {name: post.conversion(folder / name, environment)["cg_db"] for name in runs}
    except (CheckError, bench_runs.CheckError, DescriptionError, post.BenchError,
            SpectrumError, kit.KitError, OSError) as error:
        section.fail("cg_db with rfmode=1", error, command)
        return section
    change = gains["rfmode"] - gains["default"]
    section.judged.append(
        Judged(section.title, "gain with rfmode=1", f"{gains['default']:.2f} dB (default)",
               f"{gains['rfmode']:.2f} dB", f"{change:+.2f} dB", f"{RFMODE_DB:g} dB",
               within_db(gains["rfmode"], gains["default"], RFMODE_DB), command))
    section.body += [
        f"The schematic netlist is copied with rfmode=1 on the {len(instances)} quad instances "
        "and nothing else changed (build/sizing_checks/rfmode/mixer_rfmode.spice). An operating "
        f"point of the copy with showmod finds swnqs = {NQS_POINTS} on exactly those instances. "
        "The conversion bench runs at tt with the kit's corner libraries and the build's bias "
        "file, once on the original netlist and once on the copy, one thread each. Note that "
        "rfmode=1 also swaps the kit's outer fringe capacitance (cfrw) for its RF value, so the "
        "change holds both effects.",
        [("netlist", "cg_db", "run time"),
         ("default", f"{gains['default']:.3f} dB", f"{seconds['default']:.0f} s"),
         ("rfmode=1 on the quad", f"{gains['rfmode']:.3f} dB", f"{seconds['rfmode']:.0f} s")]]
    return section


# check 4
def read_monte_carlo(report, folder, runs=MC_SAMPLES):
    """Samples of a finished Monte Carlo study, the command that made it and its netlist."""
    report = Path(report)
    if not report.is_file():
        raise CheckError(f"{report} is missing")
    text = report.read_text()
    made = re.match(r"<!-- Generated by (.+) on commit (.+); do not edit\. -->", text)
    netlist = re.search(r"on the (\w+) netlist", text)
    if not made or not netlist:
        raise CheckError(f"{report} does not name the command, commit and netlist that made it")
    try:
        samples = monte_carlo.read_samples(folder, runs)
        summary = monte_carlo.summarise(samples, monte_carlo.read_limits())
        monte_carlo.check_values(Path(folder) / "spec" / "values.csv", samples, summary)
    except monte_carlo.MonteCarloError as error:
        raise CheckError(str(error)) from None
    return {"command": made.group(1), "revision": made.group(2), "netlist": netlist.group(1),
            "summary": summary}


def run_monte_carlo(report, folder, runs=MC_SAMPLES):
    argv = [sys.executable, "-m", "ninversionsizer.mixer.monte_carlo", "--runs", str(runs),
            "--out", str(report), "--folder", str(folder)]
    print(f"sizing checks: {shlex.join(argv[1:])}", flush=True)
    result = subprocess.run(argv, cwd=kit.ROOT, env=kit.environment())
    if result.returncode != 0:
        raise CheckError(f"the Monte Carlo study exited {result.returncode}")


OFFSET_TERMS = ("threshold", "length", "mobility", "width", "loads")


@dataclass(frozen=True)
class Variant:
    """The kit's mismatch with one parameter scaled, in a copy of the model files."""
    name: str
    scale: float
    library: str
    parameters: tuple
    section: str | None = None

    def predicted(self, terms):
        """Total sigma and the sigma of the change from the nominal kit, from the estimate."""
        total = math.sqrt(sum(value ** 2 for value in terms.values())
                          + (self.scale ** 2 - 1) * terms[self.name] ** 2)
        return total, (self.scale - 1) * terms[self.name]


VARIANTS = (
    Variant("threshold", 2.0, "sg13g2_moslv_mismatch.lib", ("sg13g2_lv_nmos_delvto_mm",)),
    Variant("length", 40.0, "sg13g2_moslv_mismatch.lib", ("sg13g2_lv_nmos_dl_mm",)),
    Variant("loads", 20.0, "resistors_mod_mismatch.lib",
            ("smm_rsh", "smm_w", "smm_l"), section="rppd"),
    Variant("mobility", 10.0, "sg13g2_moslv_mismatch.lib", ("sg13g2_lv_nmos_factuo_mm",)),
    Variant("width", 30.0, "sg13g2_moslv_mismatch.lib", ("sg13g2_lv_nmos_dw_mm",)),
)


def scale_parameters(text, parameters, scale, section=None):
    """Model text with each named parameter multiplied, inside one subcircuit if named."""
    lines = text.splitlines()
    inside = section is None
    counts = dict.fromkeys(parameters, 0)
    for index, line in enumerate(lines):
        lowered = line.strip().lower()
        if section is not None and lowered.startswith(".subckt"):
            inside = lowered.split()[1:2] == [section]
        for name in parameters:
            pattern = re.compile(rf"(\b{re.escape(name)}\s*=\s*)([0-9.eE+-]+)")
            match = pattern.search(line)
            if inside and match:
                value = float(match.group(2)) * scale
                lines[index] = line[:match.start(2)] + f"{value:.6g}" + line[match.end(2):]
                counts[name] += 1
        if section is not None and lowered.startswith(".ends"):
            inside = False
    wrong = [name for name, count in counts.items() if count != 1]
    if wrong:
        raise CheckError(f"the model text sets {', '.join(wrong)} "
                         f"{', '.join(str(counts[name]) for name in wrong)} times, not once")
    return "\n".join(lines) + "\n"


def model_copy(variant, folder):
    """The kit's ngspice model folder copied with the variant's parameters scaled."""
    source = kit.kit_dir() / "libs.tech" / "ngspice" / "models"
    target = Path(folder).resolve() / "models"
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    path = target / variant.library
    path.write_text(scale_parameters(path.read_text(), variant.parameters, variant.scale,
                                     variant.section))

    # The kit's .spiceinit puts its own model folder on the sourcepath, which ngspice searches
    # ahead of the including file's folder, so the corner files name the copies by full path.
    for corner_file in target.glob("corner*.lib"):
        text = re.sub(r"^(\s*\.include\s+)(\S+)", lambda match: match.group(1) + str(
            target / match.group(2)), corner_file.read_text(), flags=re.MULTILINE | re.IGNORECASE)
        corner_file.write_text(text)
    return target


def mismatch_deck(corner, seed, models, netlist_path=NETLIST, bias=BIAS):
    """The matching bench as signoff writes a mismatch sample, with the models from a folder."""
    path = bench_runs.BENCHES / "matching.sp"
    title, _, body = path.read_text().partition("\n")
    params = {"vdd": f"{corner['vdd']:g}"} | {name: str(value)
                                              for name, value in corner["params"].items()}
    lines = [title,
             f".lib {models / 'cornerMOSlv.lib'} mos_{corner['process']}_mismatch",
             f".lib {models / 'cornerRES.lib'} res_{corner['res']}_mismatch",
             f".lib {models / 'cornerCAP.lib'} cap_{corner['cap']}_mismatch",
             f".option seed={seed}",
             f".temp {corner['temp']:g}",
             ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
             f".include {Path(netlist_path).resolve()}"]
    return "\n".join(lines) + "\n" + bench_runs.bias_text(bias) + body


def offset_samples(models, folder, samples, workers, corner):
    """Offsets of samples 1 to N, seed K for sample K."""
    environment = {"SIGNOFF_F_LO": str(corner["params"]["f_lo"])}

    def one(seed):
        run = Path(folder) / f"sample_{seed}"
        bench_runs.simulate(mismatch_deck(corner, seed, models), run)
        return post.matching(run, environment)["if_offset_mv"]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(1, samples + 1)))


VARIANT_ERRORS = (CheckError, bench_runs.CheckError, post.BenchError, SpectrumError,
                  kit.KitError, OSError)


def run_variants(folder, workers, samples=VARIANT_SAMPLES):
    """Offsets of samples 1 to N with the nominal kit and with each variant, or the error."""
    corner = {entry["name"]: entry for entry in kit.corners()}[TYPICAL]
    found = {}
    try:
        nominal_models = kit.kit_dir() / "libs.tech" / "ngspice" / "models"
        found["nominal"] = offset_samples(nominal_models, Path(folder) / "nominal", samples,
                                          workers, corner)
    except VARIANT_ERRORS as error:
        return {"nominal": error}
    for variant in VARIANTS:
        try:
            models = model_copy(variant, Path(folder) / variant.name)
            found[variant.name] = offset_samples(models, Path(folder) / variant.name, samples,
                                                 workers, corner)
        except VARIANT_ERRORS as error:
            found[variant.name] = error
    return found


def check_offset(typical, mc, variants, samples=VARIANT_SAMPLES, chart=None, made=COMMAND):
    section = Section("4 Offset")
    terms = {name: float(typical[f"offset_{name}_mv"]) for name in OFFSET_TERMS}
    model = float(typical["offset_mv"])
    if isinstance(mc, Exception):
        section.fail("if_offset_mv sigma", mc)
    else:
        summary = mc["summary"]
        section.judged.append(
            Judged(section.title, f"offset sigma, {summary.runs} samples", f"{model:.2f} mV",
                   f"{summary.sigma_mv:.2f} mV", share_text(model, summary.sigma_mv),
                   f"{100 * OFFSET_SHARE:g} %",
                   within_share(model, summary.sigma_mv, OFFSET_SHARE), mc["command"]))
        section.body.append(
            f"`{mc['command']}` ran the matching bench at tt on the {mc['netlist']} netlist for "
            f"{summary.runs} samples (commit {mc['revision']}) and gives a sigma of "
            f"{summary.sigma_mv:.3f} mV about a mean of {summary.mean_mv:.3f} mV. The estimate "
            f"is {model:.3f} mV.")
    section.body.append(
        [("term", "estimate at tt")] + [(name, f"{value:.3f} mV") for name, value in terms.items()]
        + [("total", f"{model:.3f} mV")])

    # one variant a term, on the schematic, against the nominal kit on the same seeds
    command = f"{made} (benches/mixer/matching.sp, schematic, seeds 1 to {samples})"
    nominal = variants.get("nominal", CheckError("the nominal samples did not run"))
    if isinstance(nominal, Exception):
        section.fail("nominal samples", nominal, command)
        return section
    base = statistics.stdev(nominal)
    rows = [("variant", "scaled", "samples", "estimate", "measured", "change, estimate",
             "change, measured")]
    rows.append(("nominal kit", "-", str(len(nominal)), f"{model:.2f} mV", f"{base:.2f} mV",
                 "-", "-"))
    measured = {}
    for variant in VARIANTS:
        figure = f"{variant.name} term x {variant.scale:g}"
        offsets = variants.get(variant.name, CheckError(f"the {variant.name} variant did not run"))
        if isinstance(offsets, Exception):
            section.fail(figure, offsets, command)
            continue
        if len(offsets) != len(nominal):
            section.fail(figure, f"{len(offsets)} samples against {len(nominal)} nominal ones",
                         command)
            continue
        total, change = variant.predicted(terms)
        sigma = statistics.stdev(offsets)
        paired = statistics.stdev(value - reference for value, reference in zip(offsets, nominal))
        if paired == 0:
            section.fail(figure, "every sample equals the nominal one, so the scaled parameter "
                         "did not reach the runs", command)
            continue
        measured[variant.name] = (total, sigma, change, paired)
        section.judged += [
            Judged(section.title, f"{figure}, sigma rises", f"{total:.2f} mV", f"{sigma:.2f} mV",
                   f"{sigma - base:+.2f} mV", f"above {base:.2f} mV", sigma > base, command),
            Judged(section.title, f"{figure}, sigma of the change", f"{change:.2f} mV",
                   f"{paired:.2f} mV", share_text(paired, change), f"{100 * CHANGE_SHARE:g} %",
                   within_share(paired, change, CHANGE_SHARE), command)]
        scaled = ", ".join(variant.parameters)
        rows.append((variant.name, f"{scaled} x {variant.scale:g}", str(len(offsets)),
                     f"{total:.2f} mV", f"{sigma:.2f} mV", f"{change:.2f} mV", f"{paired:.2f} mV"))
    section.body += [
        "Each variant scales one of the kit's mismatch parameters in a copy of its model files "
        f"and runs the matching bench on the schematic at tt for samples 1 to {len(nominal)}, "
        "as signoff draws them. The nominal kit runs the same seeds, so a sample draws the same "
        "normal deviates in every variant and the difference of two runs of one seed is the "
        "scaled term's own part. The estimate's change is (scale - 1) times its term, and its "
        "total adds that term's growth to the other terms in quadrature. Sigma must rise over the "
        f"nominal run, and the sigma of the change must be within {100 * CHANGE_SHARE:g} % of "
        "the estimate's.",
        rows]
    if chart is not None and measured:
        section.body.append(f"![offset variants]({chart_variants(measured, chart, made)})")
    return section


def chart_variants(measured, path, made):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    from ..tables.charts import save

    figure = Figure(figsize=(6, 3.4))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    names = list(measured)
    position = np.arange(len(names))
    axes.bar(position - 0.2, [measured[name][2] for name in names], 0.4, label="estimate")
    axes.bar(position + 0.2, [measured[name][3] for name in names], 0.4, label="Monte Carlo")
    axes.set_xticks(position, names)
    axes.set_ylabel("sigma of the offset change (mV)")
    axes.legend(fontsize=8, frameon=False)
    axes.grid(True, axis="y", alpha=0.3)
    figure.text(0.01, 0.01, textwrap.fill(f"made by {made}", 130), fontsize=7, color="#555555")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, path, "chart", CheckError)
    return Path(path).name


# report
def summary_rows(sections):
    rows = [("check", "figure", "model", "simulated", "difference", "limit", "result",
             "command")]
    for section in sections:
        for judged in section.judged:
            rows.append((judged.check, judged.figure, judged.model, judged.simulated,
                         judged.difference, judged.limit, "pass" if judged.passed else "miss",
                         f"`{judged.command}`"))
    return rows


def verdict(sections):
    missed = [judged for section in sections for judged in section.judged if not judged.passed]
    if not any(section.judged for section in sections):
        return "sizing checks: fail (nothing judged)"
    if missed:
        return f"sizing checks: fail ({len(missed)} missed)"
    return "sizing checks: pass"


def report(sections, made, revision, seconds, workers):
    lines = [f"<!-- Generated by {made} on commit {revision}; do not edit. -->",
             "# Mixer sizing checks",
             "",
             "The sizing model (`make size`, python -m ninversionsizer.mixer.sizing) predicts the "
             "mixer's figures from the device tables over one sampled LO cycle. Here its "
             "figures at tt for the chosen point are held against simulation of the block that "
             "designs/mixer/sizing.toml describes. Every model figure comes from a fresh "
             "run_study, and every simulated figure from the command named in its row, on "
             f"commit {revision}. Runs and decks are kept in build/sizing_checks.",
             "",
             judgement.markdown_table(summary_rows(sections)),
             ""]
    lines += judgement.section_lines(sections)
    lines += ["## Runs", "",
              f"The checks took {seconds / 60:.0f} minutes of wall time on {workers} cores, one "
              "ngspice thread a run.", "", verdict(sections), ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.mixer.sizing_checks")
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--report", type=Path, default=REPORT)
    parser.add_argument("--mc-report", type=Path, default=MC_REPORT,
                        help="report of the Monte Carlo study; its samples sit in --mc-folder")
    parser.add_argument("--mc-folder", type=Path, default=MC_FOLDER)
    parser.add_argument("--reuse-mc", action="store_true",
                        help="read a finished Monte Carlo study instead of running it")
    parser.add_argument("--variant-samples", type=int, default=VARIANT_SAMPLES)
    options = parser.parse_args(arguments)
    given = sys.argv[1:] if arguments is None else list(arguments)
    made = shlex.join(["python", "-m", "ninversionsizer.mixer.sizing_checks", *given]) if given \
        else f"{COMMAND} (python -m ninversionsizer.mixer.sizing_checks)"
    started = time.perf_counter()
    workers = kit.cores()

    try:
        if not NETLIST.is_file():
            raise CheckError(f"{NETLIST} is missing; make views builds it")
        revision = kit.revision(SOURCES)
        study = sizing.run_study(options.tables, str(options.runs / "study"), COMMAND)
        typical = model_point(study)
    except (CheckError, sizing.SizingError, kit.KitError) as error:
        print(f"sizing checks: {error}", file=sys.stderr)
        return 1

    sections = []
    for bench, check in (("conversion", check_conversion), ("lo_load", check_lo_drive)):
        try:
            values = signoff_sim(bench)
        except (CheckError, kit.KitError) as error:
            values = error
        sections.append(check(typical, values))
    sections.append(check_rfmode(options.runs, workers, made))

    # Variants first, so that with --reuse-mc they can run while a study started apart finishes
    variants = run_variants(options.runs / "variants", workers, options.variant_samples)
    try:
        if not options.reuse_mc:
            run_monte_carlo(options.mc_report, options.mc_folder)
        mc = read_monte_carlo(options.mc_report, options.mc_folder)
    except (CheckError, kit.KitError, OSError) as error:
        mc = error
    chart = options.report.with_name(f"{options.report.stem}_offset.png")
    sections.append(check_offset(typical, mc, variants, options.variant_samples, chart, made))

    seconds = time.perf_counter() - started
    kit.write_atomically(options.report, report(sections, made, revision, seconds, workers))
    print(judgement.console_table(summary_rows(sections)))
    print(verdict(sections))
    return 0 if verdict(sections) == "sizing checks: pass" else 1


if __name__ == "__main__":
    sys.exit(main())
