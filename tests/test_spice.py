import math
import os
import shutil
import subprocess

import pytest

from ninversionsizer import kit, spice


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
SECTION = {"ibias_ua": 4.0, "ibias_law": "fixed", "lo_common_mode_v": 0.4, "lo_amplitude_v": 0.4,
           "settle_ns": 400.0}
RESISTOR = {"width_um": 2, "length_um": 40, "ohms": 5204.0}


def sizing(law="fixed", resistor=None, **fields):
    """A sizing with the given law, the resistor section only where given."""
    data = {"bias": SECTION | {"ibias_law": law} | fields}
    if resistor is not None:
        data["reference_resistor"] = resistor
    return data


def t_over_r(ohms=5204.0, ibias_ua=4.0):
    return spice.read_bias(sizing("t_over_r", RESISTOR | {"ohms": ohms}, ibias_ua=ibias_ua))


def test_bias_deck_of_a_fixed_reference():
    text = spice.bias_deck(sizing(), "generated")
    assert text.splitlines()[:4] == ["* generated", ".param lo_cm = 0.4 lo_amp = 0.4",
                                     ".param ibias = 4u", ".param settle = 400n"]
    assert "ireference supply out dc {ibias}" in text and "temper" not in text


def test_bias_deck_of_a_ptat_reference():
    text = spice.bias_deck(sizing("ptat"), "generated")
    assert "breference supply out i = {ibias} * (temper + 273.15) / 300.15" in text
    assert "rppd" not in text


def test_bias_deck_of_a_t_over_r_reference():
    text = spice.bias_deck(sizing("t_over_r", RESISTOR), "generated")
    lines = text.splitlines()
    assert ".param reference_ohms = 5204" in lines
    assert "bforce force 0 v = {ibias * reference_ohms} * (temper + 273.15) / 300.15" in lines
    assert "xresistor force sense 0 rppd w=2u l=40u b=0 m=1" in lines
    assert "freference supply out vsense 1" in lines
    assert lines[lines.index(".subckt reference supply out") + 1:][-1] == ".ends reference"


@pytest.mark.parametrize("law", spice.LAWS)
def test_bias_deck_reads_back(law):
    data = sizing(law, RESISTOR if law == "t_over_r" else None, ibias_ua=0.3536, settle_ns=550)
    assert spice.read_bias_deck(spice.bias_deck(data, "generated")) == spice.read_bias(data)


@pytest.mark.parametrize("data, message", [
    ({"quad": {}}, "no \\[bias\\]"),
    (sizing(settle_ns=None), "lacks settle_ns"),
    (sizing(ibias_ua=0.0), "ibias_ua = 0 is not positive"),
    (sizing(ibias_ua=-1e-12), "is not positive"),
    (sizing(settle_ns=0), "settle_ns = 0 is not positive"),
    (sizing(lo_amplitude_v="0.4"), "is not a number"),
    (sizing(lo_common_mode_v=math.nan), "is not a number"),
    (sizing(ibias_law=None), "lacks ibias_law"),
    (sizing("proportional"), "'proportional' is not one of fixed, ptat, t_over_r"),
    (sizing(True), "is not one of"),
    (sizing("ptat", ibias_ptat=True), "unknown ibias_ptat"),
    (sizing("t_over_r"), "needs a \\[reference_resistor\\]"),
    (sizing("t_over_r", "12345.6"), "is not a table"),
    (sizing("t_over_r", {"width_um": 2, "length_um": 40}), "lacks ohms"),
    (sizing("t_over_r", RESISTOR | {"ohms": "12345.6"}), "ohms = '12345.6' is not a number"),
    (sizing("t_over_r", RESISTOR | {"ohms": math.inf}), "is not a number"),
    (sizing("t_over_r", RESISTOR | {"ohms": 0}), "ohms = 0 is not positive"),
    (sizing("t_over_r", RESISTOR | {"width_um": -2}), "width_um = -2 is not positive"),
    (sizing("t_over_r", RESISTOR | {"length_um": 0}), "length_um = 0 is not positive"),
    (sizing("t_over_r", RESISTOR | {"ohm": 1}), "unknown ohm"),
    (sizing("ptat", RESISTOR), "only the t_over_r law takes"),
])
def test_bad_bias_fails(data, message):
    if "bias" in data:
        data["bias"] = {key: value for key, value in data["bias"].items() if value is not None}
    with pytest.raises(spice.BiasError, match=message):
        spice.bias_deck(data, "generated")


def test_least_positive_values_pass():
    tiny = RESISTOR | {"width_um": 1e-9, "length_um": 1e-9, "ohms": 1e-9}
    bias = spice.read_bias(sizing("t_over_r", tiny, ibias_ua=1e-9, settle_ns=1e-9))
    assert bias.resistor.ohms == 1e-9 and bias.ibias_ua == 1e-9


@pytest.mark.parametrize("text, message", [
    (".param ibias = 4u\n", "no reference subcircuit"),
    (".param ibias = 4u\n.subckt reference supply out\nrload supply out 1\n.ends reference\n",
     "0 reference elements"),
    (spice.bias_deck(sizing(), "bias").replace("ireference supply out dc {ibias}",
                                               "ireference supply out dc {ibias}\n"
                                               "breference supply out i = 1u"),
     "2 reference elements"),
    (spice.bias_deck(sizing("t_over_r", RESISTOR), "bias").replace(".param reference_ohms", "*"),
     "no plain .param reference_ohms"),
    (spice.bias_deck(sizing("t_over_r", RESISTOR), "bias").replace("xresistor", "rresistor"),
     "no rppd xresistor"),
])
def test_bad_bias_deck_fails(text, message):
    with pytest.raises(spice.BiasError, match=message):
        spice.read_bias_deck(text)


def test_reference_current():
    fixed, ptat = spice.read_bias(sizing()), spice.read_bias(sizing("ptat"))
    assert spice.reference_current(fixed, 85) == 4e-6
    assert spice.reference_current(ptat, 27) == pytest.approx(4e-6)
    assert spice.reference_current(ptat, -40) == pytest.approx(4e-6 * 233.15 / 300.15)
    assert spice.reference_current(t_over_r(), 85, 5204.0 * 1.1) == pytest.approx(
        4e-6 * 358.15 / 300.15 / 1.1)


@pytest.mark.parametrize("resistance", [None, 0.0, -5204.0, math.nan, True])
def test_t_over_r_current_needs_a_measured_resistance(resistance):
    with pytest.raises(spice.BiasError, match="resistance"):
        spice.reference_current(t_over_r(), 27, resistance)


def run_reference(folder, bias_text, res, temperature):
    """IBIAS into a 0.24 V pin from the bias deck's reference, at a resistor corner."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bias.spice").write_text(bias_text)
    (folder / "deck.sp").write_text(
        f"Reference\n.lib cornerRES.lib res_{res}\n.temp {temperature}\n.include bias.spice\n"
        "vdd vdd 0 1.2\nxreference vdd ibias reference\nvload ibias 0 0.24\n"
        ".control\nset num_threads = 1\nset numdgt = 12\nop\nprint i(vload)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=kit.environment())
    assert result.returncode == 0, result.stdout + result.stderr
    return spice.printed(result.stdout, ("i(vload)",), "ngspice")["i(vload)"]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("temperature", [-40, 27, 85])
def test_ngspice_evaluates_the_ptat_reference_at_each_temperature(tmp_path, temperature):
    (tmp_path / "bias.spice").write_text(spice.bias_deck(sizing("ptat"), "bias"))
    (tmp_path / "deck.sp").write_text(
        f"PTAT reference\n.temp {temperature}\n.include bias.spice\nvdd vdd 0 1.2\n"
        "xreference vdd ibias reference\nvload ibias 0 0\n"
        ".control\nset num_threads = 1\nop\nprint i(vload)\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    current = spice.printed(result.stdout, ("i(vload)",), "ngspice")["i(vload)"]
    expected = spice.reference_current(spice.read_bias(sizing("ptat")), temperature)
    assert current == pytest.approx(expected, rel=1e-5)


@pytest.fixture(scope="module")
def typical_ohms(tmp_path_factory):
    """The reference rppd at res_typ and 27 C, as a sizing would take it from the kit."""
    resistor = spice.Resistor(2, 40, 1.0)
    return spice.measure_resistance(resistor, "typ", 27, tmp_path_factory.mktemp("typical"))


def test_ngspice_gives_ibias_at_tt_and_27_c(tmp_path, typical_ohms):
    bias_text = spice.bias_deck(sizing("t_over_r", RESISTOR | {"ohms": typical_ohms},
                                       ibias_ua=0.3536), "bias")
    current = run_reference(tmp_path, bias_text, "typ", 27)
    assert current == pytest.approx(0.3536e-6, rel=1e-4)


@pytest.mark.parametrize("res, temperature", [("wcs", 85), ("bcs", 85), ("wcs", -40),
                                              ("bcs", -40)])
def test_ngspice_follows_the_rppd_corner_and_temperature(tmp_path, typical_ohms, res,
                                                          temperature):
    bias = t_over_r(typical_ohms, 0.3536)
    current = run_reference(tmp_path / "bench", spice.bias_deck(
        sizing("t_over_r", RESISTOR | {"ohms": typical_ohms}, ibias_ua=0.3536), "bias"),
        res, temperature)
    resistance = spice.measure_resistance(bias.resistor, res, temperature, tmp_path / "rppd")
    kelvin = (temperature + 273.15) / 300.15
    assert current == pytest.approx(0.3536e-6 * kelvin * typical_ohms / resistance, rel=1e-5)
    assert current == pytest.approx(spice.reference_current(bias, temperature, resistance),
                                    rel=1e-5)

    # A high rppd corner gives less current than the PTAT law alone, a low one more.
    ptat = 0.3536e-6 * kelvin
    assert (resistance > typical_ohms) == (res == "wcs")
    assert (current < ptat) == (res == "wcs")


@pytest.mark.parametrize("res, temperature, message", [
    ("typical", 27, "'typical' is not one of typ, bcs, wcs"), ("wcs", "85", "not a number"),
    ("wcs", math.nan, "not a number")])
def test_bad_resistor_corner_fails(tmp_path, res, temperature, message):
    with pytest.raises(spice.ResistanceError, match=message):
        spice.measure_resistance(spice.Resistor(2, 40, 1.0), res, temperature, tmp_path)


def test_failed_resistance_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "RESISTANCE_DECK",
                        spice.RESISTANCE_DECK.replace(".lib cornerRES.lib", ".lib none.lib"))
    with pytest.raises(spice.ResistanceError, match="ngspice failed on the rppd"):
        spice.measure_resistance(spice.Resistor(2, 40, 1.0), "typ", 27, tmp_path)


def test_resistance_without_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(spice.ResistanceError, match="nowhere"):
        spice.measure_resistance(spice.Resistor(2, 40, 1.0), "typ", 27, tmp_path)


def test_corner_currents_measure_each_resistor_corner_and_temperature_once(monkeypatch):
    calls = []

    def measure(resistor, res, temperature, folder=None):
        calls.append((res, temperature))
        return {"typ": 5204.0, "wcs": 5800.0, "bcs": 4700.0}[res]

    monkeypatch.setattr(spice, "measure_resistance", measure)
    corners = [{"name": "tt", "res": "typ", "temp": 27},
               {"name": "tt_1v32", "res": "typ", "temp": 27},
               {"name": "ss_hot", "res": "wcs", "temp": 85}]
    found = spice.corner_currents(t_over_r(), corners)
    assert calls == [("typ", 27.0), ("wcs", 85.0)]
    assert found["tt"] == found["tt_1v32"] == (pytest.approx(4e-6), 5204.0)
    assert found["ss_hot"][0] == pytest.approx(4e-6 * 358.15 / 300.15 * 5204 / 5800)
    assert spice.corner_currents(spice.read_bias(sizing("ptat")), corners)["ss_hot"][1] is None
    assert len(calls) == 2


def test_network_deck():
    sizing = {"network": {"c_match1_pf": 1.8, "l_match_nh": 14.0}}
    assert spice.network_deck(sizing, "from the sizing") == (
        "* from the sizing\n.param c_match1 = 1.8p\n.param l_match = 14n\n")


@pytest.mark.parametrize("network, message", [
    ({"c_match1_pf": 1.8}, r"\[network\] lacks l_match_nh"),
    ({"c_match1_pf": 0, "l_match_nh": 14}, "c_match1_pf = 0 is not positive"),
    ({"c_match1_pf": "1.8p", "l_match_nh": 14}, "is not a number"),
    ({"c_match1_pf": 1.8, "l_match_nh": 14, "l_bond_nh": 3}, "unknown l_bond_nh")])
def test_bad_network(network, message):
    with pytest.raises(spice.BiasError, match=message):
        spice.network_deck({"network": network}, "header")
