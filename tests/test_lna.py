import copy

import pytest

from ninversionsizer.devices import DescriptionError
from ninversionsizer.lna import description as lna


@pytest.fixture
def sizing():
    return lna.load_sizing()


def test_block_follows_the_sizing(sizing):
    block = lna.block(sizing)
    assert block.pins == ("RFIN", "OUT", "VDD", "VSS")
    assert block.device("MN").fingers == sizing["core_nmos"]["fingers"]
    assert block.device("MP").fingers == sizing["core_pmos"]["fingers"]
    assert block.device("RF").segments == sizing["feedback"]["segments"]
    assert len([device for device in block.devices if device.name.startswith("MB2_")]) == \
        sizing["reference"]["ratio"]
    assert {device.kind for device in block.group("nmos")} == {"sg13_lv_nmos"}
    assert {device.kind for device in block.group("pmos")} == {"sg13_lv_pmos"}
    assert lna.LAYOUT_RINGS == ("nmos", "pmos")


def test_damping_is_optional(sizing):
    del sizing["damping"]
    block = lna.block(sizing)
    assert block.group("damping") == []
    assert "DMP" not in {net for device in block.devices for net in device.nets}


@pytest.mark.parametrize("table, key", [
    ("core_nmos", "fingers"), ("feedback", "segments"), ("gate_split", "width_um"),
    ("reference", "ratio"), ("reference", "pmos_finger_width_um"), ("gate_bias", None)])
def test_missing_sizing_key_fails(sizing, table, key):
    broken = copy.deepcopy(sizing)
    if key is None:
        del broken[table]
    else:
        del broken[table][key]
    with pytest.raises(DescriptionError, match=f"sizing lacks '{key or table}'"):
        lna.block(broken)


def test_reference_pmos_finger_no_wider_than_the_core(sizing):
    sizing["reference"]["pmos_finger_width_um"] = 2.0
    lna.block(sizing)
    sizing["reference"]["pmos_finger_width_um"] = 2.5
    with pytest.raises(DescriptionError, match="wider than the core's 2.0 um"):
        lna.block(sizing)


def test_missing_sizing_file(tmp_path):
    with pytest.raises(DescriptionError, match="is missing"):
        lna.load_sizing(tmp_path / "sizing.toml")
