import re

import pytest

from ninversionsizer import kit
from ninversionsizer.mixer import post
from ninversionsizer.spectrum import engineering

BENCHES = kit.ROOT / "benches" / "mixer"
DECKS = ("conversion", "bandwidth", "matching", "lo_load")
SPECTRUM_DECKS = ("conversion", "bandwidth", "matching")
BIAS = ("lo_cm", "lo_amp", "ibias", "settle")


def text(deck):
    return (BENCHES / f"{deck}.sp").read_text()


def parameters(deck):
    values = {}
    for line in text(deck).splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                values[name] = value
    return values


@pytest.mark.parametrize("deck", DECKS)
def test_deck_takes_the_bias_from_the_build(deck):
    assert not set(BIAS) & set(parameters(deck))
    body = text(deck)
    assert "xreference vdd ibias reference" in body
    assert all(f"{{{name}}}" in body for name in ("lo_cm", "lo_amp", "settle"))
    assert not re.search(r"^i\w* ", body, re.MULTILINE)


def test_signoff_includes_the_bias_file():
    config = (kit.ROOT / kit.CONFIG).read_text()
    assert 'include = ["build/mixer/bias.spice"]' in config
    makefile = (kit.ROOT / "Makefile").read_text()
    assert "PARAMETERS_mixer = bias.spice" in makefile
    assert "$(BUILD)/$(PARAMETERS_$(BLOCK))" in makefile


@pytest.mark.parametrize("deck", ("conversion", "bandwidth"))
def test_window_is_one_if_cycle(deck):
    values = parameters(deck)
    assert values["window"] == "{1 / f_if}"
    params = kit.corners()[0]["params"]
    f_lo, f_if = engineering(params["f_lo"]), engineering(params["f_if"])
    assert f_lo / f_if == pytest.approx(round(f_lo / f_if), abs=1e-6)


def test_rf_is_placed_from_the_if():
    assert parameters("conversion")["f_rf"] == "{f_lo + f_if}"


def test_bandwidth_tones_are_the_post_scripts():
    values = parameters("bandwidth")
    multiples = []
    for index in range(1, len(post.BANDWIDTH_TONES) + 1):
        match = re.fullmatch(r"\{(?:(\d+) \* )?f_if\}", values[f"f_if{index}"])
        multiples.append(int(match.group(1) or 1))
    assert tuple(multiples) == post.BANDWIDTH_TONES and f"f_if{len(multiples) + 1}" not in values
    assert values["tone_amp"] == f"{{rf_amp / {len(multiples)}}}"
    sources = re.findall(r"^vrf[pn](\d+) .*sin\(0 \{-?tone_amp / 2\} \{f_lo \+ f_if(\d+)\}\)",
                         text("bandwidth"), re.MULTILINE)
    assert len(sources) == 2 * len(multiples) and all(a == b for a, b in sources)


def test_lo_load_holds_enough_whole_cycles():
    values = parameters("lo_load")
    assert values["window"] == "{cycles / f_lo}"
    assert int(values["cycles"]) >= post.LO_LOAD_CYCLES


@pytest.mark.parametrize("deck", SPECTRUM_DECKS)
def test_deck_writes_what_its_post_script_reads(deck):
    body = text(deck)
    assert f"wrdata {deck}.dat v(ifp) v(ifn) i(vdd)" in body
    assert "set num_threads = 1" in body


def test_lo_load_writes_what_its_post_script_reads():
    body = text("lo_load")
    assert f"wrdata lo_load.dat {' '.join(post.LO_LOAD_WAVES)}" in body
    assert "set num_threads = 1" in body and "vrfp rfp 0 0" in body


def test_conversion_writes_the_rf_pins():
    lines = [line.split() for line in text("conversion").splitlines()
             if line.startswith(("linearize", "wrdata"))]
    assert len(lines) == 2
    assert all(set(post.RF_WAVES) <= set(line) for line in lines)


def test_conversion_integrates_the_rf_charge_before_linearize():
    body = text("conversion").splitlines()
    start = body.index("linearize " + " ".join(post.WAVES + post.RF_WAVES))
    for pin in post.RF_PINS:
        # the source current flows out of the pin
        assert body.index(f"let q_{pin} = -integ(i(v{pin}))") < start
