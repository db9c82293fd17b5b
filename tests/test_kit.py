import os
import re
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ninversionsizer import kit

FIXTURE = Path(__file__).parent / "fixtures" / "mixer.limits.toml"
PCELL = Path(__file__).parent / "cases" / "kit" / "pcell.py"

# KLayout runs started together, and how many times
AT_ONCE = 8
ROUNDS = 3


def fake_kit(root, osdi=True, pcells=True):
    tech = root / "ihp-sg13g2" / "libs.tech"
    (tech / "ngspice" / "osdi").mkdir(parents=True)
    (tech / "klayout" / "python").mkdir(parents=True)
    if osdi:
        (tech / "ngspice" / "osdi" / "psp103.osdi").write_bytes(b"")
    if pcells:
        (tech / "klayout" / "python" / "sg13g2_pycell_lib").mkdir()
    return root


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_empty_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_dir()


def test_pdk_root_pointing_nowhere(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(kit.KitError, match="nowhere"):
        kit.kit_dir()


def test_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    with pytest.raises(kit.KitError, match=str(tmp_path / "nokit")):
        kit.environment("nokit")


def test_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path)))
    monkeypatch.setenv("PDK", "otherkit")
    env = kit.environment()
    tech = tmp_path / "ihp-sg13g2" / "libs.tech"
    assert env["PDK"] == "ihp-sg13g2"
    assert env["PDK_ROOT"] == str(tmp_path)
    assert env["SPICE_USERINIT_DIR"] == str(tech / "ngspice")
    assert env["KLAYOUT_PATH"] == str(tech / "klayout")
    assert env["OMP_NUM_THREADS"] == "1"


def test_missing_osdi(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, osdi=False)))
    with pytest.raises(kit.KitError, match="psp103.osdi"):
        kit.environment()


def test_missing_pcells(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, pcells=False)))
    with pytest.raises(kit.KitError, match="sg13g2_pycell_lib"):
        kit.environment()


def test_corners():
    corners = kit.corners(FIXTURE)
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ff_cold"]
    assert corners[0]["res"] == corners[0]["cap"] == "typ"
    assert (corners[1]["process"], corners[1]["vdd"], corners[1]["temp"]) == ("ss", 1.2, 85)
    assert (corners[2]["res"], corners[2]["cap"]) == ("bcs", "bcs")
    assert corners[2]["params"]["f_lo"] == "2.448G"


def test_missing_limits(tmp_path):
    with pytest.raises(kit.KitError, match="absent.toml"):
        kit.corners(tmp_path / "absent.toml")


def test_garbled_limits(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(FIXTURE.read_text()[:200] + "\n[[corner\n")
    with pytest.raises(kit.KitError, match="garbled.toml"):
        kit.corners(garbled)


def test_limits_without_corners(tmp_path):
    bare = tmp_path / "bare.toml"
    bare.write_text('kind = "analog"\n')
    with pytest.raises(kit.KitError, match="bare.toml"):
        kit.corners(bare)


def test_missing_klayout(tmp_path):
    with pytest.raises(kit.KlayoutError, match="klayout"):
        kit.klayout("script.py", {}, {"PATH": str(tmp_path)})


@pytest.mark.skipif(shutil.which("klayout") is None, reason="klayout is not installed")
def test_klayout_failure_shows_log(tmp_path):
    script = tmp_path / "fail.py"
    script.write_text("print('drawing ' + name)\nraise RuntimeError('no shapes')\n")
    with pytest.raises(kit.KlayoutError, match="no shapes"):
        kit.klayout(script, {"name": "quad"}, dict(os.environ))


def test_klayout_has_a_temporary_folder_of_its_own(tmp_path):
    script = tmp_path / "where.py"
    script.write_text("import tempfile\nopen(out, 'w').write(tempfile.gettempdir())\n")
    out = tmp_path / "where.txt"
    kit.klayout(script, {"out": out}, dict(os.environ, TMPDIR=str(tmp_path)))
    scratch = Path(out.read_text())
    assert scratch.parent == tmp_path
    assert not scratch.exists()


def test_klayout_runs_at_once_load_the_kit(tmp_path):
    env = kit.environment()
    start = threading.Barrier(AT_ONCE)

    def draw(name):
        gds = tmp_path / f"{name}.gds"
        start.wait()
        try:
            kit.klayout(PCELL, {"gds": gds}, env)
        except kit.KlayoutError as error:
            return f"{name}: {error}"
        return None if gds.is_file() else f"{name}: no GDS"

    failures = []
    for round_number in range(ROUNDS):
        with ThreadPoolExecutor(max_workers=AT_ONCE) as pool:
            names = [f"round{round_number}_run{index}" for index in range(AT_ONCE)]
            failures += [failure for failure in pool.map(draw, names) if failure]
    summary = f"{len(failures)} of {AT_ONCE * ROUNDS} runs failed"
    assert not failures, "\n".join([summary, *failures])


def test_corners_of_the_configuration_follow_the_specification(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 1.2\ntemp = -40\n')
    names = [corner["name"] for corner in kit.all_corners(FIXTURE, config)]
    assert names == ["tt", "ss_hot", "ff_cold", "ss_cold"]
    config.write_text('include = "x.toml"\n')
    assert len(kit.all_corners(FIXTURE, config)) == 3


def test_garbled_configuration(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text("[[corner]\n")
    with pytest.raises(kit.KitError, match="configuration .*config.toml is garbled"):
        kit.all_corners(FIXTURE, config)


def test_revision_names_head():
    assert re.fullmatch(r"[0-9a-f]{7,}( \+ uncommitted changes)?", kit.revision(("ninversionsizer",)))


def test_revision_without_git(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(kit.KitError, match="git is not on PATH"):
        kit.revision(("ninversionsizer",))
