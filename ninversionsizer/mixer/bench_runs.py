"""Bench decks of the mixer rewritten for our own checks, and their runs."""

import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, spice
from ..spectrum import Spectrum, engineering, read_data
from . import post


BENCHES = kit.ROOT / "benches" / "mixer"
FRAGMENTS = BENCHES / "checks"
NETLIST = kit.ROOT / "build" / "mixer" / "mixer.spice"
EXTRACTED = kit.ROOT / "build" / "extracted" / "mixer.spice"
EXTRACT_COMMAND = "signoff extract signoff/mixer.toml mixer"
BIAS_DECK = kit.ROOT / "build" / "mixer" / "bias.spice"

RUN_TIMEOUT = 900

WAVES = post.WAVES


class CheckError(RuntimeError):
    pass


# run outputs
def judge_run(returncode, text, source):
    if returncode != 0:
        raise CheckError(f"{source}: ngspice exited with status {returncode}")
    errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
    if errors:
        raise CheckError(f"{source}: {errors[0]}")


def read_printed(text, names, source):
    """Values that a deck printed as name = value, each exactly once and finite."""
    return spice.printed(text, names, source, CheckError)


def read_columns(path, names, scale="frequency"):
    """Scale and named columns of a wrdata file of an AC analysis."""
    sweep, columns = read_data(path, names, scale, least=2, error=CheckError)
    if not np.all(np.diff(sweep) > 0):
        raise CheckError(f"{path}: the {scale} does not rise")
    return sweep, columns


# decks
def fragment(name):
    path = FRAGMENTS / name
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    return path.read_text()


def deck_parameter(text, name):
    """Value of a plain .param of a deck, as a number."""
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            match = re.search(rf"\b{re.escape(name)}\s*=\s*([^\s{{}}=]+)(?=\s|$)", line)
            if match:
                return engineering(match.group(1))
    raise CheckError(f"the deck has no plain .param {name}")


def substitute(text, values):
    """The deck with the given plain .param values replaced, each found exactly once."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"(\b{re.escape(name)}\s*=\s*)([^\s{{}}=]+)(?=\s|$)")
        hits = [index for index, line in enumerate(lines)
                if line.lower().startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise CheckError(f"the deck has {len(hits)} plain .param {name}, not one")
        lines[hits[0]] = pattern.sub(lambda match: match.group(1) + value, lines[hits[0]])
    return "\n".join(lines) + "\n"


def analysis_line(lines):
    hits = [index for index, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(hits) != 1:
        raise CheckError(f"the deck has {len(hits)} .tran lines, not one")
    return hits[0]


def add_probes(text, probes):
    lines = text.splitlines()
    found = {"linearize": 0, "wrdata": 0}
    for index, line in enumerate(lines):
        word = line.split()[0].lower() if line.split() else ""
        if word in found:
            found[word] += 1
            lines[index] = line.rstrip() + " " + " ".join(probes)
    if found["wrdata"] != 1:
        raise CheckError(f"the deck has {found['wrdata']} wrdata lines, not one")
    return "\n".join(lines) + "\n"


def bias_text(path=BIAS_DECK):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; make views writes it")
    return path.read_text()


def silence(text, keep):
    """The bandwidth deck with every RF tone but one set to zero."""
    pattern = re.compile(r"^(vrf[pn](\d+))\s+(\S+)\s+(\S+)\s+sin\(")
    lines, kept = [], 0
    for line in text.splitlines():
        match = pattern.match(line)
        if match and int(match.group(2)) != keep:
            line = f"{match.group(1)} {match.group(3)} {match.group(4)} 0"
        elif match:
            kept += 1
        lines.append(line)
    if kept != 2:
        raise CheckError(f"the deck has {kept} RF sources of tone {keep}, not two")
    return "\n".join(lines) + "\n"


def header(corner, netlist=NETLIST, rf_amp=None, seed=None):
    """Models, temperature and conditions of a corner, as signoff writes them ahead of a bench."""
    suffix = "" if seed is None else "_mismatch"
    lines = [] if seed is None else [f".option seed={seed}"]
    lines += [f".lib cornerMOSlv.lib mos_{corner['process']}{suffix}",
              f".lib cornerRES.lib res_{corner['res']}{suffix}",
              f".lib cornerCAP.lib cap_{corner['cap']}{suffix}",
              f".temp {corner['temp']:g}"]
    params = {"vdd": f"{corner['vdd']:g}"} | {name: str(value)
                                              for name, value in corner["params"].items()}
    if rf_amp is not None:
        params["rf_amp"] = rf_amp
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    lines.append(f".include {Path(netlist).resolve()}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Run:
    name: str
    bench: str
    corner: str = "tt"
    params: tuple = ()
    rf_amp: str | None = None
    insert: str | None = None
    analysis: str | None = None
    probes: tuple = ()
    seed: int | None = None
    alone: int | None = None
    scaled: tuple = ()
    extracted: bool = False
    defines: tuple = ()

    def deck(self, corners, netlist=None, bias=BIAS_DECK):
        """The bench with the build's bias file written in, as signoff includes it.

        A scaled parameter is the bias file's value times the factor, so a doubled settle follows
        the sizing file. A defined parameter is one that a fragment uses and the bench lacks.
        """
        if netlist is None:
            netlist = EXTRACTED if self.extracted else NETLIST
        if self.extracted and not Path(netlist).is_file():
            raise CheckError(f"{netlist} is missing; {EXTRACT_COMMAND} writes it")
        path = BENCHES / f"{self.bench}.sp"
        if not path.is_file():
            raise CheckError(f"{path} is missing")
        title, _, body = path.read_text().partition("\n")
        text = title + "\n" + bias_text(bias) + body
        values = dict(self.params) | {name: f"{factor * deck_parameter(text, name):g}"
                                      for name, factor in self.scaled}
        text = substitute(text, values)
        if self.alone is not None:
            text = silence(text, self.alone)
        if self.probes:
            text = add_probes(text, self.probes)
        lines = text.splitlines()
        start = analysis_line(lines)
        if self.insert:
            lines[start:start] = fragment(self.insert).splitlines()
            start = analysis_line(lines)
        if self.analysis:
            lines[start:] = fragment(self.analysis).splitlines()
        title, body = lines[0], "\n".join(lines[1:]) + "\n"
        defined = "".join(f".param {name} = {value}\n" for name, value in self.defines)
        return (title + "\n" + header(corners[self.corner], netlist, self.rf_amp, self.seed)
                + defined + body)

    def environment(self, corners):
        corner = corners[self.corner]
        values = {f"SIGNOFF_{name.upper()}": str(value) for name, value in corner["params"].items()}
        if self.rf_amp is not None:
            values["SIGNOFF_RF_AMP"] = self.rf_amp
        values.update(SIGNOFF_CORNER=corner["name"], SIGNOFF_VDD=f"{corner['vdd']:g}")
        values[post.PRELAYOUT_RUN] = "1"
        return values


def simulate(text, folder):
    """Runs one deck in a fresh folder of its own."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = kit.environment()
    if shutil.which("ngspice", path=env.get("PATH")) is None:
        raise CheckError("ngspice is not on PATH")
    (folder / "deck.sp").write_text(text)
    log_path = folder / "ngspice.log"
    started = time.perf_counter()
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CheckError(f"{log_path}: ngspice ran longer than {RUN_TIMEOUT} s") from None
    judge_run(result.returncode, log_path.read_text(errors="replace"), log_path)
    return time.perf_counter() - started


class Results:
    """Run folders and failures, looked up by run name."""

    def __init__(self, runs, corners, folder):
        self.runs = {run.name: run for run in runs}
        self.corners = corners
        self.folder = Path(folder)
        self.failures = {}
        self.seconds = {}
        self.resistances = {}

    def path(self, name):
        if name in self.failures:
            raise CheckError(f"run {name} failed: {self.failures[name]}")
        return self.folder / name

    def run(self, name):
        return self.runs[name]

    def deck_value(self, name, parameter):
        return deck_parameter((self.path(name) / "deck.sp").read_text(), parameter)

    def reference(self, name):
        """The reference current of a run at its corner, as the run's bias deck gives it."""
        corner = self.corners[self.run(name).corner]
        temperature = float(corner["temp"])
        try:
            bias = spice.read_bias_deck((self.path(name) / "deck.sp").read_text())
            resistance = None
            if bias.law == "t_over_r":
                resistance = self.resistance(bias.resistor, corner["res"], temperature)
            return spice.reference_current(bias, temperature, resistance)
        except (spice.BiasError, spice.ResistanceError) as error:
            raise CheckError(f"run {name}: {error}") from None

    def resistance(self, resistor, res, temperature):
        """The reference rppd at a resistor corner and temperature, one run for each."""
        key = (resistor, res, temperature)
        if key not in self.resistances:
            folder = self.folder / f"rppd_{res}_{temperature:g}C"
            self.resistances[key] = spice.measure_resistance(resistor, res, temperature, folder)
        return self.resistances[key]

    def figures(self, name):
        run = self.run(name)
        return post.BENCHES[run.bench](self.path(name), run.environment(self.corners))

    def waves(self, name, probes=()):
        run = self.run(name)
        time_axis, columns = read_data(self.path(name) / f"{run.bench}.dat", WAVES + tuple(probes))
        return time_axis, columns

    def levels(self, name, probes=()):
        """DC levels over the bench window: VB, the IF common mode and the supply current."""
        time_axis, columns = self.waves(name, probes)
        dc = {key: Spectrum(time_axis, values, key).dc() for key, values in columns.items()}
        return dc | {"vif": (dc["v(ifp)"] + dc["v(ifn)"]) / 2}

    def tone_gains(self, name, present=None):
        """Gain at each IF tone of the bandwidth bench, as post.bandwidth reads them."""
        run = self.run(name)
        return post.tone_gains(self.path(name), run.environment(self.corners), run.bench,
                               present)


def run_more(results, runs, workers):
    """Runs whose decks need figures of earlier runs, added to the same results."""
    more = run_all(runs, results.corners, results.folder, workers)
    results.runs.update(more.runs)
    results.failures.update(more.failures)
    results.seconds.update(more.seconds)
    return results


def run_all(runs, corners, folder, workers):
    results = Results(runs, corners, folder)
    decks = {}
    for run in runs:
        try:
            decks[run.name] = run.deck(corners)
        except (CheckError, OSError) as error:
            results.failures[run.name] = str(error)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(simulate, text, Path(folder) / name)
                   for name, text in decks.items()}
        for name, future in futures.items():
            try:
                results.seconds[name] = future.result()
            except (CheckError, kit.KitError, OSError) as error:
                results.failures[name] = str(error)
    return results
