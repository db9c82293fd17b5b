import pytest

from ninversionsizer.mixer import description as mixer
from ninversionsizer.devices import DescriptionError
from ninversionsizer.layout.arrange import SWAP, load_segments, quad_rows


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


def test_no_if_capacitor_without_its_section():
    values = mixer.load_sizing()
    values.pop("if_capacitor", None)
    assert mixer.block(values).group("if_capacitor") == []


def test_if_capacitor_halves_are_anti_parallel():
    values = mixer.load_sizing()
    values["if_capacitor"] = {"side_um": 8.0}
    halves = mixer.block(values).group("if_capacitor")
    assert [(cap.name, cap.plus, cap.minus, cap.width, cap.length) for cap in halves] == [
        ("CIF1", "IFP", "IFN", 8.0, 8.0), ("CIF2", "IFN", "IFP", 8.0, 8.0)]


def test_if_capacitor_too_small():
    values = mixer.load_sizing()
    values["if_capacitor"] = {"side_um": 2.0}
    with pytest.raises(DescriptionError, match="IF capacitor side 2.0 um is under 2.5 um"):
        mixer.block(values)


def test_if_capacitor_lacks_its_side():
    values = mixer.load_sizing()
    values["if_capacitor"] = {}
    with pytest.raises(DescriptionError, match="side_um"):
        mixer.block(values)


@pytest.mark.parametrize("segments", range(1, 9))
def test_loads_interleaved_and_mirrored(segments):
    placed = load_segments(segments)
    assert [segment.position for segment in placed] == list(range(2 * segments))
    assert [segment.load for segment in placed] == ["RLP", "RLN"] * segments
    for segment, image in zip(placed, reversed(placed)):
        assert (segment.load, image.load) in (("RLP", "RLN"), ("RLN", "RLP"))
        assert segment.link == image.link
        assert segment.name.split("_")[1] == image.name.split("_")[1]

    # each chain runs from the outer IF end inwards, alternating ends
    for load, outer in (("RLP", 0), ("RLN", 2 * segments - 1)):
        chain = sorted((segment for segment in placed if segment.load == load),
                       key=lambda segment: segment.link)
        assert chain[0].position == outer and chain[0].if_end == "bottom"
        assert [segment.name for segment in chain] == [
            f"{load}_{number}" for number in range(segments, 0, -1)]
        for step, following in zip(chain, chain[1:]):
            assert step.supply_end == following.if_end


@pytest.mark.parametrize("units, replica", [(4, 1), (6, 1), (8, 2), (10, 1)])
def test_quad_rows_common_centroid(units, replica):
    values = mixer.load_sizing()
    values["quad"]["units_per_switch"] = units
    values["replica"]["units_per_side"] = replica
    rows = quad_rows(mixer.block(values))

    # every switch has half its units in each row, and its centroid on the axis
    for row in rows:
        names = [unit.rsplit("_", 1)[0] for unit in row]
        middle = (len(names) - 1) / 2
        for switch in mixer.SWITCHES:
            slots = [slot - middle for slot, name in enumerate(names) if name == switch]
            assert len(slots) == units // 2
    for switch in mixer.SWITCHES:
        slots = [slot - (len(row) - 1) / 2 for row in rows
                 for slot, unit in enumerate(row) if unit.rsplit("_", 1)[0] == switch]
        assert sum(slots) == pytest.approx(0)

    # the mirror about the axis swaps the pairs of each switch and keeps the replica
    mirror = {name: SWAP[name] for name in mixer.SWITCHES} | {name: name for name in mixer.REPLICAS}
    for row in rows:
        names = [unit.rsplit("_", 1)[0] for unit in row]
        assert names == [mirror[name] for name in reversed(names)]
    assert [unit.rsplit("_", 1)[0] for unit in rows[1]] == [
        SWAP[unit.rsplit("_", 1)[0]] for unit in rows[0]]


@pytest.mark.parametrize("units", [3, 5])
def test_quad_rows_refuse_an_odd_count(units):
    values = mixer.load_sizing()
    values["quad"]["units_per_switch"] = units
    with pytest.raises(ValueError, match="even number"):
        quad_rows(mixer.block(values))


def test_pin_roles_follow_the_pin_order():
    assert tuple(mixer.PIN_ROLES) == mixer.PINS
    assert {role for role, _ in mixer.PIN_ROLES.values()} == {"input", "output", "inout"}
