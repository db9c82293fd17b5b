"""Monte Carlo study of the mixer IF offset and LO feedthrough, from signoff's matching bench."""

import argparse
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from .. import kit
from ..tables.charts import save
from ..values import read_records

CONFIG = "signoff/mixer.toml"
BENCH = "matching"
CORNER = "tt"
RUNS = 200
OUT = Path("runs/mixer_mc.md")
FOLDER = kit.ROOT / "build" / "signoff" / "mixer.sim.matching"

OFFSET = "if_offset_mv"
FEEDTHROUGH = "lo_if_dbc"
FIGURES = (OFFSET, FEEDTHROUGH)

# rows of the specification that this study holds the samples to
SIGMA_ROW = "if_offset_sigma"
ENVELOPE_ROW = "if_offset_envelope"
FEEDTHROUGH_ROW = "lo_if_feedthrough_mismatch"

# Tree paths whose changes move the figures
SOURCES = ("ninversionsizer", "benches", "designs", "signoff")


LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    index: int
    offset_mv: float
    feedthrough_dbc: float


@dataclass(frozen=True)
class Limits:
    sigma_max: float
    envelope_min: float
    envelope_max: float
    feedthrough_max: float
    signoff_samples: int


@dataclass(frozen=True)
class Summary:
    runs: int
    mean_mv: float
    sigma_mv: float
    low_mv: float
    high_mv: float
    worst: Sample
    over: int


# samples
def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_log(path):
    """Both figures of one sample, from the lines that the post script printed."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path} is missing, so the sample gave no value")
    found = {}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            if any(name in line for name in FIGURES):
                raise MonteCarloError(f"{path}:{count}: cannot read {line.strip()!r}")
            continue
        name, text = match.groups()
        value = number(text)
        if value is None:
            raise MonteCarloError(f"{path}:{count}: {name} = {text!r} is not a finite number")
        if name in found:
            raise MonteCarloError(f"{path}:{count}: {name} is printed twice")
        found[name] = value
    lacking = [name for name in FIGURES if name not in found]
    if lacking:
        raise MonteCarloError(f"{path} has no value of {', '.join(lacking)}")
    return found


def sample_folder(folder, index, corner=CORNER):
    return Path(folder) / "spec" / BENCH / f"{corner}_sample_{index}"


def read_samples(folder, runs, corner=CORNER):
    """Every sample from 1 to runs, and no other."""
    base = Path(folder) / "spec" / BENCH
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    present = sorted(int(match.group(1)) for path in (base.iterdir() if base.is_dir() else ())
                     if (match := pattern.fullmatch(path.name)))
    expected = set(range(1, runs + 1))
    missing = sorted(expected - set(present))
    extra = sorted(set(present) - expected)
    if missing:
        shown = ", ".join(map(str, missing[:10])) + (" ..." if len(missing) > 10 else "")
        raise MonteCarloError(f"{runs - len(missing)} of {runs} samples came back in {base}; "
                              f"missing: {shown}")
    if extra:
        raise MonteCarloError(f"{base} holds samples past {runs} ({extra[0]} first), "
                              "from another run")
    samples = []
    for index in range(1, runs + 1):
        figures = read_log(sample_folder(folder, index, corner) / "post.log")
        samples.append(Sample(index, figures[OFFSET], figures[FEEDTHROUGH]))
    return samples


def check_values(path, samples, summary, corner=CORNER):
    """The samples must be the ones that signoff judged in its values.csv."""
    path = Path(path)
    records = read_records(path, MonteCarloError)
    judged = {record.where: record.value for record in records if record.row == FEEDTHROUGH_ROW}
    for sample in samples:
        where = f"{corner} sample {sample.index}"
        value = judged.get(where)
        if value is None or not math.isclose(value, sample.feedthrough_dbc, rel_tol=1e-9):
            raise MonteCarloError(f"{path}: {FEEDTHROUGH_ROW} at {where} is {value}, "
                                  f"and its post.log says {sample.feedthrough_dbc:g}")
    sigmas = [record.value for record in records if record.row == SIGMA_ROW]
    if len(sigmas) != 1 or not math.isclose(sigmas[0], summary.sigma_mv, rel_tol=1e-9):
        raise MonteCarloError(f"{path}: {SIGMA_ROW} is {sigmas}, "
                              f"and the post logs give {summary.sigma_mv:g}")


# statistics
def worst(samples):
    """The sample with the highest feedthrough; the first one on a tie."""
    return max(samples, key=lambda sample: (sample.feedthrough_dbc, -sample.index))


def summarise(samples, limits):
    """Mean and sample sigma (ddof = 1) of the offset, and the feedthrough against its limit."""
    if len(samples) < 2:
        raise MonteCarloError(f"a sigma needs 2 samples or more, not {len(samples)}")
    offsets = [sample.offset_mv for sample in samples]
    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets)
    over = sum(sample.feedthrough_dbc > limits.feedthrough_max for sample in samples)
    return Summary(len(samples), mean, sigma, mean - 3 * sigma, mean + 3 * sigma, worst(samples),
                   over)


def read_limits(path=kit.ROOT / kit.LIMITS):
    path = Path(path)
    try:
        rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
        return Limits(float(rows[SIGMA_ROW]["max"]), float(rows[ENVELOPE_ROW]["min"]),
                      float(rows[ENVELOPE_ROW]["max"]), float(rows[FEEDTHROUGH_ROW]["max"]),
                      int(rows[ENVELOPE_ROW]["samples"]))
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"limits {path}: {error}") from None
    except KeyError as error:
        raise MonteCarloError(f"limits {path} lack {error}") from None


def verdicts(summary, limits):
    return {
        "sigma": summary.sigma_mv <= limits.sigma_max,
        "low": summary.low_mv >= limits.envelope_min,
        "high": summary.high_mv <= limits.envelope_max,
        "feedthrough": summary.over == 0,
    }


# signoff
def simulate(runs, schematic, folder):
    argv = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(runs),
            "--out", str(folder)]
    if schematic:
        argv.append("--schematic")
    environment = dict(os.environ, PDK=kit.KIT)
    print(f"monte_carlo: {shlex.join(argv)}", flush=True)
    try:
        result = subprocess.run(argv, cwd=kit.ROOT, env=environment, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise MonteCarloError("signoff is not on PATH") from None
    sys.stdout.write(result.stdout)
    check_output(result.stdout, result.stderr, result.returncode)
    return result.stdout


def check_output(stdout, stderr, returncode):
    """signoff exits 1 when a row is missed, which still gives every sample; 2 is an error."""
    failed = [line for line in stdout.splitlines()
              if " runs failed" in line or "gave no value" in line]
    if failed:
        raise MonteCarloError(f"signoff: {failed[0]}")
    if returncode not in (0, 1) or "Not a sign-off." not in stdout:
        tail = "\n".join((stdout + stderr).strip().splitlines()[-5:])
        raise MonteCarloError(f"signoff sim exited {returncode}: {tail}")


def command(options):
    if not options.schematic and options.out == OUT and options.folder == FOLDER:
        return f"make mc RUNS={options.runs}"
    words = ["python", "-m", "ninversionsizer.mixer.monte_carlo", "--runs", str(options.runs)]
    if options.schematic:
        words.append("--schematic")
    if options.out != OUT:
        words += ["--out", str(options.out)]
    if options.folder != FOLDER:
        words += ["--folder", str(options.folder)]
    return shlex.join(words)


# report
def status(met):
    return "met" if met else "missed"


def report(summary, limits, made, revision, netlist, image):
    met = verdicts(summary, limits)
    share = 100.0 * summary.over / summary.runs
    rows = [
        ("Samples", f"{summary.runs}", f"{limits.signoff_samples} at sign-off", ""),
        ("Offset mean", f"{summary.mean_mv:.3f} mV", "", ""),
        ("Offset sigma, sample formula (ddof = 1)", f"{summary.sigma_mv:.3f} mV",
         f"at most {limits.sigma_max:g} mV", status(met["sigma"])),
        ("Offset mean - 3 sigma", f"{summary.low_mv:.3f} mV",
         f"at least {limits.envelope_min:g} mV", status(met["low"])),
        ("Offset mean + 3 sigma", f"{summary.high_mv:.3f} mV",
         f"at most {limits.envelope_max:g} mV", status(met["high"])),
        (f"Worst LO-to-IF feedthrough (sample {summary.worst.index})",
         f"{summary.worst.feedthrough_dbc:.2f} dBc", f"at most {limits.feedthrough_max:g} dBc",
         status(met["feedthrough"])),
        (f"Samples over {limits.feedthrough_max:g} dBc",
         f"{summary.over} of {summary.runs} ({share:.1f} %)", "none", status(met["feedthrough"])),
    ]
    lines = [
        f"<!-- Generated by {made} on commit {revision}; do not edit. -->",
        "# Mixer Monte Carlo",
        "",
        f"The matching bench (benches/mixer/matching.sp) drives the mixer at the {CORNER} corner "
        f"with a differential LO and an RF tone 8 MHz above it, on the {netlist} netlist. "
        "Each run is one mismatch sample, and signoff gives sample K the seed K, "
        "so a rerun on the same netlist draws the same devices. "
        "The offset is the DC of the differential IF over the 125 ns window, and the "
        "feedthrough is the IF component at f_lo against the 8 MHz carrier. "
        f"Every figure was made by `{made}` on commit {revision}.",
        "",
        "| Figure | Value | Limit | Status |",
        "|---|---|---|---|",
    ]
    lines += [f"| {name} | {value} | {limit} | {verdict} |" for name, value, limit, verdict in rows]
    lines += [
        "",
        f"Sign-off judges the same rows over its first {limits.signoff_samples} samples, "
        "so the figures here can differ from its table by the spread of a smaller set.",
        "",
        f"![IF offset histogram]({image})",
        "",
    ]
    return "\n".join(lines)


def histogram(samples, summary, limits, title, caption, path):
    figure = Figure(figsize=(6.4, 3.6))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    figure.subplots_adjust(left=0.1, right=0.97, bottom=0.24, top=0.9)
    offsets = [sample.offset_mv for sample in samples]
    bins = max(5, min(40, round(math.sqrt(len(offsets)))))
    axes.hist(offsets, bins=bins, color="#4a7ab0", edgecolor="white", linewidth=0.5)
    axes.axvline(summary.mean_mv, color="black", linewidth=1.2, label="mean")
    for edge in (summary.low_mv, summary.high_mv):
        axes.axvline(edge, color="black", linestyle="--", linewidth=1.0)
    for limit in (limits.envelope_min, limits.envelope_max):
        axes.axvline(limit, color="#c03030", linestyle=":", linewidth=1.4)
    axes.plot([], [], color="black", linestyle="--", linewidth=1.0, label="mean ± 3 sigma")
    axes.plot([], [], color="#c03030", linestyle=":", linewidth=1.4, label="limit")
    axes.set_xlabel("IF offset (mV)")
    axes.set_ylabel("samples")
    axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    axes.legend(fontsize=8, loc="upper left", framealpha=0.9)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.set_title(title, fontsize=10)
    figure.text(0.01, 0.015, caption, fontsize=7, color="#555555", va="bottom")
    return save(figure, path, "histogram", MonteCarloError)


# run
def study(options):
    if options.runs < 2:
        raise MonteCarloError(f"--runs {options.runs}: a sigma needs 2 samples or more")
    if options.schematic and options.out == OUT:
        raise MonteCarloError(f"a schematic run must name its own --out, to keep {OUT} "
                              "for the extracted netlist")
    limits = read_limits()
    made = command(options)
    revision = kit.revision(SOURCES)
    simulate(options.runs, options.schematic, options.folder)

    samples = read_samples(options.folder, options.runs)
    summary = summarise(samples, limits)
    check_values(options.folder / "spec" / "values.csv", samples, summary)

    netlist = "schematic" if options.schematic else "extracted"
    image = options.out.with_name(f"{options.out.stem}_offset.png")
    image.parent.mkdir(parents=True, exist_ok=True)
    size = histogram(samples, summary, limits,
                     f"Mixer IF offset, {summary.runs} samples, {CORNER}, {netlist} netlist",
                     f"made by {made}\non commit {revision}", image)
    kit.write_atomically(options.out, report(summary, limits, made, revision, netlist, image.name))
    print(f"monte_carlo: wrote {options.out} and {image} ({size} bytes)")
    for name, met in verdicts(summary, limits).items():
        print(f"monte_carlo: {name} {status(met)}")
    return summary


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.mixer.monte_carlo")
    parser.add_argument("--runs", type=int, default=RUNS, help="samples, %(default)s by default")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the schematic in place of the extracted netlist")
    parser.add_argument("--out", type=Path, default=OUT,
                        help="report; the histogram goes beside it")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="signoff's run folder")
    options = parser.parse_args(arguments)
    options.folder = options.folder.resolve()
    try:
        study(options)
    except (MonteCarloError, kit.KitError, OSError) as error:
        print(f"monte_carlo: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
