import shutil
import subprocess

import pytest

from ninversionsizer import kit
from ninversionsizer.mixer import description, model_check, veriloga
from ninversionsizer.mixer.bench_runs import CheckError

CASE = kit.ROOT / "tests" / "cases" / "model_check" / "values.csv"
GOOD = CASE.read_text()
REFERENCE = {"conversion_gain": 6.20046, "if_bandwidth": 14.5215, "supply_current": 6.73878}


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def model(gain=6.20046, bandwidth=14.5215, current=6.73878):
    return {"conversion.cg_db": gain, "bandwidth.if_bw_mhz": bandwidth,
            "conversion.idd_ua": current, "conversion.lo_if_dbc": -78.3}


def passed(judged):
    return {item.check: item.passed for item in judged}


def test_case_reads_the_tt_rows():
    assert model_check.reference_figures(CASE) == REFERENCE


@pytest.mark.parametrize("text", [
    GOOD + "conversion_gain,ss_hot,5.9,dB,layout\n",
    GOOD + "conversion_gain,tt,7.4,dB,schematic\n",
    GOOD.replace("row,where,value,unit,netlist\n",
                 "row,where,value,unit,netlist\nconversion_gain,ss_hot,5.9,dB,layout\n"),
])
def test_other_corners_are_left_alone(tmp_path, text):
    assert model_check.reference_figures(values(tmp_path, text)) == REFERENCE


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("if_bandwidth,tt,14.5215,MHz,layout\n", ""), "no if_bandwidth at tt"),
    (GOOD.replace("if_bandwidth,tt,", "if_bandwidth,tt vdd=0.8,"), "no if_bandwidth at tt"),
    (GOOD.replace("14.5215", "14.5215x"), "not a number"),
    (GOOD.replace("6.73878", "nan"), "not a number"),
    (GOOD.replace("6.20046", ""), "not a number"),
    (GOOD.replace("14.5215,MHz", "14.5215,kHz"), "not MHz"),
    (GOOD.replace("6.20046,dB,layout", "6.20046,dB,schematic"),
     "no conversion_gain at tt of the layout"),
    (GOOD + "supply_current,tt,6.5,uA,layout\n", "listed twice"),
    (GOOD.replace("row,where,value,unit,netlist", "row;where;value;unit;netlist"), "garbled"),
    ("", "garbled"),
])
def test_bad_values_fail(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        model_check.reference_figures(values(tmp_path, text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        model_check.reference_figures(tmp_path / "values.csv")


def test_equal_figures_pass():
    assert all(passed(model_check.compare(model(), REFERENCE)).values())


@pytest.mark.parametrize("gain, expected", [
    (6.20046 + 0.49, True), (6.20046 + 0.51, False),
    (6.20046 - 0.49, True), (6.20046 - 0.51, False),
])
def test_gain_limit(gain, expected):
    assert passed(model_check.compare(model(gain=gain), REFERENCE)) == {
        "conversion_gain": expected, "if_bandwidth": True, "supply_current": True}


@pytest.mark.parametrize("share, expected", [(1.099, True), (1.101, False), (0.901, True),
                                             (0.899, False)])
def test_bandwidth_limit(share, expected):
    judged = passed(model_check.compare(model(bandwidth=14.5215 * share), REFERENCE))
    assert judged["if_bandwidth"] is expected
    assert judged["conversion_gain"] and judged["supply_current"]


@pytest.mark.parametrize("share, expected", [(1.049, True), (1.051, False), (0.951, True),
                                             (0.949, False)])
def test_current_limit(share, expected):
    judged = passed(model_check.compare(model(current=6.73878 * share), REFERENCE))
    assert judged["supply_current"] is expected
    assert judged["conversion_gain"] and judged["if_bandwidth"]


def test_figure_that_is_not_finite_misses():
    judged = model_check.compare(model(gain=float("nan"), current=float("nan")), REFERENCE)
    assert passed(judged) == {"conversion_gain": False, "if_bandwidth": True,
                              "supply_current": False}


def test_verdict_names_the_misses():
    judged = model_check.compare(model(gain=8.0, bandwidth=20.0), REFERENCE)
    assert model_check.verdict(judged) == "model check: missed conversion_gain, if_bandwidth"


def test_wrapper_instantiates_the_model_with_the_block_pins(tmp_path):
    text = model_check.wrapper_text(tmp_path / "mixer.osdi")
    pins = " ".join(description.PINS)
    assert f".subckt mixer {pins}\n" in text
    assert f"nmodel {pins} mixer_model\n" in text
    assert ".model mixer_model mixer\n" in text


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "values.csv is missing"),
    (lambda path: path.write_text(GOOD.replace("6.73878", "six")), "not a number"),
    (lambda path: path.write_text(GOOD.replace("supply_current,tt,", "supply_current,ss_hot,")),
     "no supply_current at tt"),
])
def test_bad_input_fails_without_a_report(tmp_path, capsys, change, message):
    path = values(tmp_path, GOOD)
    change(path)
    report = tmp_path / "mixer_model.md"
    arguments = ["--values", str(path), "--osdi", str(tmp_path / "mixer.osdi"),
                 "--runs", str(tmp_path / "runs"), "--report", str(report)]
    assert model_check.main(arguments) == 1
    assert message in capsys.readouterr().err
    assert not report.exists()


def test_missing_osdi_fails(tmp_path, capsys):
    arguments = ["--values", str(CASE), "--osdi", str(tmp_path / "mixer.osdi"),
                 "--runs", str(tmp_path / "runs"), "--report", str(tmp_path / "mixer_model.md")]
    assert model_check.main(arguments) == 1
    assert "mixer.osdi is missing" in capsys.readouterr().err


def test_model_meets_the_figures_it_was_written_from(tmp_path, capsys, monkeypatch):
    """The committed figures, compiled by openvaf and run in both benches, give back the case."""
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    monkeypatch.setenv("PDK", kit.KIT)
    source = veriloga.write(description.block(), tmp_path / "mixer.va")
    osdi = tmp_path / "mixer.osdi"
    result = subprocess.run(["openvaf", "-o", str(osdi), str(source)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    report = tmp_path / "mixer_model.md"
    arguments = ["--values", str(CASE), "--osdi", str(osdi), "--runs", str(tmp_path / "runs"),
                 "--report", str(report)]
    assert model_check.main(arguments) == 0, capsys.readouterr().err
    text = report.read_text()
    assert text.startswith("Generated by python -m ninversionsizer.mixer.model_check --values ")
    assert text.rstrip().endswith("model check: pass")


def test_report_names_make_model_check_by_default():
    judged = model_check.compare(model(), REFERENCE)
    text = model_check.report(judged, model(), {"lo_if_feedthrough_dbc": -78.09}, CASE,
                              {"conversion": 1.0, "bandwidth": 1.0}, "abc1234")
    assert text.splitlines()[0] == "Generated by make model-check on commit abc1234"
    assert "| conversion_gain | conversion.cg_db, +0.000 dB | 6.20046 dB | 6.20046 dB | 0.5 dB | " \
           "pass |" in text
