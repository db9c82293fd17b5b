from ninversionsizer import netlist
from ninversionsizer.mixer import description as mixer
from ninversionsizer.devices import KINDS, Block, Capacitor, Resistor


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def model(words):
    return next((word for word in words if word in KINDS), None)


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


MIXER = netlist.subcircuit(mixer.block(), header="test")


def test_only_kit_devices_carry_m():
    for words in instances(MIXER):
        assert model(words) in KINDS
    assert all(line.startswith("X") for line in MIXER.splitlines() if " m=" in line)


def test_rppd_segments_in_series():
    block = Block("test", ("A", "B"), (Resistor("R1", "A", "B", 0.5, 4.0, segments=3),)).check()
    lines = instances(netlist.subcircuit(block))
    assert [words[0] for words in lines] == ["XR1_1", "XR1_2", "XR1_3"]
    assert [words[1:3] for words in lines] == [["A", "R1_n1"], ["R1_n1", "R1_n2"], ["R1_n2", "B"]]


def test_mixer_pins_and_transistors():
    assert MIXER.splitlines()[1].split()[2:] == list(mixer.PINS)
    nets = {word for words in instances(MIXER) for word in words[1:5]}
    assert set(mixer.PINS) <= nets
    assert sum(model(words).startswith("sg13_lv") for words in instances(MIXER)) == 18


def test_quad_length():
    quad = {f"X{device.name}" for device in mixer.block().group("quad")}
    lengths = [parameters(words)["l"] for words in instances(MIXER) if words[0] in quad]
    assert len(lengths) == 18
    assert all(float(length.removesuffix("u")) >= 0.35 for length in lengths)


def test_sizes_written_exactly():
    block = Block("test", ("A", "B"), (Capacitor("C1", "A", "B", 20.125, 12.345),)).check()
    words = instances(netlist.subcircuit(block))[0]
    assert parameters(words) == {"w": "20.125u", "l": "12.345u", "m": "1"}
