"""White level of one noise source of the mixer's noise bench against the density it was sized from."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..spectrum import SpectrumError, read_data
from . import post
from .bench_runs import CheckError, deck_parameter, judge_run

COMMAND = "python -m ninversionsizer.mixer.noise_level"
RUNS = kit.ROOT / "build" / "runs" / "noise_level"

# signoff's layout under its --out folder
RUN = Path("spec") / "noise" / "tt"
INIT = Path("spice")
DECK = "run.sp"
CELLS = "cells.spice"

SOURCE = "@bloadp[i]"
SIZED = "load_density"
LEVEL_SHARE = 0.10

# Each noise bin scatters by its own mean, so a level pooled over n bins has a relative sigma of
# 1 / sqrt(n). The limit must span three sigmas, or the check cannot judge, which takes 900 bins.
# A run of the bench holds four windows of six bins, so 38 seeds are run.
SIGMA_SPAN = 3
SEEDS = 38

SEED_LINE = re.compile(r"^\.option\s+seed\s*=\s*\d+", re.IGNORECASE | re.MULTILINE)
TIMEOUT = 900


class LevelError(RuntimeError):
    pass


# level
@dataclass(frozen=True)
class Level:
    runs: int
    bins: int
    measured: float
    sized: float

    @property
    def share(self):
        return self.measured / self.sized - 1

    @property
    def sigma(self):
        return 1 / math.sqrt(self.bins)

    @property
    def passed(self):
        return abs(self.share) <= LEVEL_SHARE


def least_bins():
    return math.ceil((SIGMA_SPAN / LEVEL_SHARE) ** 2)


def source_densities(folder, f_if):
    """Noise-bin densities of the source in one run, and the density that sized it."""
    folder = Path(folder)
    path = folder / "noise.dat"
    try:
        sized = post.noise_sizing(folder / "noise_sizing.dat")[SIZED]
        time_axis, columns = read_data(path, (SOURCE,), error=LevelError)
        spectra = post.noise_windows(time_axis, columns[SOURCE], f_if, str(path))
        densities = [value for spectrum in spectra
                     for value in post.bin_densities(spectrum, f_if)]
    except (post.BenchError, SpectrumError) as error:
        raise LevelError(str(error)) from None
    return densities, sized


def pooled_level(folders, f_if):
    """Mean density of the source over the noise bins of every run, against its sizing."""
    if not folders:
        raise LevelError("no runs to judge")
    densities, sizes, seen = [], {}, {}
    for folder in folders:
        values, sized = source_densities(folder, f_if)
        key = tuple(values)
        if key in seen:
            raise LevelError(f"{folder} holds the same noise as {seen[key]}, so its bins add "
                             "nothing")
        seen[key] = folder
        densities += values
        sizes[folder] = sized
    if len(set(sizes.values())) != 1:
        listed = ", ".join(f"{folder}: {value:.6g}" for folder, value in sizes.items())
        raise LevelError(f"the runs were sized differently ({listed})")
    level = Level(len(folders), len(densities), float(np.mean(densities)),
                  next(iter(sizes.values())))
    if SIGMA_SPAN * level.sigma > LEVEL_SHARE:
        raise LevelError(f"{level.bins} bins leave a sampling sigma of {100 * level.sigma:.1f} %, "
                         f"too wide to judge {100 * LEVEL_SHARE:g} %; it takes {least_bins()}")
    return level


def verdict(level):
    word = "pass" if level.passed else "miss"
    return (f"noise level: {word}, {SOURCE} {level.measured:.4g} A^2/Hz over {level.bins} bins of "
            f"{level.runs} runs against {SIZED} {level.sized:.4g} A^2/Hz, "
            f"{100 * level.share:+.2f} % (limit {100 * LEVEL_SHARE:g} %, sampling sigma "
            f"{100 * level.sigma:.1f} %)")


# seeded runs
def seeded(text, seed):
    """The deck with another seed on signoff's .option seed line."""
    hits = SEED_LINE.findall(text)
    if len(hits) != 1:
        raise LevelError(f"the deck has {len(hits)} .option seed lines, not one")
    return SEED_LINE.sub(f".option seed={seed}", text)


def conditions(text):
    """f_if and rf_amp of the deck's header, as the post script takes them."""
    try:
        return {f"SIGNOFF_{name.upper()}": f"{deck_parameter(text, name):g}"
                for name in ("f_if", "rf_amp")}
    except (CheckError, SpectrumError) as error:
        raise LevelError(str(error)) from None


def run_seed(source, init, seed, folder):
    """signoff's noise run once more in a folder of its own, with another seed."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK).write_text(seeded((source / DECK).read_text(), seed))
    shutil.copy(source / CELLS, folder / CELLS)
    env = dict(os.environ, PDK=kit.KIT, SPICE_USERINIT_DIR=str(init), OMP_NUM_THREADS="1")
    log_path = folder / "run.log"
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
        judge_run(result.returncode, log_path.read_text(errors="replace"), log_path)
    except FileNotFoundError:
        raise LevelError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise LevelError(f"{log_path}: ngspice ran longer than {TIMEOUT} s") from None
    except CheckError as error:
        raise LevelError(str(error)) from None


def run_seeds(signoff_out, seeds, runs, workers):
    """Figure of each seed, with the run folders."""
    source, init = Path(signoff_out) / RUN, Path(signoff_out) / INIT
    for needed in (source / DECK, source / CELLS, init / ".spiceinit"):
        if not needed.is_file():
            raise LevelError(f"{needed} is missing; signoff sim ... noise --corner tt writes it")
    environment = conditions((source / DECK).read_text())
    folders = {seed: Path(runs) / f"seed_{seed}" for seed in seeds}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for future in [pool.submit(run_seed, source, init, seed, folder)
                       for seed, folder in folders.items()]:
            future.result()
    figures = {}
    for seed, folder in folders.items():
        try:
            figures[seed] = post.noise(folder, environment)["nf_dsb_db"]
        except (post.BenchError, SpectrumError) as error:
            raise LevelError(str(error)) from None
    return figures, folders, float(environment["SIGNOFF_F_IF"])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("signoff_out", type=Path,
                        help="--out folder of signoff sim signoff/mixer.toml noise --corner tt")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--first", type=int, default=1)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("-j", "--workers", type=int, default=1)
    options = parser.parse_args(arguments)
    started = time.perf_counter()
    try:
        seeds = range(options.first, options.first + options.seeds)
        figures, folders, f_if = run_seeds(options.signoff_out, seeds, options.runs,
                                           options.workers)
        for seed, figure in figures.items():
            print(f"seed {seed}: nf_dsb_db = {figure:.4f}")
        level = pooled_level(list(folders.values()), f_if)
    except (LevelError, OSError) as error:
        print(f"noise level: {error}", file=sys.stderr)
        return 1
    print(verdict(level))
    print(f"{len(folders)} runs took {time.perf_counter() - started:.0f} s of wall time")
    return 0 if level.passed else 1


if __name__ == "__main__":
    sys.exit(main())
