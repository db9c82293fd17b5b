import json

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from ninversionsizer.tables import lookup
from ninversionsizer.tables.build import AXIS_NAMES, QUANTITIES, TableError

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
    ("length", "L", 0.13, 1.0), ("vgs", "VGS", 0.0, 1.2), ("vds", "VDS", 0.005, 1.2),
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
    stored = {name: arrays[name][1, 25, 2, 0] for name in ("id", "gm", "cgg", "cgs", "css", "vth")}
    for name, value in stored.items():
        assert values[name] == pytest.approx(value, rel=1e-9)


def test_finger_scaling(nmos):
    four = nmos.at(**point(), fingers=4)
    ten = nmos.at(**point(), fingers=10)
    for name in ("id", "gm", "gds", "cgg", "cgs", "cdd", "css"):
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


# flat-index interpolation against scipy's on the same grid
def test_interpolation_equals_scipy_at_random_points(nmos):
    info, arrays = lookup.read_table(CASES / "sg13_lv_nmos_mos_tt_27C.npz")
    axes = [np.log(nmos.axes["length_um"])] + [nmos.axes[name] for name in AXIS_NAMES[1:]]
    stored = np.stack([nmos.stored(quantity, arrays) for quantity in QUANTITIES], axis=-1)
    slope, log_specific = nmos.ekv(arrays)
    rng = np.random.default_rng(7)
    points = [rng.uniform(axis[0], axis[-1], 20000) for axis in axes]
    points[1][:50] = axes[1][rng.integers(0, len(axes[1]), 50)]
    ours = nmos.grid(points)
    theirs = RegularGridInterpolator(axes, stored)(np.stack(points, axis=-1))
    np.testing.assert_allclose(ours[:, :len(QUANTITIES)], theirs, rtol=1e-12, atol=1e-12)
    curve = np.stack([points[0], points[2], points[3]], axis=-1)
    for column, values in enumerate((slope, log_specific), len(QUANTITIES)):
        scipy_values = RegularGridInterpolator((axes[0], axes[2], axes[3]), values)(curve)
        np.testing.assert_allclose(ours[:, column], scipy_values, rtol=1e-12, atol=1e-12)


# channel: either sign of VDS
def test_channel_is_at_from_the_first_vds_point(nmos):
    vds = np.array([0.005, 0.03, 0.6, 1.2])
    channel = nmos.channel(0.3, 0.45, vds, 0.1, fingers=6)
    direct = nmos.at(0.3, 0.45, vds, 0.1, fingers=6)
    for name in lookup.CHANNEL:
        np.testing.assert_allclose(channel[name], direct[name], rtol=1e-12)


@pytest.mark.parametrize("vgs, vds, vsb", [(0.45, -0.3, 0.35), (0.2, -0.005, 0.1),
                                           (0.7, -0.05, 0.4)])
def test_reversed_device_is_the_swapped_lookup(nmos, vgs, vds, vsb):
    values = nmos.channel(0.3, vgs, vds, vsb, fingers=6)
    swapped = nmos.at(0.3, vgs - vds, -vds, vsb + vds, fingers=6)
    expected = {"id": -swapped["id"], "gm": -swapped["gm"], "gmb": -swapped["gmb"],
                "gds": swapped["gm"] + swapped["gds"] + swapped["gmb"], "cgg": swapped["cgg"],
                "css": swapped["cdd"], "cdd": swapped["css"],
                "cjs": swapped["cjd"], "cjd": swapped["cjs"]}
    for name, value in expected.items():
        assert values[name] == pytest.approx(float(value), rel=1e-12), name
    assert values["id"] < 0 < values["gds"]


def test_junctions_are_part_of_the_node_capacitances(nmos):
    values = nmos.channel(0.5, 0.2, [0.005, 0.9, -0.3], 0.35)
    assert np.all(values["cjs"] > 0) and np.all(values["cjd"] > 0)
    assert np.all(values["cjs"] < values["css"]) and np.all(values["cjd"] < values["cdd"])


def test_channel_goes_through_zero_continuously(nmos, pmos):
    for table in (nmos, pmos):
        tiny = 1e-9
        values = table.channel(0.3, 0.35, [-tiny, 0.0, tiny], 0.2)
        assert values["id"][1] == 0 and values["gm"][1] == 0 and values["gmb"][1] == 0
        assert values["id"][0] < 0 < values["id"][2]
        scale = abs(float(table.channel(0.3, 0.35, 0.005, 0.2)["id"]))
        assert abs(values["id"][0]) < 1e-6 * scale and values["id"][2] < 1e-6 * scale
        assert values["gds"][0] == pytest.approx(values["gds"][1], rel=1e-6)
        assert values["gds"][2] == pytest.approx(values["gds"][1], rel=1e-6)
        assert values["cgg"][0] == pytest.approx(values["cgg"][2], rel=1e-6)


def test_channel_meets_the_table_at_the_first_vds_point(nmos):
    lowest = nmos.axes["vds_v"][0]
    for sign in (1, -1):
        below, at = nmos.channel(0.3, 0.35, [sign * (lowest - 1e-12), sign * lowest], 0.2)["id"]
        assert below == pytest.approx(at, rel=1e-6)


def test_gds_under_the_first_vds_point_is_the_slope_of_id(nmos):
    step = 1e-6
    values = nmos.channel(0.3, 0.35, [0.002 - step, 0.002, 0.002 + step], 0.2)
    slope = (values["id"][2] - values["id"][0]) / (2 * step)
    assert values["gds"][1] == pytest.approx(slope, rel=1e-6)


def test_channel_broadcasts(nmos):
    values = nmos.channel([[0.13], [0.5]], 0.4, [-0.2, 0.0, 0.2], 0.3)
    assert values["id"].shape == (2, 3)
    assert values["cdd"][1, 0] == pytest.approx(float(nmos.channel(0.5, 0.4, -0.2, 0.3)["cdd"]))


@pytest.mark.parametrize("arguments, message", [
    ((0.3, 1.1, -0.101, 0.3), "VGD = 1.201 V of a device reversed at VDS = -0.101 V is outside "
                              "the table's vgs_v axis"),
    ((0.3, 0.4, -0.011, 0.01), "VDB = -0.001 V of a device reversed at VDS = -0.011 V is outside "
                               "the table's vsb_v axis, 0 to 0.4 V"),
    ((0.3, 0.4, -0.001, 0.0), "VDB = -0.001 V of a device reversed"),
    ((0.3, 0.0, -1.201, 0.4), "VDS = -1.201 V is outside the table's vds_v axis"),
    ((0.3, 0.4, 1.201, 0.0), "VDS = 1.201 V is outside the table's vds_v axis"),
    ((0.3, 1.201, 0.3, 0.0), "VGS = 1.201 V is outside"),
    ((0.3, -0.001, 0.3, 0.0), "VGS = -0.001 V is outside"),
    ((0.3, 0.4, 0.3, 0.401), "VSB = 0.401 V is outside"),
    ((1.001, 0.4, -0.3, 0.35), "L = 1.001 um is outside"),
    ((0.3, 0.4, np.nan, 0.2), "VDS = nan V"),
])
def test_channel_just_past_each_axis_fails(nmos, arguments, message):
    with pytest.raises(TableError, match=message.replace("(", r"\(")):
        nmos.channel(*arguments)


def test_channel_inside_every_edge(nmos):
    nmos.channel([0.13, 1.0], [0.0, 1.1], [-0.1, 1.2], [0.1, 0.4])
    nmos.channel(0.3, 0.4, -0.01, 0.01)


def test_vds_cells_under_50_mv_go_in_log_vds(nmos):
    low, high = (float(nmos.at(0.25, 0.3, vds)["id"]) for vds in (0.005, 0.05))
    assert float(nmos.at(0.25, 0.3, np.sqrt(0.005 * 0.05))["id"]) == pytest.approx(np.sqrt(low * high))
    above = [float(nmos.at(0.25, 0.3, vds)["id"]) for vds in (0.05, 0.6)]
    assert float(nmos.at(0.25, 0.3, 0.325)["id"]) == pytest.approx(np.sqrt(above[0] * above[1]))
