import json

import numpy as np
import pytest

from ninversionsizer import lookup
from ninversionsizer.tables import TableError

CASES = lookup.Path(__file__).parent / "cases" / "tables"
EDGE = 1e-3


@pytest.fixture(scope="module")
def nmos():
    return lookup.load("sg13_lv_nmos", "mos_tt", 27, CASES)


@pytest.fixture(scope="module")
def pmos():
    return lookup.load("sg13_lv_pmos", "mos_tt", 27, CASES)


def point(**changes):
    values = {"length": 0.25, "vgs": 0.5, "vds": 0.6, "vsb": 0.0}
    values.update(changes)
    return values


@pytest.mark.parametrize("axis, label, low, high", [
    ("length", "L", 0.13, 1.0), ("vgs", "VGS", 0.0, 1.2), ("vds", "VDS", 0.05, 1.2),
    ("vsb", "VSB", 0.0, 0.4)])
def test_axis_edges(nmos, axis, label, low, high):
    for inside in (low, high):
        nmos.at(**point(**{axis: inside}))
    for outside in (low - EDGE, high + EDGE):
        with pytest.raises(TableError, match=f"{label} = {outside:g} .* outside the table's"):
            nmos.at(**point(**{axis: outside}))


def test_one_point_outside_in_a_vector(nmos):
    with pytest.raises(TableError, match="VDS = 1.3"):
        nmos.at(0.25, [0.3, 0.4, 0.5], [0.6, 1.3, 0.6])


def test_finger_width(nmos):
    nmos.at(**point(), finger_width=2.0)
    with pytest.raises(TableError, match="finger width 1.99 um"):
        nmos.at(**point(), finger_width=1.99)


@pytest.mark.parametrize("fingers", [0, 2.5])
def test_finger_count(nmos, fingers):
    with pytest.raises(TableError, match="fingers"):
        nmos.at(**point(), fingers=fingers)


def test_grid_point_is_stored_value(nmos):
    info, arrays = lookup.read_table(CASES / "sg13_lv_nmos_mos_tt_27C.npz")
    values = nmos.at(0.25, 0.5, 0.6, 0.0)
    stored = {name: arrays[name][1, 25, 1, 0] for name in ("id", "gm", "cgg", "cgs", "vth")}
    for name, value in stored.items():
        assert values[name] == pytest.approx(value, rel=1e-9)


def test_finger_scaling(nmos):
    four = nmos.at(**point(), fingers=4)
    ten = nmos.at(**point(), fingers=10)
    for name in ("id", "gm", "gds", "cgg", "cgs", "cdd"):
        assert ten[name] == pytest.approx(2.5 * four[name])
    for name in ("vth", "vdss", "gm_id", "ft", "id_w", "ic"):
        assert ten[name] == pytest.approx(four[name])


def test_current_between_vgs_steps_is_geometric(nmos):
    low, high = (nmos.at(**point(vgs=vgs))["id"] for vgs in (0.2, 0.22))
    middle = nmos.at(**point(vgs=0.21))["id"]
    assert middle == pytest.approx(np.sqrt(low * high))


def test_broadcasting(nmos):
    values = nmos.at([[0.13], [0.5]], [0.3, 0.4, 0.5], 0.6)
    assert values["id"].shape == (2, 3)
    assert values["id"][1, 2] == pytest.approx(float(nmos.at(0.5, 0.5, 0.6)["id"]))


def test_inversion_coefficient(nmos, pmos):
    for table in (nmos, pmos):
        assert 1.1 < float(table.at(**point())["n"]) < 1.6
        weak, strong = (float(table.at(**point(vgs=vgs))["ic"]) for vgs in (0.1, 1.0))
        assert weak < 0.1 < 10 < strong


def test_inverse_lookups(nmos):
    values = nmos.at(**point(vgs=0.47))
    assert nmos.vgs_for_gm_id(float(values["gm_id"]), 0.25, 0.6) == pytest.approx(0.47, abs=2e-3)
    assert nmos.vgs_for_ic(float(values["ic"]), 0.25, 0.6) == pytest.approx(0.47, abs=2e-3)


@pytest.mark.parametrize("method, target, message", [
    ("vgs_for_gm_id", 100.0, "gm/ID = 100"), ("vgs_for_gm_id", 0.1, "gm/ID = 0.1"),
    ("vgs_for_ic", 1e-9, "IC = 1e-09"), ("vgs_for_ic", 1e6, "IC = 1e"),
])
def test_inverse_lookup_out_of_range(nmos, method, target, message):
    with pytest.raises(TableError, match=message):
        getattr(nmos, method)(target, 0.25, 0.6)


def test_missing_table_folder(tmp_path):
    with pytest.raises(TableError, match="sg13_lv_nmos_mos_tt_27C.npz is missing"):
        lookup.load("sg13_lv_nmos", "mos_tt", 27, tmp_path)


def test_table_of_another_corner_under_the_asked_name(tmp_path):
    source = CASES / "sg13_lv_nmos_mos_tt_27C.npz"
    (tmp_path / "sg13_lv_nmos_mos_ss_27C.npz").write_bytes(source.read_bytes())
    with pytest.raises(TableError, match="holds corner 'mos_tt', not 'mos_ss'"):
        lookup.load("sg13_lv_nmos", "mos_ss", 27, tmp_path)


def test_conductances_follow_current_across_a_vsb_cell(nmos):
    ends = [nmos.at(**point(vgs=0.2, vsb=vsb)) for vsb in (0.0, 0.4)]
    middle = nmos.at(**point(vgs=0.2, vsb=0.2))
    assert middle["id"] == pytest.approx(np.sqrt(ends[0]["id"] * ends[1]["id"]))
    for name in ("gm", "gds", "gmb"):
        ratio = (ends[0][name] / ends[0]["id"] + ends[1][name] / ends[1]["id"]) / 2
        assert middle[name] == pytest.approx(ratio * middle["id"])


def rewritten(tmp_path, device, change):
    info, arrays = lookup.read_table(CASES / f"{device}_mos_tt_27C.npz")
    change(arrays)
    path = tmp_path / f"{device}_mos_tt_27C.npz"
    np.savez_compressed(path, header=np.array(json.dumps(info)), **arrays)
    return tmp_path


def test_negative_gm_near_vgs_zero_is_kept(tmp_path):
    def leak(arrays):
        arrays["gm"][:, 0, -1, -1] = -1e-12
    table = lookup.load("sg13_lv_pmos", "mos_tt", 27, rewritten(tmp_path, "sg13_lv_pmos", leak))
    assert float(table.at(0.25, 0.0, 1.2, 0.4)["gm"]) == pytest.approx(-1e-12)


def test_capacitance_that_is_not_positive_fails(tmp_path):
    def zero(arrays):
        arrays["cgs"][1, 3, 0, 0] = 0.0
    with pytest.raises(TableError, match="cgs is not positive everywhere"):
        lookup.load("sg13_lv_nmos", "mos_tt", 27, rewritten(tmp_path, "sg13_lv_nmos", zero))
