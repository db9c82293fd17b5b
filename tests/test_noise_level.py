import math

import numpy as np
import pytest

from ninversionsizer.mixer import noise_level, post
from ninversionsizer.mixer.noise_level import LevelError

F_IF = 2e6
WINDOW = post.NOISE_IF_CYCLES / F_IF
POINTS = 64
STEP = WINDOW / POINTS
LOAD_DENSITY = 3.79e-25
SIZING_NAMES = "supply_current kelvin load side_density load_density switch_density"

# Three runs of 50 windows hold the 900 bins that the check needs at least
RUNS = 3
WINDOWS = 50


def sizing(load_density=LOAD_DENSITY):
    return f"{SIZING_NAMES}\n6.27e-06 300.15 43711 1.35e-24 {load_density:.10e} 3.08e-19\n"


def tones(windows, density, phases):
    """A source whose every noise bin holds exactly the given density."""
    time = 550e-9 + STEP * np.arange(windows * POINTS + 1)
    values = np.zeros(time.size)
    for index, phase in zip(post.NOISE_BINS, phases):
        amplitude = math.sqrt(2 * density / WINDOW)
        values += amplitude * np.cos(2 * np.pi * index / WINDOW * time + phase)
    return time, values


def white(windows, density, rng):
    """Independent Gaussian samples of the given one-sided density."""
    time = 550e-9 + STEP * np.arange(windows * POINTS + 1)
    return time, rng.normal(0.0, math.sqrt(density / (2 * STEP)), time.size)


def write_run(folder, time, values, load_density=LOAD_DENSITY, column=noise_level.SOURCE):
    folder.mkdir(parents=True, exist_ok=True)
    data = np.column_stack([time, 1.06 + 0 * time, 1.06 + 0 * time, values])
    header = f" time v(ifp) v(ifn) {column}"
    np.savetxt(folder / "noise.dat", data, fmt="% .10e", header=header, comments="")
    (folder / "noise_sizing.dat").write_text(sizing(load_density))
    return folder


def tone_runs(tmp_path, level, runs=RUNS, windows=WINDOWS):
    """Runs whose source sits exactly at level times the sized density."""
    rng = np.random.default_rng(5)
    return [write_run(tmp_path / f"seed_{index}",
                      *tones(windows, level * LOAD_DENSITY, rng.uniform(0, 2 * np.pi, 6)))
            for index in range(runs)]


@pytest.mark.parametrize("level", [1.0, 1.095, 0.905])
def test_level_inside(tmp_path, level):
    result = noise_level.pooled_level(tone_runs(tmp_path, level), F_IF)
    assert result.bins == RUNS * WINDOWS * len(post.NOISE_BINS)
    assert result.share == pytest.approx(level - 1, abs=1e-9)
    assert result.passed


@pytest.mark.parametrize("level", [1.105, 0.895])
def test_level_just_past(tmp_path, level):
    result = noise_level.pooled_level(tone_runs(tmp_path, level), F_IF)
    assert not result.passed
    assert "noise level: miss" in noise_level.verdict(result)


# 1800 bins of Gaussian noise give a sampling sigma of 2.4 %
def test_white_noise_at_its_level(tmp_path):
    rng = np.random.default_rng(17)
    folders = [write_run(tmp_path / f"seed_{index}", *white(100, LOAD_DENSITY, rng))
               for index in range(RUNS)]
    result = noise_level.pooled_level(folders, F_IF)
    assert result.passed and abs(result.share) < 3 * result.sigma


def test_white_noise_at_twice_its_level(tmp_path):
    rng = np.random.default_rng(17)
    folders = [write_run(tmp_path / f"seed_{index}", *white(100, 2 * LOAD_DENSITY, rng))
               for index in range(RUNS)]
    assert not noise_level.pooled_level(folders, F_IF).passed


def test_too_few_bins(tmp_path):
    folders = tone_runs(tmp_path, 1.0, runs=1, windows=4)
    with pytest.raises(LevelError, match="24 bins leave a sampling sigma of 20.4 %, too wide to "
                                         "judge 10 %; it takes 900"):
        noise_level.pooled_level(folders, F_IF)


def test_no_runs():
    with pytest.raises(LevelError, match="no runs to judge"):
        noise_level.pooled_level([], F_IF)


def test_same_noise_twice(tmp_path):
    first = tone_runs(tmp_path, 1.0, runs=1)[0]
    second = tmp_path / "copy"
    second.mkdir()
    for name in ("noise.dat", "noise_sizing.dat"):
        (second / name).write_text((first / name).read_text())
    with pytest.raises(LevelError, match="holds the same noise as"):
        noise_level.pooled_level([first, second], F_IF)


def test_sized_differently(tmp_path):
    folders = tone_runs(tmp_path, 1.0)
    (folders[1] / "noise_sizing.dat").write_text(sizing(1.01 * LOAD_DENSITY))
    with pytest.raises(LevelError, match="the runs were sized differently"):
        noise_level.pooled_level(folders, F_IF)


def garble(folder):
    path = folder / "noise.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[30] = lines[30].replace("e", "x", 1)
    path.write_text("".join(lines))


def remove_record(folder):
    (folder / "noise.dat").unlink()


def remove_sizing(folder):
    (folder / "noise_sizing.dat").unlink()


def garble_sizing(folder):
    (folder / "noise_sizing.dat").write_text(sizing().replace("3.7900000000e-25", "warm"))


@pytest.mark.parametrize("change, message", [
    (remove_record, "noise.dat is missing"),
    (remove_sizing, "noise_sizing.dat is missing"),
    (garble, "line 31 is not numeric"),
    (garble_sizing, "the values are not numeric")])
def test_bad_input(tmp_path, change, message):
    folders = tone_runs(tmp_path, 1.0)
    change(folders[1])
    with pytest.raises(LevelError, match=message):
        noise_level.pooled_level(folders, F_IF)


def test_record_without_the_source(tmp_path):
    time, values = tones(WINDOWS, LOAD_DENSITY, [0.0] * 6)
    folder = write_run(tmp_path / "seed_1", time, values, column="@bloadn[i]")
    with pytest.raises(LevelError, match=r"lacks @bloadp\[i\]"):
        noise_level.pooled_level([folder], F_IF)


def test_part_window(tmp_path):
    time, values = tones(WINDOWS, LOAD_DENSITY, [0.0] * 6)
    folder = write_run(tmp_path / "seed_1", time[:-POINTS // 2], values[:-POINTS // 2])
    with pytest.raises(LevelError, match="not a whole number"):
        noise_level.pooled_level([folder], F_IF)


HEADER = ".option seed=1 klu\n.temp 27\n.param vdd=1.2\n.param rf_amp=10m\n.param f_if=2meg\n"


def test_seeded_deck():
    text = noise_level.seeded(HEADER, 17)
    assert text.splitlines()[0] == ".option seed=17 klu"
    assert text.splitlines()[1:] == HEADER.splitlines()[1:]


@pytest.mark.parametrize("text, count", [(HEADER.replace(".option seed=1 ", ".option "), 0),
                                         (HEADER + ".option seed=2\n", 2)])
def test_seed_line_not_one(text, count):
    with pytest.raises(LevelError, match=f"the deck has {count} .option seed lines, not one"):
        noise_level.seeded(text, 3)


def test_conditions():
    assert noise_level.conditions(HEADER) == {"SIGNOFF_F_IF": "2e+06", "SIGNOFF_RF_AMP": "0.01"}
    with pytest.raises(LevelError, match="no plain .param f_if"):
        noise_level.conditions(HEADER.replace(".param f_if=2meg\n", ""))


def test_missing_signoff_run(tmp_path, capsys):
    assert noise_level.main([str(tmp_path / "nowhere"), "--runs", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("noise level: ") and "run.sp is missing" in error
