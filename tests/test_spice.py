import math
import os
import shutil
import subprocess

import pytest

from ninversionsizer import spice


class Broken(RuntimeError):
    pass


def test_values_are_read():
    assert spice.printed("x = 1.5e-3\nother line\ny = -2\n", ("x", "y"), "log") == {"x": 1.5e-3, "y": -2.0}


@pytest.mark.parametrize("text, message", [
    ("x = 1\n", "no value of y"),
    ("x = 1\nx = 2\ny = 3\n", "x is printed twice"),
    ("x = 1e-3v\ny = 3\n", "unparsed line"),
    ("x = nan\ny = 3\n", "not finite"),
])
def test_bad_output_raises_the_given_error(text, message):
    with pytest.raises(Broken, match=message):
        spice.printed(text, ("x", "y"), "log", Broken)


@pytest.mark.parametrize("value", ["0", "-1e-9", "inf"])
def test_positive_values(value):
    with pytest.raises(Broken, match="not a positive value"):
        spice.printed(f"x = {value}\n", ("x",), "log", Broken, positive=True)
    assert math.isclose(spice.printed("x = 1e-30\n", ("x",), "log", Broken, positive=True)["x"], 1e-30)


# bias
BIAS = {"ibias_ua": 4.0, "ibias_ptat": False, "lo_common_mode_v": 0.4, "lo_amplitude_v": 0.4,
        "settle_ns": 400.0}


def test_bias_deck_of_a_fixed_reference():
    text = spice.bias_deck(BIAS, "generated")
    assert text.splitlines()[:4] == ["* generated", ".param lo_cm = 0.4 lo_amp = 0.4",
                                     ".param ibias = 4u ibias_ptat = 0", ".param settle = 400n"]
    assert "ireference supply out dc {ibias}" in text and "temper" not in text


def test_bias_deck_of_a_ptat_reference():
    text = spice.bias_deck(BIAS | {"ibias_ptat": True}, "generated")
    assert "ibias_ptat = 1" in text
    assert "breference supply out i = {ibias} * (temper + 273.15) / 300.15" in text


@pytest.mark.parametrize("change, message", [
    ({"settle_ns": None}, "lacks settle_ns"), ({"ibias_ua": 0.0}, "ibias_ua = 0 is not positive"),
    ({"lo_amplitude_v": "0.4"}, "is not a number"), ({"ibias_ptat": 1}, "is not true or false"),
    ({"lo_common_mode_v": math.nan}, "is not a number")])
def test_bad_bias_fails(change, message):
    bias = {key: value for key, value in (BIAS | change).items() if value is not None}
    with pytest.raises(spice.BiasError, match=message):
        spice.bias_deck(bias, "generated")


def test_reference_current():
    assert spice.reference_current(4e-6, False, 85) == 4e-6
    assert spice.reference_current(4e-6, True, 27) == pytest.approx(4e-6)
    assert spice.reference_current(4e-6, True, -40) == pytest.approx(4e-6 * 233.15 / 300.15)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_ngspice_evaluates_the_ptat_reference_at_each_temperature(tmp_path, temperature):
    (tmp_path / "bias.spice").write_text(spice.bias_deck(BIAS | {"ibias_ptat": True}, "bias"))
    (tmp_path / "deck.sp").write_text(
        f"PTAT reference\n.temp {temperature}\n.include bias.spice\nvdd vdd 0 1.2\n"
        "xreference vdd ibias reference\nvload ibias 0 0\n"
        ".control\nset num_threads = 1\nop\nprint i(vload)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    current = spice.printed(result.stdout, ("i(vload)",), "ngspice")["i(vload)"]
    assert current == pytest.approx(spice.reference_current(4e-6, True, temperature), rel=1e-5)
