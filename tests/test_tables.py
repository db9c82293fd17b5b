import json
import shutil

import numpy as np
import pytest

from ninversionsizer import kit
from ninversionsizer.tables import build as tables
from ninversionsizer.tables.build import TableError, read_table

CASES = tables.Path(__file__).parent / "cases" / "tables"
NMOS = CASES / "sg13_lv_nmos_mos_tt_27C.npz"


def rewrite(path, change):
    """Copy of the small NMOS table with its header changed."""
    info, arrays = read_table(NMOS)
    change(info, arrays)
    np.savez_compressed(path, header=np.array(json.dumps(info)), **arrays)
    return path


def test_small_table_reads():
    info, arrays = read_table(NMOS, "sg13_lv_nmos", "mos_tt", 27)
    assert info["finger_width_um"] == 2.0 and info["fingers"] == 4
    assert arrays["id"].shape == (4, 61, 4, 2)
    assert np.all(arrays["cgg"] > arrays["cgs"])
    assert np.all(arrays["css"] > 0)


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match=f"{tmp_path / 'none.npz'} is missing"):
        read_table(tmp_path / "none.npz")


def test_truncated_table(tmp_path):
    truncated = tmp_path / "truncated.npz"
    truncated.write_bytes(NMOS.read_bytes()[:5000])
    with pytest.raises(TableError, match="truncated.npz is truncated or garbled"):
        read_table(truncated)


def test_garbled_header(tmp_path):
    garbled = tmp_path / "garbled.npz"
    np.savez(garbled, header=np.array("{not json"))
    with pytest.raises(TableError, match="garbled.npz is truncated or garbled"):
        read_table(garbled)


@pytest.mark.parametrize("key, value, asked", [
    ("corner", "mos_ss", {"corner": "mos_tt"}),
    ("device", "sg13_lv_pmos", {"device": "sg13_lv_nmos"}),
    ("temperature_c", 85, {"temperature": 27}),
    ("kit", "nokit", {}),
])
def test_header_of_another_table(tmp_path, key, value, asked):
    path = rewrite(tmp_path / "other.npz", lambda info, arrays: info.update({key: value}))
    with pytest.raises(TableError, match=f"holds {key} '?{value}'?"):
        read_table(path, **asked)


def test_missing_quantity(tmp_path):
    def drop(info, arrays):
        arrays.pop("cdd")
        info["quantities"].remove("cdd")
    path = tmp_path / "short.npz"
    info, arrays = read_table(NMOS)
    drop(info, arrays)
    np.savez(path, header=np.array(json.dumps(info)), **arrays)
    with pytest.raises(TableError, match="lacks cdd"):
        read_table(path)


def test_values_not_finite(tmp_path):
    path = rewrite(tmp_path / "nan.npz", lambda info, arrays: arrays["gm"].__setitem__((0, 0, 0, 0), np.nan))
    with pytest.raises(TableError, match="gm holds values that are not finite"):
        read_table(path)


def test_table_of_an_older_format_is_refused(tmp_path):
    def older(info, arrays):
        info["format"] = 1
        info["quantities"].remove("css")
        arrays.pop("css")
    path = rewrite(tmp_path / "older.npz", older)
    with pytest.raises(TableError, match="has format 1, not 3, .* rebuild it with make tables"):
        read_table(path)


def test_source_node_capacitance_is_its_sum():
    assert tables.SUMS["css"] == ("css", "cgsol", "cjs")
    assert tables.SUMS["cjs"] == ("cjs",) and tables.SUMS["cjd"] == ("cjd",)
    assert tables.FORMAT == 3
    assert tables.AXES["vds_v"][:5] == (0.005, 0.01, 0.025, 0.05, 0.1)


def test_wrong_kit_name():
    with pytest.raises(kit.KitError, match="nokit"):
        tables.kit_version("nokit")


def test_sweep_deck():
    text = tables.deck("mos_ss", 85, tables.SMALL_AXES)
    lines = text.splitlines()
    assert ".lib cornerMOSlv.lib mos_ss" in lines and ".temp 85" in lines
    devices = [line for line in lines if line.startswith("x")]
    assert len(devices) == 2 * 4 * 4 * 2
    assert "xn_1_3_1 dn3 gn 0 bn1 sg13_lv_nmos w=8u l=0.25u ng=4" in devices
    assert "vdn0 dn0 0 0.005" in lines
    assert "vdp3 dp3 0 -1.2" in lines and "vbp1 bp1 0 0.4" in lines
    saves = " ".join(line for line in lines if line.startswith(".save"))
    for quantity in ("css", "cgsol", "cjs"):
        assert f"@n.xn_0_0_0.nsg13_lv_nmos[{quantity}]" in saves
    assert lines[-2] == ".dc vgate 0.0 1.2 0.02"


def test_uneven_vgs_axis():
    axes = dict(tables.SMALL_AXES, vgs_v=(0.0, 0.1, 0.3))
    with pytest.raises(TableError, match="evenly spaced"):
        tables.deck("mos_tt", 27, axes)


def test_raw_file_lacking_a_vector(tmp_path):
    garbled = tmp_path / "sweep.raw"
    garbled.write_text("Title: nothing\n")
    with pytest.raises(TableError, match="sweep.raw"):
        tables.read_sweep(garbled, tables.SMALL_AXES)


def test_failed_ngspice_run(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(TableError, match="ngspice failed"):
        tables.run_sweep("mos_nocorner", 27, tmp_path, tables.SMALL_AXES)
