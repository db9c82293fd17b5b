import re

import pytest

from ninversionsizer import kit, mixer
from ninversionsizer.spectrum import engineering

BENCHES = kit.ROOT / "benches" / "mixer"
DECKS = ("conversion", "bandwidth", "matching")
WINDOWS = {"conversion": 500e-9, "bandwidth": 500e-9, "matching": 125e-9}


def parameters(deck):
    values = {}
    for line in (BENCHES / f"{deck}.sp").read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
                values[name] = engineering(value)
    return values


@pytest.mark.parametrize("deck", DECKS)
def test_deck_bias_is_the_sizing(deck):
    bias = mixer.load_sizing()["bias"]
    values = parameters(deck)
    assert values["lo_cm"] == pytest.approx(bias["lo_common_mode_v"])
    assert values["lo_amp"] == pytest.approx(bias["lo_amplitude_v"])
    assert values["ibias"] == pytest.approx(bias["ibias_ua"] * 1e-6)


@pytest.mark.parametrize("deck", DECKS)
def test_window_holds_whole_lo_cycles(deck):
    values = parameters(deck)
    assert values["window"] == pytest.approx(WINDOWS[deck])
    f_lo = engineering(kit.corners()[0]["params"]["f_lo"])
    assert values["window"] * f_lo == pytest.approx(round(values["window"] * f_lo), abs=1e-6)


def test_every_deck_settles_alike():
    assert len({parameters(deck)["settle"] for deck in DECKS}) == 1


@pytest.mark.parametrize("deck", DECKS)
def test_deck_writes_what_its_post_script_reads(deck):
    text = (BENCHES / f"{deck}.sp").read_text()
    assert f"wrdata {deck}.dat v(ifp) v(ifn) i(vdd)" in text
    assert "set num_threads = 1" in text
