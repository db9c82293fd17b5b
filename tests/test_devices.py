import json

import pytest

from ninversionsizer.mixer import description as mixer
from ninversionsizer.devices import Block, Capacitor, DescriptionError, Mos, Resistor


def nmos(finger_width=2.0, length=0.35, sized=True, name="M1"):
    return Mos(name, "D", "G", "S", "B", finger_width, length, 2, sized=sized)


def block(*devices, pins=("D", "G", "S", "B")):
    return Block("test", pins, devices).check()


def test_json_round_trip():
    original = mixer.block()
    assert Block.from_json(original.to_json()) == original


@pytest.mark.parametrize("device, good", [
    (nmos(length=0.13), True),
    (nmos(length=0.125), False),
    (nmos(finger_width=2.0), True),
    (nmos(finger_width=1.99), False),
    (nmos(finger_width=0.15, sized=False), True),
    (nmos(finger_width=0.145, sized=False), False),
    (nmos(finger_width=0.25, sized=False), True),
    (nmos(finger_width=0.255, sized=False), False),
])
def test_mos_limits(device, good):
    if good:
        block(device)
    else:
        with pytest.raises(DescriptionError, match="M1"):
            block(device)


@pytest.mark.parametrize("device, good", [
    (Resistor("R1", "D", "S", 0.5, 10.0), True),
    (Resistor("R1", "D", "S", 0.495, 10.0), False),
    (Resistor("R1", "D", "S", 0.5, 0.5), True),
    (Resistor("R1", "D", "S", 0.5, 0.495), False),
    (Capacitor("C1", "D", "S", 1.14, 1.14), True),
    (Capacitor("C1", "D", "S", 1.135, 5.0), False),
    (Capacitor("C1", "D", "S", 5.0, 1.135), False),
])
def test_passive_limits(device, good):
    if good:
        block(device, pins=("D", "S"))
    else:
        with pytest.raises(DescriptionError, match=device.name):
            block(device, pins=("D", "S"))


def test_unknown_kind():
    data = block(nmos()).to_dict()
    data["devices"][0]["kind"] = "resistor"
    with pytest.raises(DescriptionError, match="resistor"):
        Block.from_json(json.dumps(data))


def test_garbled_json():
    with pytest.raises(DescriptionError, match="garbled"):
        Block.from_json(block(nmos()).to_json()[:-20])


def test_device_entry_not_an_object():
    with pytest.raises(DescriptionError):
        Block.from_json('{"name": "test", "pins": ["D"], "devices": [1]}')


def test_size_given_as_text():
    data = block(nmos()).to_dict()
    data["devices"][0]["length"] = "0.35"
    with pytest.raises(DescriptionError):
        Block.from_json(json.dumps(data))


def test_duplicate_names():
    with pytest.raises(DescriptionError, match="M1"):
        block(nmos(), nmos())


def test_pin_reaching_no_device():
    with pytest.raises(DescriptionError, match="OUT"):
        block(nmos(), pins=("D", "G", "S", "B", "OUT"))
