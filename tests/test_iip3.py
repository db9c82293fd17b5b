import math

import numpy as np
import pytest

from ninversionsizer import kit
from ninversionsizer.mixer import iip3_levels, post
from ninversionsizer.mixer.iip3_levels import LevelsError

START = 1100e-9
WINDOW = 1e-6
POINTS = 32768
F_LO = 2.448e9
GAIN = 2.0
INTERCEPT = 0.2


def environment(folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_F_LO": "2.448G",
            "SIGNOFF_F_IF": "2meg", "SIGNOFF_RF_AMP": "10m", "SIGNOFF_CIF": "200f",
            "SIGNOFF_VDD": "1.2"}


def outputs(level, tone_slope=1.0, im3_slope=3.0, sides=(1.0, 1.0), reference=0.02):
    """IF amplitudes of a mixer with the given intercept, slopes taken from the reference level."""
    ratio = level / reference
    tone = GAIN * reference * ratio ** tone_slope
    im3 = GAIN * reference ** 3 / INTERCEPT ** 2 * ratio ** im3_slope
    return {2e6: tone, 3e6: tone, 1e6: im3 * sides[0], 4e6: im3 * sides[1]}


def record(folder, name, level, amplitudes, level_wave=None):
    time = START + np.linspace(0.0, WINDOW, POINTS + 1)
    rng = np.random.default_rng(7)
    output = rng.normal(0.0, 1e-9, time.size)
    for frequency, amplitude in amplitudes.items():
        output += amplitude * np.sin(2 * np.pi * frequency * time + 0.3)
    output += 1e-3 * np.sin(2 * np.pi * F_LO * time)
    common = 0.6 + 0.05 * np.sin(2 * np.pi * F_LO * time)
    levels = np.full(time.size, level) if level_wave is None else level_wave(time)
    data = np.column_stack([time, common + output / 2, common - output / 2, levels])
    path = folder / f"iip3_{name}.dat"
    np.savetxt(path, data, fmt="% .10e", header=" time v(ifp) v(ifn) v(level)", comments="")
    return path


def two_levels(folder, low=0.02, high=0.04, **shape):
    record(folder, "low", low, outputs(low, **shape))
    record(folder, "high", high, outputs(high, **shape))


def run(folder, capsys):
    code = post.main(["iip3"], environment=environment(folder))
    output = capsys.readouterr()
    return code, output.out, output.err


def test_intercept_against_hand_value(tmp_path):
    # 0.2 V peak into 50 Ohm is 0.4 mW
    two_levels(tmp_path)
    figures = post.iip3(tmp_path, environment(tmp_path))
    assert figures["iip3_dbm"] == pytest.approx(-3.9794, abs=1e-3)
    assert figures["iip3_1mhz_dbm"] == pytest.approx(-3.9794, abs=1e-3)
    assert figures["im3_slope_4mhz"] == pytest.approx(3.0, abs=1e-3)
    assert figures["tone_slope_2mhz"] == pytest.approx(1.0, abs=1e-3)


def test_dbm_of_one_volt():
    # 1 V peak into 50 Ohm is 10 mW
    assert post.dbm(1.0) == pytest.approx(10.0)


@pytest.mark.parametrize("sides, worse", [((2.0, 1.0), "1mhz"), ((1.0, 2.0), "4mhz")])
def test_worse_side_is_printed(tmp_path, sides, worse):
    two_levels(tmp_path, sides=sides)
    figures = post.iip3(tmp_path, environment(tmp_path))
    other = "4mhz" if worse == "1mhz" else "1mhz"
    # twice the IM3 takes 3 dB off the intercept
    assert figures[f"iip3_{worse}_dbm"] == pytest.approx(-3.9794 - 10 * math.log10(2), abs=1e-3)
    assert figures[f"iip3_{other}_dbm"] == pytest.approx(-3.9794, abs=1e-3)
    assert figures["iip3_dbm"] == figures[f"iip3_{worse}_dbm"]


@pytest.mark.parametrize("shape, passes", [
    ({"im3_slope": 3.31}, False), ({"im3_slope": 2.69}, False),
    ({"im3_slope": 3.29}, True), ({"im3_slope": 2.71}, True),
    ({"tone_slope": 1.11}, False), ({"tone_slope": 0.89}, False),
    ({"tone_slope": 1.09}, True), ({"tone_slope": 0.91}, True)])
def test_slope_limits(tmp_path, capsys, shape, passes):
    two_levels(tmp_path, **shape)
    code, out, error = run(tmp_path, capsys)
    if passes:
        assert code == 0 and out.count("iip3_dbm = ") == 1
    else:
        assert code == 1 and out == ""
        assert "rises with slope" in error


def test_printed_once(tmp_path, capsys):
    two_levels(tmp_path)
    code, out, _ = run(tmp_path, capsys)
    assert code == 0
    names = [line.split(" = ")[0] for line in out.splitlines()]
    assert names.count("iip3_dbm") == 1 and len(names) == len(set(names)) == 8


def test_levels_too_close(tmp_path, capsys):
    two_levels(tmp_path, high=0.025)
    code, out, error = run(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "under the 3 dB needed" in error


def test_levels_swapped(tmp_path, capsys):
    two_levels(tmp_path, low=0.04, high=0.02)
    code, out, error = run(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "dB over the low one" in error


def test_missing_run(tmp_path, capsys):
    record(tmp_path, "low", 0.02, outputs(0.02))
    code, out, error = run(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "iip3_high.dat is missing" in error


def test_missing_level_column(tmp_path, capsys):
    two_levels(tmp_path)
    path = tmp_path / "iip3_high.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(level)", "v(other)")
    path.write_text("\n".join(lines) + "\n")
    code, out, error = run(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "lacks v(level)" in error


def test_garbled_line(tmp_path, capsys):
    two_levels(tmp_path)
    path = tmp_path / "iip3_low.dat"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, error = run(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "line 101 is not numeric" in error


def test_level_not_constant(tmp_path, capsys):
    record(tmp_path, "low", 0.02, outputs(0.02), level_wave=lambda time: 0.02 + 1e-6 * time / START)
    record(tmp_path, "high", 0.04, outputs(0.04))
    code, out, error = run(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "not one positive value" in error


def test_no_im3(tmp_path, capsys):
    record(tmp_path, "low", 0.02, outputs(0.02) | {1e6: 0.0})
    record(tmp_path, "high", 0.04, outputs(0.04))
    code, out, error = run(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "no carrier at 1e+06 Hz" in error


def test_window_not_coherent(tmp_path, capsys):
    for name, level in (("low", 0.02), ("high", 0.04)):
        path = record(tmp_path, name, level, outputs(level))
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:len(lines) // 2 + 2]) + "\n")
    code, out, error = run(tmp_path, capsys)
    assert code == 1 and out == ""
    assert "not a whole number" in error


def test_no_lo_frequency(tmp_path, capsys):
    two_levels(tmp_path)
    values = environment(tmp_path)
    del values["SIGNOFF_F_LO"]
    assert post.main(["iip3"], environment=values) == 1
    assert "SIGNOFF_F_LO is not set" in capsys.readouterr().err


def test_im3_against_its_tone(tmp_path):
    two_levels(tmp_path, sides=(1.0, 2.0))
    figures = post.iip3(tmp_path, environment(tmp_path))
    # IM3 of 0.02**3 / 0.2**2 against 0.02, doubled
    assert figures["im3_dbc"] == pytest.approx(20 * math.log10(0.01 * 2), abs=1e-3)


# floor with the 3 MHz tone alone
def single_tone(folder, spurs):
    for name, level in (("low", 0.02), ("high", 0.04)):
        amplitudes = {3e6: GAIN * level} | {frequency: GAIN * level * share
                                            for frequency, share in spurs.items()}
        record(folder, name, level, amplitudes)


@pytest.mark.parametrize("spurs", [{1e6: 1e-4, 4e6: 1e-5}, {1e6: 1e-5, 4e6: 1e-4}])
def test_floor_takes_the_larger_bin(tmp_path, spurs):
    single_tone(tmp_path, spurs)
    figures = post.iip3_floor(tmp_path, environment(tmp_path))
    assert figures["floor_low_dbc"] == pytest.approx(-80.0, abs=1e-3)
    assert figures["floor_high_dbc"] == pytest.approx(-80.0, abs=1e-3)


def test_floor_missing_run(tmp_path, capsys):
    single_tone(tmp_path, {1e6: 1e-4})
    (tmp_path / "iip3_high.dat").unlink()
    assert post.main(["iip3_floor"], environment=environment(tmp_path)) == 1
    output = capsys.readouterr()
    assert output.out == "" and "iip3_high.dat is missing" in output.err


def test_floor_without_tone(tmp_path, capsys):
    record(tmp_path, "low", 0.02, {1e6: 1e-4})
    record(tmp_path, "high", 0.04, {1e6: 1e-4})
    assert post.main(["iip3_floor"], environment=environment(tmp_path)) == 1
    assert "no carrier at 3e+06 Hz" in capsys.readouterr().err


# second simulation and floor runs
CORNERS = ("tt", "ss_hot")


def bench_deck():
    return iip3_levels.DECK.read_text()


def signoff_figures(iip3=4.0, im3=-50.0, slopes=(3.0, 2.95)):
    return {"iip3_dbm": iip3, "iip3_1mhz_dbm": iip3 + 0.2, "iip3_4mhz_dbm": iip3, "im3_dbc": im3,
            "im3_slope_1mhz": slopes[0], "im3_slope_4mhz": slopes[1]}


def printed_line(bench, corner, values):
    return f"{bench} {corner}: " + ", ".join(f"{name}={value:g}" for name, value in values.items())


def test_deck_levels():
    assert iip3_levels.levels(bench_deck()) == (pytest.approx(0.02), pytest.approx(0.04))


def test_lowered_deck():
    text = iip3_levels.lowered(bench_deck())
    assert text.startswith("Generated by python -m ninversionsizer.mixer.iip3_levels")
    assert iip3_levels.levels(text) == (pytest.approx(0.01), pytest.approx(0.02))


def test_single_tone_deck():
    sources = [row for row in iip3_levels.single_tone(bench_deck()).splitlines()
               if row.startswith("vrf")]
    assert sources[0].endswith(" 0") and sources[2].endswith(" 0")
    assert "sin(" in sources[1] and "sin(" in sources[3]


def test_deck_without_levels():
    with pytest.raises(LevelsError, match="not one"):
        iip3_levels.levels(bench_deck().replace("alterparam", "* alterparam"))


def test_configuration_names_both_decks():
    decks = {"iip3_lower": kit.ROOT / "build" / "a.sp", "iip3_floor": kit.ROOT / "build" / "b.sp"}
    text = iip3_levels.configuration(decks)
    assert 'deck = "build/a.sp"' in text and 'post iip3"\n' in text
    assert 'post iip3_floor"\n' in text


TT = printed_line("iip3", "tt", signoff_figures())
SS_HOT = printed_line("iip3", "ss_hot", signoff_figures())


def test_printed_figures():
    text = "\n".join([TT, printed_line("iip3", "ss_hot", signoff_figures(5.0)),
                      "row iip3, met: 4 dBm (at least -10) at tt"])
    found = iip3_levels.printed(text, "iip3", CORNERS, iip3_levels.FIGURES)
    assert found["ss_hot"]["iip3_dbm"] == 5.0


@pytest.mark.parametrize("text, message", [
    (TT, "no iip3 figures at ss_hot"),
    ("\n".join([TT, SS_HOT, TT]), "twice"),
    (TT + "\niip3 ss_hot: iip3_dbm=nan?", "not a number"),
    (TT + "\n" + printed_line("iip3", "ss_hot", {"iip3_dbm": 1.0}), "lacks iip3_1mhz_dbm")])
def test_printed_figures_fail(text, message):
    with pytest.raises(LevelsError, match=message):
        iip3_levels.printed(text, "iip3", CORNERS, iip3_levels.FIGURES)


@pytest.mark.parametrize("lower, floor, misses", [
    (4.99, -70.1, []), (5.01, -70.0, ["tt differs by +1.01 dB"]),
    (3.0, -70.0, []), (2.98, -69.9, ["tt differs by -1.02 dB", "tt has IM3 19.9 dB"])])
def test_judge(lower, floor, misses):
    upper = {"tt": signoff_figures(4.0, -50.0)}
    rows, found = iip3_levels.judge(upper, {"tt": signoff_figures(lower)},
                                    {"tt": {"floor_low_dbc": floor, "floor_high_dbc": -80.0}},
                                    ["tt"])
    assert len(rows) == 2
    assert len(found) == len(misses)
    assert all(miss.startswith(expected) for miss, expected in zip(found, misses))
