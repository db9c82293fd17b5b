"""Checks of the LNA bench figures against scikit-rf and a noise hand calculation, at tt."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import skrf
from skrf.media import DefinedGammaZ0

from .. import kit
from ..mixer.bench_runs import CheckError, header, simulate, substitute
from ..mixer.judgement import (Judged, Section, console_table, failed, markdown_table,
                               section_lines, summary_rows)
from ..spectrum import SpectrumError, engineering
from . import post
from .prelayout import CONFIG, LIMITS

SOURCES = ("ninversionsizer/lna", "benches/lna", "signoff/lna.toml")

RUNS = kit.ROOT / "build" / "runs" / "lna_checks"
REPORT = kit.ROOT / "runs" / "lna_bench_checks.md"
COMMAND = "make bench-checks BLOCK=lna"
CHECKS = kit.ROOT / "benches" / "lna" / "checks"
CORNER = "tt"
WORKERS = 2

# limits
DB_LIMIT = 0.1
SHARE_LIMIT = 0.01

# B1 is a sum of terms of order 1 and may lie near zero, so it is held to 1 % of its unit term
B1_LIMIT = 0.01

# The series capacitor of the core noise source is sized for this reactance over the one wanted
SOURCE_MARGIN_OHMS = 100.0

S_NAMES = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
NETWORK_PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


# matching network
def network_values(corner, path=post.NETWORK):
    """Element values of the off-chip network, the bond wire and the pad at a corner."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing; make views writes it")
    found = {}
    for line in path.read_text().splitlines():
        match = NETWORK_PARAMETER.match(line.strip())
        if match:
            found[match.group(1).lower()] = match.group(2)
    try:
        values = {name: engineering(found[name]) for name in ("c_match1", "l_match")}
        params = corner["params"]
        for name in ("c_pad", "l_bond", "q_bond", "q_match", "q_cap", "f_rf"):
            values[name] = engineering(str(params[name]))
    except KeyError as error:
        raise CheckError(f"{path} or the corner lacks {error}") from None
    except SpectrumError as error:
        raise CheckError(f"{path}: {error}") from None
    omega = 2 * math.pi * values["f_rf"]
    values["r_cmatch1"] = 1 / (omega * values["c_match1"] * values["q_cap"])
    values["r_lmatch"] = omega * values["l_match"] / values["q_match"]
    values["r_lbond"] = omega * values["l_bond"] / values["q_bond"]
    return values


def media(frequency):
    return DefinedGammaZ0(frequency=skrf.Frequency.from_f(np.asarray(frequency), unit="hz"),
                          z0=post.REFERENCE_OHMS)


def matching_network(frequency, values):
    """The L-section, bond wire and pad from the board to RFIN, each loss fixed at f_rf."""
    line = media(frequency)
    shunt = line.shunt(line.capacitor(values["c_match1"]) ** line.resistor(values["r_cmatch1"])
                       ** line.short())
    return (shunt ** line.inductor(values["l_match"]) ** line.resistor(values["r_lmatch"])
            ** line.inductor(values["l_bond"]) ** line.resistor(values["r_lbond"])
            ** line.shunt_capacitor(values["c_pad"]))


def block_network(path):
    """The block alone from the .sp run, port 1 at RFIN and port 2 at OUT."""
    frequency, vectors = post.read_complex(path, S_NAMES)
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for name, (row, column) in zip(S_NAMES, ((0, 0), (0, 1), (1, 0), (1, 1))):
        s[:, row, column] = vectors[name]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s,
                        z0=post.REFERENCE_OHMS)


def open_reflection(network):
    """S11 with port 2 open, as the bench sees it with cload alone on OUT."""
    return (network ** media(network.f).open()).s[:, 0, 0]


def open_gain(network):
    """v(out) over half the source's open-circuit voltage with port 2 open, 2 S21 / (1 - S22)."""
    return 2 * network.s[:, 1, 0] / (1 - network.s[:, 1, 1])


def b1(network):
    s = network.s
    determinant = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return 1 + np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 - np.abs(determinant) ** 2


# noise hand calculation
def output_impedance(network):
    """Impedance that the network shows at port 2 with 50 Ohm on port 1."""
    reflection = network.s[:, 1, 1]
    return post.REFERENCE_OHMS * (1 + reflection) / (1 - reflection)


def available_gain(network):
    """Available gain of the network from a 50 Ohm source."""
    return np.abs(network.s[:, 1, 0]) ** 2 / (1 - np.abs(network.s[:, 1, 1]) ** 2)


def source_elements(impedance, frequency):
    """Resistance, inductance and capacitance in series with this impedance at the frequency."""
    omega = 2 * math.pi * frequency
    reactance = impedance.imag
    if not impedance.real > 0:
        raise CheckError(f"the network's output impedance {impedance:.4g} Ohm has no resistance")
    capacitance = 1 / (omega * (abs(reactance) + SOURCE_MARGIN_OHMS))
    inductance = (reactance + abs(reactance) + SOURCE_MARGIN_OHMS) / omega
    return impedance.real, inductance, capacitance


def core_factor(density, gain, resistance):
    """Noise factor of the block from a source of this resistance at 290 K."""
    source = 4 * post.BOLTZMANN * post.SOURCE_KELVIN * resistance * gain ** 2
    return 1 + density ** 2 / source


def friis(gain, kelvin, core):
    """Noise factor of a passive network at kelvin, of available gain gain, ahead of the core."""
    network = 1 + kelvin / post.SOURCE_KELVIN * (1 / gain - 1)
    return network + (core - 1) / gain


# runs
def corner_environment(corner, folder):
    values = {f"SIGNOFF_{name.upper()}": str(value) for name, value in corner["params"].items()}
    values.update(SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner["name"],
                  SIGNOFF_VDD=f"{corner['vdd']:g}", SIGNOFF_TEMP=f"{corner['temp']:g}")
    values[post.PRELAYOUT_RUN] = "1"
    return values


def bench_runs(folder):
    """The ac and noise benches as signoff runs them, on the schematic at tt."""
    out = Path(folder) / "signoff"
    command = ["signoff", "sim", CONFIG, "ac", "noise", "--corner", CORNER, "--schematic",
               "--samples", "0", "-j", str(WORKERS), "--out", os.path.relpath(out, kit.ROOT)]
    shutil.rmtree(out, ignore_errors=True)
    env = dict(os.environ, **{post.PRELAYOUT_RUN: "1"})
    started = time.perf_counter()

    # signoff sim exits 1 while rows are missed, so the run folders are what counts
    with open(Path(folder) / "signoff.log", "w") as log:
        subprocess.run(command, cwd=kit.ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
    return out / "spec", time.perf_counter() - started, " ".join(command)


def fragment_deck(name, corner, values=None):
    path = CHECKS / name
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    title, _, body = path.read_text().partition("\n")
    if values:
        body = substitute(body, values)
    return title + "\n" + header(corner, post.NETLIST) + body


# checks
def check_match_and_gain(bench, block, values):
    title = "1 Input match and gain"
    section = Section(title)
    try:
        band_frequency, _ = post.read_complex(bench / "ac_band.dat", ("v(source)",))
        gain_frequency, _ = post.read_complex(bench / "ac_gain.dat", ("v(source)",))
        environment = values["environment"]
        s11_db, _ = post.input_match(bench, environment)
        gain_db = post.voltage_gain(bench, environment)
        band_block = block_network(block / "block_band.dat")
        gain_block = block_network(block / "block_gain.dat")
        if not np.allclose(band_block.f, band_frequency, rtol=post.FREQUENCY_SHARE):
            raise CheckError("the .sp band is not at the ac bench's frequencies")
        if not np.allclose(gain_block.f, gain_frequency, rtol=post.FREQUENCY_SHARE):
            raise CheckError("the .sp point is not at the ac bench's f_rf")
        band = matching_network(band_block.f, values["network"]) ** band_block
        point = matching_network(gain_block.f, values["network"]) ** gain_block
    except (CheckError, post.BenchError, SpectrumError, OSError) as error:
        judged, message = failed(title, error)
        section.judged.append(judged)
        section.body.append(f"The check could not be judged: {message}")
        return section

    reflection = 20 * np.log10(np.abs(open_reflection(band)))
    reference_s11 = float(np.max(reflection))
    reference_gain = 20 * math.log10(abs(open_gain(point)[0]))
    section.judged += [
        Judged(title, "s11_db, largest over the band", f"{s11_db:.4f} dB",
               f"{reference_s11:.4f} dB", f"{DB_LIMIT:g} dB",
               abs(s11_db - reference_s11) <= DB_LIMIT),
        Judged(title, "gain_db at f_rf", f"{gain_db:.4f} dB", f"{reference_gain:.4f} dB",
               f"{DB_LIMIT:g} dB", abs(gain_db - reference_gain) <= DB_LIMIT)]
    section.body.append(
        "The block alone is run through ngspice's .sp analysis with port 1 at RFIN and port 2 "
        "behind a 1 uF block on OUT, cload kept on OUT, at the frequencies of the ac bench. "
        "scikit-rf cascades the off-chip network (c_match1 with its Q resistance in shunt, "
        "l_match and l_bond each with theirs in series, then c_pad in shunt) with that "
        "two-port. With cload alone on OUT, port 2 is left open: S11 is read from the cascade "
        "ended in an open, and the gain is 2 S21 / (1 - S22), the voltage of an open port 2 "
        "over half the source's open-circuit voltage.")
    section.body.append((("figure", "ac bench", "scikit-rf cascade", "difference"),
                         ("s11_db", f"{s11_db:.4f} dB", f"{reference_s11:.4f} dB",
                          f"{s11_db - reference_s11:+.2e} dB"),
                         ("gain_db", f"{gain_db:.4f} dB", f"{reference_gain:.4f} dB",
                          f"{gain_db - reference_gain:+.2e} dB")))
    return section


def check_stability(bench, block, values):
    title = "2 Stability"
    section = Section(title)
    try:
        frequency, s11, s12, s21, s22 = post.scattering(bench)
        k, b1_bench = post.rollett(s11, s12, s21, s22)
        figures = post.stability(bench)
        sweep = block_network(block / "block_sweep.dat")
        if len(sweep.f) != len(frequency) or not np.allclose(sweep.f, frequency,
                                                             rtol=post.FREQUENCY_SHARE):
            raise CheckError("the .sp sweep is not at the ac bench's frequencies")
        cascade = matching_network(sweep.f, values["network"]) ** sweep
    except (CheckError, post.BenchError, SpectrumError, OSError) as error:
        judged, message = failed(title, error)
        section.judged.append(judged)
        section.body.append(f"The check could not be judged: {message}")
        return section

    k_reference = cascade.stability
    b1_reference = b1(cascade)
    k_share = float(np.max(np.abs(k / k_reference - 1)))
    b1_step = float(np.max(np.abs(b1_bench - b1_reference)))
    least_k = float(np.min(k_reference))
    least_b1 = float(np.min(b1_reference))
    section.judged += [
        Judged(title, "k_min", f"{figures['k_min']:.5f}", f"{least_k:.5f}",
               f"{100 * SHARE_LIMIT:g} %", abs(figures["k_min"] / least_k - 1) <= SHARE_LIMIT),
        Judged(title, "K at every frequency", f"{100 * k_share:.2e} % at most", "-",
               f"{100 * SHARE_LIMIT:g} %", k_share <= SHARE_LIMIT),
        Judged(title, "b1_min", f"{figures['b1_min']:.5f}", f"{least_b1:.5f}", f"{B1_LIMIT:g}",
               abs(figures["b1_min"] - least_b1) <= B1_LIMIT),
        Judged(title, "B1 at every frequency", f"{b1_step:.2e} at most", "-", f"{B1_LIMIT:g}",
               b1_step <= B1_LIMIT)]
    section.body.append(
        f"The ac bench takes S from two .ac runs, one with each port driven, over "
        f"{len(frequency)} points from {frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz. "
        "The reference is the same scikit-rf cascade as in check 1 with both ports at 50 Ohm, "
        "K from scikit-rf's own stability factor and B1 = 1 + |S11|^2 - |S22|^2 - |D|^2 from "
        f"its S. K is held to {100 * SHARE_LIMIT:g} %. B1 may lie near zero, so it is held to "
        f"{B1_LIMIT:g}, 1 % of its unit term.")
    section.body.append((("figure", "ac bench", "scikit-rf cascade", "at"),
                         ("k_min", f"{figures['k_min']:.5f}", f"{least_k:.5f}",
                          f"{figures['k_min_ghz']:.3f} GHz"),
                         ("b1_min", f"{figures['b1_min']:.5f}", f"{least_b1:.5f}",
                          f"{figures['b1_min_ghz']:.3f} GHz")))
    return section


def check_noise(bench, core, values):
    title = "3 Noise figure"
    section = Section(title)
    try:
        nf_db = post.noise(bench, values["environment"])["nf_db"]
        _, vectors = post.read_complex(core / "core_gain.dat", ("v(source)", "v(out)"))
        names, data = post.numeric_lines(core / "core_noise.dat", "frequency")
        if "onoise_spectrum" not in names or data.shape[0] != 1:
            raise CheckError(f"{core / 'core_noise.dat'} is not one onoise_spectrum point")
        density = float(data[0, names.index("onoise_spectrum")])
        gain = abs(vectors["v(out)"][0] / vectors["v(source)"][0])
        resistance = values["source"][0]
        kelvin = values["corner"]["temp"] + 273.15
        network_gain = values["available_gain"]
        core_noise = core_factor(density, gain, resistance)
        hand_db = 10 * math.log10(friis(network_gain, kelvin, core_noise))
    except (CheckError, post.BenchError, SpectrumError, OSError) as error:
        judged, message = failed(title, error)
        section.judged.append(judged)
        section.body.append(f"The check could not be judged: {message}")
        return section

    impedance = values["impedance"]
    network_db = 10 * math.log10(1 + kelvin / post.SOURCE_KELVIN * (1 / network_gain - 1))
    section.judged.append(Judged(title, "nf_db at f_rf", f"{nf_db:.4f} dB", f"{hand_db:.4f} dB",
                                 f"{DB_LIMIT:g} dB", abs(nf_db - hand_db) <= DB_LIMIT))
    section.body.append(
        "The hand calculation cascades the network and the block by Friis. The network is "
        f"passive at the corner's {kelvin:.2f} K, so its noise factor is "
        "1 + (T / 290 K)(1 / Ga - 1), with Ga its available gain from 50 Ohm, which its Q "
        "resistances set. The block's noise factor is taken at the source impedance that the "
        "network presents to RFIN, from .noise of the block alone driven through that "
        "impedance, its resistance noiseless and its noise added at 290 K, as the bench does.")
    section.body.append((
        ("quantity", "value"),
        ("network output impedance at f_rf", f"{impedance.real:.2f} {impedance.imag:+.2f}j Ohm"),
        ("network available gain Ga", f"{10 * math.log10(network_gain):.4f} dB"),
        ("network noise figure", f"{network_db:.4f} dB"),
        ("block noise figure from that impedance", f"{10 * math.log10(core_noise):.4f} dB"),
        ("Friis cascade", f"{hand_db:.4f} dB"),
        ("nf_db of the noise bench", f"{nf_db:.4f} dB")))
    return section


def verdict(sections, failures):
    misses = [judged for section in sections for judged in section.judged if not judged.passed]
    if not misses and not failures:
        return "bench checks: pass"
    parts = []
    if misses:
        parts.append(f"{len(misses)} missed: " + "; ".join(f"{judged.check} {judged.figure}"
                                                         for judged in misses))
    if failures:
        parts.append(f"{len(failures)} runs failed: " + ", ".join(sorted(failures)))
    return "bench checks: " + ", ".join(parts)


def report(sections, runs, failures, revision):
    lines = [f"Generated by {COMMAND} on commit {revision}", "", "# LNA bench checks", "",
             "The ac and noise bench figures of the LNA schematic at tt are held against "
             "scikit-rf cascades of the block's own S-parameters and against a noise hand "
             f"calculation. Every figure here comes from `{COMMAND}` "
             "(`python -m ninversionsizer.lna.bench_checks`) on the commit in the first line, "
             "with each deck and log in build/runs/lna_checks.", "",
             markdown_table(summary_rows(sections)), ""]
    lines += section_lines(sections)
    rows = [("run", "what", "time")]
    for name, (what, seconds) in runs.items():
        rows.append((name, what, "failed" if name in failures else f"{seconds:.0f} s"))
    lines += ["## Runs", "", markdown_table(rows), "", verdict(sections, failures), ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.lna.bench_checks")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(arguments)

    try:
        for needed in (post.NETLIST, post.NETWORK):
            if not needed.is_file():
                raise CheckError(f"{needed} is missing; make views writes it")
        corners = {corner["name"]: corner for corner in kit.all_corners(LIMITS, CONFIG)}
        if CORNER not in corners:
            raise CheckError(f"the limits file has no corner {CORNER}")
        corner = corners[CORNER]
        revision = kit.revision(SOURCES)
        network = network_values(corner)
        at_rf = matching_network([network["f_rf"]], network)
        impedance = complex(output_impedance(at_rf)[0])
        source = source_elements(impedance, network["f_rf"])
    except (CheckError, kit.KitError, OSError) as error:
        print(f"bench checks: {error}", file=sys.stderr)
        return 1

    options.runs.mkdir(parents=True, exist_ok=True)
    runs, failures = {}, {}
    bench, seconds, command = bench_runs(options.runs)
    runs["benches"] = (f"`{command}`", seconds)
    decks = {"block_sp": ("block_sp.sp", None, "block alone, .sp with ports at RFIN and OUT"),
             "core_noise": ("core_noise.sp",
                            {"r_source": f"{source[0]:.6g}", "l_source": f"{source[1]:.6g}",
                             "c_source": f"{source[2]:.6g}"},
                            "block alone, .noise from the network's output impedance")}
    for name, (fragment, values, what) in decks.items():
        try:
            runs[name] = (what, simulate(fragment_deck(fragment, corner, values),
                                         options.runs / name))
        except (CheckError, kit.KitError, OSError) as error:
            failures[name] = str(error)
            runs[name] = (what, math.nan)

    values = {"environment": corner_environment(corner, bench / "ac" / CORNER),
              "network": network, "corner": corner, "impedance": impedance, "source": source,
              "available_gain": float(available_gain(at_rf)[0])}
    noise_values = dict(values, environment=corner_environment(corner,
                                                               bench / "noise" / CORNER))
    sections = [check_match_and_gain(bench / "ac" / CORNER, options.runs / "block_sp", values),
                check_stability(bench / "ac" / CORNER, options.runs / "block_sp", values),
                check_noise(bench / "noise" / CORNER, options.runs / "core_noise", noise_values)]

    print(console_table(summary_rows(sections)))
    for name, problem in sorted(failures.items()):
        print(f"bench checks: run {name} failed: {problem}", file=sys.stderr)
    print(verdict(sections, failures))
    kit.write_atomically(options.report, report(sections, runs, failures, revision))
    missed = failures or any(not judged.passed for section in sections
                             for judged in section.judged)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
