import pytest

from ninversionsizer import mixer
from ninversionsizer.devices import DescriptionError


def sizing(length=0.35, common_mode=0.4, amplitude=0.4):
    values = mixer.load_sizing()
    values["quad"]["length_um"] = length
    values["bias"].update(lo_common_mode_v=common_mode, lo_amplitude_v=amplitude)
    return values


def test_trough_at_ground():
    mixer.check_sizing(sizing(common_mode=0.4, amplitude=0.4))


def test_trough_under_ground():
    with pytest.raises(DescriptionError, match="trough"):
        mixer.check_sizing(sizing(common_mode=0.399, amplitude=0.4))


def test_amplitude_over_limit():
    with pytest.raises(DescriptionError, match="amplitude"):
        mixer.check_sizing(sizing(common_mode=0.6, amplitude=0.401))


def test_quad_too_short():
    with pytest.raises(DescriptionError, match="quad L"):
        mixer.check_sizing(sizing(length=0.345))
