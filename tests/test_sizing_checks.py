import math
from pathlib import Path

import pandas as pd
import pytest

from ninversionsizer.mixer import monte_carlo, sizing_checks
from ninversionsizer.mixer.sizing_checks import CheckError

LIMITS = Path(__file__).parent / "fixtures" / "mixer.limits.toml"

NETLIST = """* test netlist
.subckt mixer RFP RFN LOP LON IBIAS IFP IFN VDD VSS
XMA1_1 IFP GP LON VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMA2_1 IFN GN LON VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMB1_1 IFN GP LOP VSS sg13_lv_nmos
+ w=4u l=0.5u ng=2 m=1
XMB2_1 IFP GN LOP VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XMR1_1 IBIAS IBIAS LOP VSS sg13_lv_nmos w=4u l=0.5u ng=2 m=1
XRLP_1 VDD IFP VSS rppd w=2u l=56.105u b=0 m=1
.ends mixer
"""
QUAD = {"XMA1_1", "XMA2_1", "XMB1_1", "XMB2_1"}


@pytest.fixture(autouse=True)
def locked_limits(monkeypatch):
    monkeypatch.setattr(sizing_checks, "LIMITS", LIMITS)


def values_file(folder, rows):
    path = Path(folder) / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows))
    return path


def typical(**figures):
    base = {"gain_db": 7.5, "supply_ua": 6.5, "lo_drive_uw": 48.0, "lo_drive_devices_uw": 28.0,
            "vb_v": 0.24, "if_v": 1.06, "pin_ff": 30.0}
    return pd.Series(base | figures)


# limits, a case just inside and one just past on each side
@pytest.mark.parametrize("model, passed", [(8.0, True), (6.0, True), (8.01, False),
                                           (5.99, False)])
def test_gain_within_one_db(tmp_path, model, passed):
    path = values_file(tmp_path, ["conversion_gain,tt,7.0,dB,schematic",
                                  "supply_current,tt,6.5,uA,schematic"])
    section = sizing_checks.check_conversion(typical(gain_db=model), path)
    assert section.judged[0].passed is passed


@pytest.mark.parametrize("model, passed", [(6.6, True), (5.4, True), (6.61, False),
                                           (5.39, False)])
def test_supply_current_within_ten_percent(tmp_path, model, passed):
    path = values_file(tmp_path, ["conversion_gain,tt,7.0,dB,schematic",
                                  "supply_current,tt,6.0,uA,schematic"])
    section = sizing_checks.check_conversion(typical(supply_ua=model), path)
    assert section.judged[1].passed is passed


@pytest.mark.parametrize("model, passed", [(36.0, True), (24.0, True), (36.01, False),
                                           (23.99, False)])
def test_lo_drive_within_twenty_percent(tmp_path, model, passed):
    path = values_file(tmp_path, ["lo_drive_power,tt,30.0,uW,schematic"])
    section = sizing_checks.check_lo_drive(typical(lo_drive_devices_uw=model), path)
    assert section.judged[0].passed is passed


@pytest.mark.parametrize("value, reference, passed", [(8.0, 7.0, True), (6.0, 7.0, True),
                                                      (8.001, 7.0, False), (5.999, 7.0, False),
                                                      (math.nan, 7.0, False)])
def test_rfmode_gain_within_one_db(value, reference, passed):
    assert sizing_checks.within_db(value, reference, sizing_checks.RFMODE_DB) is passed


@pytest.mark.parametrize("model, passed", [(6.0, True), (4.0, True), (6.01, False),
                                           (3.99, False), (5.0, True)])
def test_offset_within_twenty_percent(model, passed):
    assert sizing_checks.within_share(model, 5.0, sizing_checks.OFFSET_SHARE) is passed


def test_share_against_zero_fails():
    assert not sizing_checks.within_share(1.0, 0.0, 0.2)


# values.csv
def test_reads_a_figure_through_its_rows(tmp_path):
    path = values_file(tmp_path, ["supply_current,tt,6.47872,uA,schematic",
                                  "supply_current_budget,tt,6.47872,uA,schematic",
                                  "supply_current,tt vdd=0.8,5.1,uA,schematic"])
    assert sizing_checks.read_value(path, "conversion.idd_ua") == 6.47872


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(CheckError, match="values.csv is missing"):
        sizing_checks.read_value(tmp_path / "values.csv", "conversion.cg_db")


def test_missing_figure_fails(tmp_path):
    path = values_file(tmp_path, ["supply_current,tt,6.4,uA,schematic"])
    with pytest.raises(CheckError, match="no value of conversion.cg_db at tt"):
        sizing_checks.read_value(path, "conversion.cg_db")


def test_garbled_value_fails(tmp_path):
    path = values_file(tmp_path, ["conversion_gain,tt,seven,dB,schematic"])
    with pytest.raises(CheckError, match="reads 'seven'"):
        sizing_checks.read_value(path, "conversion.cg_db")


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name;value\nconversion_gain;7\n")
    with pytest.raises(CheckError, match="lacks the columns"):
        sizing_checks.read_value(path, "conversion.cg_db")


def test_disagreeing_rows_fail(tmp_path):
    path = values_file(tmp_path, ["supply_current,tt,6.4,uA,schematic",
                                  "supply_current_budget,tt,6.5,uA,schematic"])
    with pytest.raises(CheckError, match="disagree"):
        sizing_checks.read_value(path, "conversion.idd_ua")


def test_unknown_figure_fails(tmp_path):
    path = values_file(tmp_path, ["conversion_gain,tt,7.0,dB,schematic"])
    with pytest.raises(CheckError, match="no row of conversion.gain"):
        sizing_checks.read_value(path, "conversion.gain")


def test_missing_values_fail_the_check(tmp_path):
    section = sizing_checks.check_lo_drive(typical(), tmp_path / "values.csv")
    assert [judged.passed for judged in section.judged] == [False]
    assert "could not run" in section.body[0]


# Monte Carlo report
def monte_carlo_run(folder, offsets=(1.5, -2.25, 0.75, 3.0)):
    base = Path(folder) / "spec" / "matching"
    rows = ["row,where,value,unit,netlist"]
    for index, offset in enumerate(offsets, 1):
        sample = base / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"if_offset_mv = {offset:g}\nlo_if_dbc = -50\n")
        rows.append(f"lo_if_feedthrough_mismatch,tt sample {index},-50.0,dBc,extracted")
    sigma = monte_carlo.statistics.stdev(offsets)
    rows.append(f'if_offset_sigma,"tt, sigma of {len(offsets)} samples",{sigma!r},mV,extracted')
    (Path(folder) / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return Path(folder)


REPORT_HEAD = ("<!-- Generated by make mc RUNS=4 on commit 91e8c24; do not edit. -->\n"
               "# Mixer Monte Carlo\n\nThe matching bench ... on the extracted netlist.\n")


def test_reads_a_finished_monte_carlo(tmp_path):
    folder = monte_carlo_run(tmp_path / "mc")
    report = tmp_path / "mc.md"
    report.write_text(REPORT_HEAD)
    found = sizing_checks.read_monte_carlo(report, folder, runs=4)
    assert found["command"] == "make mc RUNS=4"
    assert found["netlist"] == "extracted"
    assert found["summary"].sigma_mv == pytest.approx(2.2079, abs=1e-4)


def test_monte_carlo_report_without_its_command_fails(tmp_path):
    folder = monte_carlo_run(tmp_path / "mc")
    report = tmp_path / "mc.md"
    report.write_text("# Mixer Monte Carlo\n\non the extracted netlist\n")
    with pytest.raises(CheckError, match="does not name the command"):
        sizing_checks.read_monte_carlo(report, folder, runs=4)


def test_missing_monte_carlo_report_fails(tmp_path):
    with pytest.raises(CheckError, match="mc.md is missing"):
        sizing_checks.read_monte_carlo(tmp_path / "mc.md", tmp_path, runs=4)


def test_monte_carlo_short_of_samples_fails(tmp_path):
    folder = monte_carlo_run(tmp_path / "mc")
    report = tmp_path / "mc.md"
    report.write_text(REPORT_HEAD)
    with pytest.raises(CheckError, match="4 of 200 samples came back"):
        sizing_checks.read_monte_carlo(report, folder)


def test_monte_carlo_garbled_values_fail(tmp_path):
    folder = monte_carlo_run(tmp_path / "mc")
    (folder / "spec" / "values.csv").write_text("row,where,value\nif_offset_sigma,tt,x\n")
    report = tmp_path / "mc.md"
    report.write_text(REPORT_HEAD)
    with pytest.raises(CheckError, match="garbled: it lacks the columns unit, netlist"):
        sizing_checks.read_monte_carlo(report, folder, runs=4)


# rfmode rewrite
def test_rfmode_on_every_quad_instance_and_nothing_else():
    rewritten = sizing_checks.rfmode_netlist(NETLIST, QUAD)
    before, after = NETLIST.splitlines(), rewritten.splitlines()
    assert len(before) == len(after)
    ends = {"XMA1_1", "XMA2_1", "+", "XMB2_1"}
    for old, new in zip(before, after):
        if old.split()[0] in ends:
            assert new == old + " rfmode=1"
        else:
            assert new == old
    assert rewritten.count("rfmode=1") == len(QUAD)


def test_rfmode_goes_on_the_last_line_of_a_continued_card():
    rewritten = sizing_checks.rfmode_netlist(NETLIST, QUAD)
    assert "XMB1_1 IFN GP LOP VSS sg13_lv_nmos\n+ w=4u l=0.5u ng=2 m=1 rfmode=1\n" in rewritten


def test_rfmode_missing_instance_fails():
    with pytest.raises(CheckError, match="lacks XMB2_2"):
        sizing_checks.rfmode_netlist(NETLIST, QUAD | {"XMB2_2"})


def test_rfmode_set_twice_fails():
    with pytest.raises(CheckError, match="already sets rfmode"):
        sizing_checks.rfmode_netlist(NETLIST.replace("m=1\nXMA2_1", "m=1 rfmode=0\nXMA2_1"),
                                     QUAD)


def test_rfmode_on_another_device_fails():
    with pytest.raises(CheckError, match="XRLP_1 is not an sg13_lv_nmos"):
        sizing_checks.rfmode_netlist(NETLIST, QUAD | {"XRLP_1"})


def test_quad_instances_of_the_design_leave_out_the_replica():
    names = sizing_checks.quad_instances()
    assert len(names) == 16
    assert all(name.split("_")[0] in {"XMA1", "XMA2", "XMB1", "XMB2"} for name in names)


SHOWMOD = """      model xmixer.xmr2_1:sg13g2_ xmixer.xmr1_1:sg13g2_
      level                   104                   104
      model xmixer.xmb2_1:sg13g2_ xmixer.xmb1_1:sg13g2_ xmixer.xma2_1:sg13g2_
      swnqs                     5                     5                     5
      model xmixer.xma1_1:sg13g2_
      swnqs                     5
"""


def test_showmod_columns_name_the_nqs_instances():
    assert sizing_checks.nqs_models(SHOWMOD) == QUAD


# mismatch variants
MISMATCH = """.param sg13g2_lv_nmos_delvto_mm  = 0.0039
.param sg13g2_lv_nmos_dl_mm      = 2e-9
.subckt rhigh 1 2 bn
+smm_rsh=1.2 ; relative
.ends rhigh
.subckt rppd 1 2 bn
+nsmm_rsh='gauss(1, 1, 1)'
+smm_rsh=1.5 ; relative
.ends rppd
"""


def test_scales_one_parameter():
    text = sizing_checks.scale_parameters(MISMATCH, ("sg13g2_lv_nmos_dl_mm",), 40)
    assert ".param sg13g2_lv_nmos_dl_mm      = 8e-08" in text
    assert ".param sg13g2_lv_nmos_delvto_mm  = 0.0039" in text


def test_scales_inside_one_subcircuit_only():
    text = sizing_checks.scale_parameters(MISMATCH, ("smm_rsh",), 20, section="rppd")
    assert "+smm_rsh=1.2 ; relative" in text
    assert "+smm_rsh=30 ; relative" in text
    assert "+nsmm_rsh='gauss(1, 1, 1)'" in text


def test_scaling_an_absent_parameter_fails():
    with pytest.raises(CheckError, match="sets smm_w 0 times"):
        sizing_checks.scale_parameters(MISMATCH, ("smm_w",), 20, section="rppd")


def test_variant_prediction_adds_the_grown_term():
    terms = {"threshold": 3.0, "length": 0.0, "mobility": 0.0, "width": 0.0, "loads": 4.0}
    variant = sizing_checks.Variant("loads", 2.0, "x.lib", ("smm_rsh",))
    total, change = variant.predicted(terms)
    assert total == pytest.approx(math.hypot(3.0, 8.0))
    assert change == pytest.approx(4.0)


def test_failed_simulation_fails_the_check():
    section = sizing_checks.check_conversion(typical(), CheckError("signoff is not on PATH"))
    assert [judged.passed for judged in section.judged] == [False]
    assert "signoff is not on PATH" in section.body[0]


def offset_terms():
    return typical(offset_threshold_mv=4.0, offset_length_mv=0.1, offset_mobility_mv=0.2,
                   offset_width_mv=0.1, offset_loads_mv=0.1, offset_mv=4.01)


def test_variant_that_runs_into_an_error_fails():
    nominal = [1.0, -2.0, 3.0, -4.0]
    variants = {"nominal": nominal} | {variant.name: [2 * value for value in nominal]
                                       for variant in sizing_checks.VARIANTS}
    variants["length"] = CheckError("ngspice exited with status 1")
    section = sizing_checks.check_offset(offset_terms(), CheckError("no study"), variants,
                                         samples=4)
    failed = [judged.figure for judged in section.judged if not judged.passed]
    assert "if_offset_mv sigma" in failed
    assert "length term x 40" in failed


def test_variant_equal_to_nominal_fails():
    nominal = [1.0, -2.0, 3.0, -4.0]
    variants = {"nominal": nominal} | {variant.name: list(nominal)
                                       for variant in sizing_checks.VARIANTS}
    section = sizing_checks.check_offset(offset_terms(), CheckError("no study"), variants,
                                         samples=4)
    assert any("did not reach the runs" in part for part in section.body if isinstance(part, str))
    assert not any(judged.passed for judged in section.judged)
