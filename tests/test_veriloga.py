import math
import re

import pytest

from ninversionsizer import kit, spice
from ninversionsizer.devices import Block, DescriptionError
from ninversionsizer.mixer import description, veriloga

GOOD = """run = "signoff run signoff/mixer.toml on commit 2042a76"
corner = "tt"
conversion_gain_db = 6.84692
if_bandwidth_mhz = 13.8681
supply_current_ua = 6.47199
lo_if_feedthrough_dbc = -78.09
offset_sigma_mv = 5.33
offset_samples = 40
lo_drive_uw = 32.13

[levels]
run = "signoff sim signoff/mixer.toml conversion --corner tt on commit 7b54893"
vb_v = 0.2363
if_common_mode_v = 1.0654
"""
TT = {"name": "tt", "vdd": 1.2, "temp": 27,
      "params": {"cif": "200f", "rf_amp": "10m", "f_lo": "2.448G", "f_if": "2meg"}}
BIAS = {"bias": {"ibias_ua": 0.3536, "ibias_law": "ptat", "lo_amplitude_v": 0.08,
                 "lo_common_mode_v": 0.08, "settle_ns": 550}}


def figures_file(tmp_path, text=GOOD):
    path = tmp_path / "model.toml"
    path.write_text(text)
    return path


def test_committed_figures_load():
    figures = veriloga.load_figures()
    assert "5f21f1f" in figures["run"] and figures["offset_samples"] == 40


@pytest.mark.parametrize("bandwidth", [11e6, 13.8681e6, 16e6])
def test_pole_reads_the_bandwidth_at_the_bench_tones(bandwidth):
    pole = veriloga.pole_for(bandwidth, 2e6)
    assert veriloga.single_pole_bandwidth(pole, 2e6) == pytest.approx(bandwidth, rel=1e-9)
    assert pole < bandwidth


def test_parameters_give_back_the_figures(tmp_path):
    figures = veriloga.load_figures(figures_file(tmp_path))
    values = veriloga.parameters(figures, TT, BIAS)
    at_if = values["gain"] / math.hypot(1, 2e6 / values["f_pole"])
    assert 20 * math.log10(at_if) == pytest.approx(6.84692, abs=1e-9)
    assert values["idd"] + values["ibias"] == pytest.approx(6.47199e-6, rel=1e-12)
    assert values["ibias"] == pytest.approx(0.3536e-6, rel=1e-12)
    leak = values["lo_feedthrough"] * 2 * 0.08
    assert 20 * math.log10(leak / (at_if * 10e-3)) == pytest.approx(-78.09, abs=1e-9)
    assert values["if_drop"] == pytest.approx(1.2 - 1.0654)
    assert values["offset"] == 0
    assert 1.2 * 2.448e9 * 2 * (2 * 0.08 * values["c_lo"]) == pytest.approx(32.13e-6)


def test_reference_below_the_supply_current_fails(tmp_path):
    figures = veriloga.load_figures(figures_file(tmp_path, GOOD.replace("6.47199", "0.3")))
    with pytest.raises(DescriptionError, match="does not exceed the reference"):
        veriloga.parameters(figures, TT, BIAS)


def test_missing_condition_fails(tmp_path):
    figures = veriloga.load_figures(figures_file(tmp_path))
    corner = TT | {"params": {"cif": "200f", "f_lo": "2.448G", "f_if": "2meg"}}
    with pytest.raises(DescriptionError, match="no parameter 'rf_amp'"):
        veriloga.parameters(figures, corner, BIAS)
    with pytest.raises(DescriptionError, match="lacks lo_amplitude_v"):
        veriloga.parameters(figures, TT, {"bias": {
            key: value for key, value in BIAS["bias"].items() if key != "lo_amplitude_v"}})


def t_over_r(ohms):
    return {"bias": BIAS["bias"] | {"ibias_law": "t_over_r"},
            "reference_resistor": {"width_um": 2, "length_um": 40, "ohms": ohms}}


def test_t_over_r_reference_at_tt_follows_the_kit_rppd(tmp_path):
    figures = veriloga.load_figures(figures_file(tmp_path))
    ohms = spice.measure_resistance(spice.Resistor(2, 40, 1.0), "typ", 27, tmp_path / "rppd")
    assert veriloga.parameters(figures, TT | {"res": "typ"}, t_over_r(ohms))["ibias"] == \
        pytest.approx(0.3536e-6, rel=1e-4)
    assert veriloga.parameters(figures, TT | {"res": "typ"}, t_over_r(1.1 * ohms))["ibias"] == \
        pytest.approx(1.1 * 0.3536e-6, rel=1e-4)


def test_t_over_r_without_resistor_fails(tmp_path):
    figures = veriloga.load_figures(figures_file(tmp_path))
    sizing = t_over_r(5204.0)
    del sizing["reference_resistor"]
    with pytest.raises(DescriptionError, match="needs a \\[reference_resistor\\]"):
        veriloga.parameters(figures, TT | {"res": "typ"}, sizing)


@pytest.mark.parametrize("text, message", [
    ("run = [", "garbled"),
    (GOOD.replace('run = "signoff run signoff/mixer.toml on commit 2042a76"\n', ""),
     "does not name its run"),
    (GOOD.replace('corner = "tt"', 'corner = "ss_hot"'), "not tt"),
    (GOOD.replace("conversion_gain_db = 6.84692\n", ""), "lacks conversion_gain_db"),
    (GOOD.replace("13.8681", '"13.8681 MHz"'), "not a number"),
    (GOOD.replace("5.33", "nan"), "not a number"),
    (GOOD.replace("6.47199", "true"), "not a number"),
    (GOOD.replace("13.8681", "-13.8681"), "not positive"),
    (GOOD.replace("offset_samples = 40", "offset_samples = 4.5"), "not a sample count"),
    (GOOD.split("[levels]")[0], "has no \\[levels\\]"),
    (GOOD.replace("vb_v = 0.2363\n", ""), "lacks vb_v"),
])
def test_bad_figures_fail(tmp_path, text, message):
    with pytest.raises(DescriptionError, match=message):
        veriloga.load_figures(figures_file(tmp_path, text))


def test_missing_figures_fail(tmp_path):
    with pytest.raises(DescriptionError, match="missing"):
        veriloga.load_figures(tmp_path / "model.toml")


def test_model_has_the_block_pins_and_names_its_source(tmp_path):
    path = veriloga.write(description.block(), tmp_path / "mixer.va", figures_file(tmp_path))
    text = path.read_text()
    first = text.splitlines()[0]
    assert first.startswith("// Generated by `make views`")
    assert "designs/mixer/model.toml" in first and "2042a76" in first
    ports = re.search(r"^module mixer\((.*)\);$", text, re.MULTILINE).group(1)
    assert tuple(ports.split(", ")) == description.PINS
    assert "200f on each IF pin" in text
    assert "5.33 mV sigma over 40 samples" in text


def test_other_pins_fail(tmp_path):
    block = Block("mixer", tuple(pin for pin in description.PINS if pin != "IBIAS"))
    with pytest.raises(DescriptionError, match="the model needs pins"):
        veriloga.write(block, tmp_path / "mixer.va", figures_file(tmp_path))


def test_views_build_and_compare_the_model():
    makefile = (kit.ROOT / "Makefile").read_text()
    assert "$(BUILD)/$(BLOCK).va" in makefile
    config = (kit.ROOT / kit.CONFIG).read_text()
    assert 'committed = "views/mixer/mixer.va"\nbuilt = "build/mixer/mixer.va"' in config
