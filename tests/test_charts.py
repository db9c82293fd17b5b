from pathlib import Path

from ninversionsizer.tables import charts

CASES = Path(__file__).parent / "cases" / "tables"
LENGTHS = ["--lengths", "0.13", "0.25", "1.0"]
NAMES = {"gm_id_ic.png", "ft_gm_id.png", "gm_gds_gm_id.png", "id_w_gm_id.png"}


def run(tables, out, lengths=LENGTHS):
    return charts.main(["--tables", str(tables), "--out", str(out)] + lengths)


def test_four_small_charts(tmp_path, capsys):
    assert run(CASES, tmp_path) == 0
    written = {path.name: path.stat().st_size for path in tmp_path.iterdir()}
    assert set(written) == NAMES
    assert all(0 < size <= charts.SIZE_LIMIT for size in written.values())
    assert len(capsys.readouterr().out.splitlines()) == len(NAMES)


def test_missing_table_folder(tmp_path, capsys):
    assert run(tmp_path / "nowhere", tmp_path / "out") == 1
    assert "sg13_lv_nmos_mos_tt_27C.npz is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_length_outside_table(tmp_path, capsys):
    assert run(CASES, tmp_path, ["--lengths", "0.13", "5"]) == 1
    assert "L = 5 um is outside" in capsys.readouterr().err


def test_oversize_chart(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(charts, "SIZE_LIMIT", 1000)
    assert run(CASES, tmp_path) == 1
    path = tmp_path / "gm_id_ic.png"
    error = capsys.readouterr().err
    assert f"chart {path} is " in error and "over the 1000 byte limit" in error
    assert not path.exists()
