import math
import os

import numpy as np
import pytest

from ninversionsizer.mixer import post
from ninversionsizer.mixer.post import BenchError

F_IF = 2e6
RF_AMP = 0.01
START = 550e-9
WINDOW = post.NOISE_IF_CYCLES / F_IF
POINTS = 64
SIZING = ("supply_current kelvin load side_density load_density switch_density",
          "6.26e-06 300.15 44000 1.34e-24 3.77e-25 3.08e-19")

# Output density and gain near the mixer's at tt, so the figure is about 27 dB
DENSITY = 4e-15
GAIN = 2.2


def environment(folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_F_IF": "2meg", "SIGNOFF_RF_AMP": "10m"}


def expected_figure(density=DENSITY, gain=GAIN):
    source = 2 * gain ** 2 * 4 * post.BOLTZMANN * post.SOURCE_KELVIN * post.REFERENCE_OHMS
    return 10 * math.log10(1 + density / source)


def record(folder, windows, density=DENSITY, gain=GAIN, tone=True, extra=0, sizing=SIZING):
    """noise.dat and noise_sizing.dat as the deck writes them, white noise of a known density."""
    count = windows * POINTS + extra
    step = WINDOW / POINTS
    time = START + step * np.arange(count + 1)
    rng = np.random.default_rng(11)
    output = rng.normal(0.0, math.sqrt(density / (2 * step)), time.size)
    if tone:
        output += gain * RF_AMP * np.sin(2 * np.pi * F_IF * time + 0.3)
    data = np.column_stack([time, 1.06 + output / 2, 1.06 - output / 2])
    path = folder / "noise.dat"
    np.savetxt(path, data, fmt="% .9e", header=" time v(ifp) v(ifn)", comments="")
    (folder / "noise_sizing.dat").write_text("\n".join(sizing) + "\n")
    return path


# 400 windows give 2400 noise bins, a relative sigma of 2 % in density, so the figure must come
# within 0.3 dB (7 %), while a factor of 2 in density moves it by 3 dB.
@pytest.mark.parametrize("density", [DENSITY, 2 * DENSITY])
def test_known_figure(tmp_path, density):
    record(tmp_path, 400, density=density)
    figure = post.noise(tmp_path, environment(tmp_path))["nf_dsb_db"]
    assert figure == pytest.approx(expected_figure(density), abs=0.3)


def test_figure_formula():
    source = 2 * GAIN ** 2 * 4 * post.BOLTZMANN * 290 * 50
    assert post.dsb_noise_figure(source, GAIN) == pytest.approx(10 * math.log10(2))
    assert post.dsb_noise_figure(99 * source, GAIN) == pytest.approx(20.0)


def test_least_windows(tmp_path):
    record(tmp_path, post.NOISE_WINDOWS)
    assert post.noise(tmp_path, environment(tmp_path))["nf_dsb_db"] > 0


def test_too_few_windows(tmp_path):
    path = record(tmp_path, post.NOISE_WINDOWS - 1)
    with pytest.raises(BenchError, match=f"{path} holds {post.NOISE_WINDOWS - 1} noise windows, "
                                         f"fewer than the {post.NOISE_WINDOWS} needed"):
        post.noise(tmp_path, environment(tmp_path))


def test_part_window(tmp_path):
    record(tmp_path, 8, extra=POINTS // 2)
    with pytest.raises(BenchError, match="spans 8.5000 noise windows, not a whole number"):
        post.noise(tmp_path, environment(tmp_path))


def test_no_tone(tmp_path, capsys):
    record(tmp_path, 8, tone=False)
    assert post.main(["noise"], environment=environment(tmp_path)) == 1
    assert "no carrier at 2e+06 Hz" in capsys.readouterr().err


def garble(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[20] = lines[20].replace("e", "x", 1)
    path.write_text("".join(lines))


def drop_column(path):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line.rsplit(None, 1)[0] + "\n" for line in lines))


@pytest.mark.parametrize("change, message", [
    (os.remove, "is missing"),
    (garble, "line 21 is not numeric"),
    (drop_column, "lacks v(ifn)")])
def test_bad_record(tmp_path, capsys, change, message):
    path = record(tmp_path, 8)
    change(path)
    assert post.main(["noise"], environment=environment(tmp_path)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("post noise: ") and str(path) in output.err
    assert message in output.err


@pytest.mark.parametrize("sizing, message", [
    (None, "is missing"),
    ((SIZING[0], SIZING[1].replace("3.08e-19", "-3.08e-19")),
     "switch_density is -3.08e-19, not a positive number"),
    ((SIZING[0], SIZING[1].replace("3.77e-25", "nan")), "load_density is nan"),
    ((SIZING[0].replace("supply_current", "current"), SIZING[1]), "lacks supply_current"),
    ((SIZING[0], SIZING[1].replace("300.15", "warm")), "the values are not numeric"),
    ((SIZING[0],), "is not one row of named values")])
def test_bad_sizing(tmp_path, sizing, message):
    record(tmp_path, 8, sizing=sizing or SIZING)
    if sizing is None:
        (tmp_path / "noise_sizing.dat").unlink()
    with pytest.raises(BenchError, match=message):
        post.noise(tmp_path, environment(tmp_path))


def test_main_prints_figure(tmp_path, capsys):
    record(tmp_path, 8)
    assert post.main(["noise"], environment=environment(tmp_path)) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "nf_dsb_db" and float(value) == pytest.approx(expected_figure(), abs=2.0)
