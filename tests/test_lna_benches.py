import re

import pytest

from ninversionsizer import kit
from ninversionsizer.lna import post
from ninversionsizer.spectrum import engineering

BENCHES = kit.ROOT / "benches" / "lna"
DECKS = ("ac", "noise", "iip3")
NETWORK = ("rsource", "cmatch1", "rcmatch1", "lmatch", "rlmatch", "lbond", "rlbond", "cpad",
           "cload", "xlna", "vdd")
LOSSES = ("r_cmatch1", "r_lmatch", "r_lbond")


def text(deck):
    return (BENCHES / f"{deck}.sp").read_text()


def lines(deck, names):
    found = {}
    for line in text(deck).splitlines():
        words = line.split()
        if words and (words[0] in names or (words[0] == ".param" and words[1] in names)):
            found[words[0] if words[0] != ".param" else words[1]] = line
    return found


def parameters(deck):
    values = {}
    for line in text(deck).splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                values[name] = value
    return values


@pytest.mark.parametrize("deck", ["noise", "iip3"])
def test_decks_share_the_network(deck):
    reference = lines("ac", NETWORK + LOSSES)
    assert set(reference) == set(NETWORK + LOSSES)
    others = lines(deck, NETWORK + LOSSES)
    if deck == "noise":
        assert others.pop("rsource") == reference["rsource"] + " noisy=0"
    else:
        assert others.pop("rsource") == reference["rsource"]
    assert others == {name: line for name, line in reference.items() if name != "rsource"}


def test_noise_deck_leaves_klu():
    assert "option sparse" in text("noise")


def test_iip3_levels_and_window():
    values = parameters("iip3")
    low = engineering(values["tone_amp"])
    high = engineering(re.search(r"alterparam tone_amp = (\S+)", text("iip3")).group(1))
    assert post.available_dbm(low) == pytest.approx(-50.0, abs=0.01)
    assert post.available_dbm(high) == pytest.approx(-44.0, abs=0.01)
    window, points = engineering(values["window"]), int(values["points"])
    for frequency in (2.45e9, 2.45e9 + post.TONE_SPACING, post.TONE_SPACING):
        assert frequency * window == pytest.approx(round(frequency * window), abs=1e-6)
    assert points / window / 2 > 3 * 2.452e9


def test_ac_sweeps_hold_what_the_post_needs():
    body = text("ac")
    band = re.search(r"^ac lin (\d+) \$&f_low \$&f_high$", body, re.MULTILINE)
    assert band and int(band.group(1)) >= post.BAND_POINTS
    sweeps = re.findall(r"^ac dec (\d+) (\S+) (\S+)$", body, re.MULTILINE)
    assert len(sweeps) == 2 and sweeps[0] == sweeps[1]
    per_decade, low, high = sweeps[0]
    assert (engineering(low), engineering(high)) == (post.STABILITY_LOW, post.STABILITY_HIGH)
    assert 2 * int(per_decade) + 1 >= post.STABILITY_POINTS
