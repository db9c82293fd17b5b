import math

import numpy as np
import pytest

from ninversionsizer import kit, spice
from ninversionsizer.mixer import bench_checks as checks, bench_runs, hand_model
from ninversionsizer.mixer import judgement
from ninversionsizer.mixer.bench_runs import CheckError
from ninversionsizer.mixer.hand_model import Geometry
from ninversionsizer.tables import lookup
from ninversionsizer.tables.build import TableError

CASES = lookup.Path(__file__).parent / "cases" / "tables"
SHAPE = Geometry(length=0.35, switch_units=4, switch_fingers=8, replica_fingers=2)


@pytest.fixture(scope="module")
def nmos():
    return lookup.load("sg13_lv_nmos", "mos_tt", 27, CASES)


@pytest.fixture(scope="module")
def corners():
    return {corner["name"]: corner for corner in kit.corners()}


# shares and differences
@pytest.mark.parametrize("value, passed", [(1.099, True), (0.901, True), (1.101, False),
                                           (0.899, False)])
def test_share_limit_in_both_signs(value, passed):
    assert judgement.within_share(value, 1.0, 0.10) is passed


@pytest.mark.parametrize("value, reference", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_share_of_bad_values_misses(value, reference):
    assert not judgement.within_share(value, reference, 0.10)


@pytest.mark.parametrize("first, second", [(10.0, 10.0999), (10.0999, 10.0)])
def test_difference_just_inside(first, second):
    assert judgement.within(first, second, 0.1)


@pytest.mark.parametrize("first, second", [(10.0, 10.1001), (10.1001, 10.0)])
def test_difference_just_past(first, second):
    assert not judgement.within(first, second, 0.1)


def test_difference_not_finite_misses():
    assert not judgement.within(math.nan, 10.0, 0.1)


@pytest.mark.parametrize("differences, key", [
    ({10e6: 0.05, 20e6: -0.25}, 20e6), ({10e6: -0.25, 20e6: 0.05}, 10e6),
    ({10e6: 0.31, 20e6: -0.29}, 10e6), ({10e6: -0.29, 20e6: 0.31}, 20e6)])
def test_worst_in_both_orders(differences, key):
    assert judgement.worst(differences) == (key, differences[key])


def test_worst_takes_a_value_that_is_not_finite():
    assert judgement.worst({1: 0.2, 2: math.nan})[0] == 2
    with pytest.raises(CheckError):
        judgement.worst({})


@pytest.mark.parametrize("measured, passed", [(1.19, True), (0.81, True), (1.21, False),
                                              (0.79, False)])
def test_current_limit(measured, passed):
    assert judgement.interval_within(1.0, 1.0, measured, 0.20) is passed


def test_bound_widens_the_interval():
    assert judgement.interval_within(0.9, 1.1, 1.3, 0.20)
    assert not judgement.interval_within(0.9, 1.1, 1.33, 0.20)


# settling
DB_LIMIT = 20 * math.log10(1.01)


@pytest.mark.parametrize("name", ["cg_db", "gain_40mhz_db"])
@pytest.mark.parametrize("change, passed", [(DB_LIMIT - 1e-4, True), (DB_LIMIT + 1e-4, False)])
def test_settle_db_figure(name, change, passed):
    assert checks.settle_judgement(name, 10.0, 10.0 + change)[2] is passed
    assert checks.settle_judgement(name, 10.0 + change, 10.0)[2] is passed


@pytest.mark.parametrize("name", ["idd_ua", "if_bw_mhz"])
@pytest.mark.parametrize("long, passed", [(50.49, True), (49.51, True), (50.51, False),
                                          (49.49, False)])
def test_settle_share_figure(name, long, passed):
    assert checks.settle_judgement(name, 50.0, long)[2] is passed


@pytest.mark.parametrize("short, long, passed", [(13.17, 13.121, True), (13.121, 13.17, True),
                                                 (13.17, 13.119, False), (13.119, 13.17, False)])
def test_settle_offset(short, long, passed):
    assert checks.settle_judgement("if_offset_mv", short, long)[2] is passed


@pytest.mark.parametrize("short, long, passed", [
    (-119.0, -144.0, True), (-144.0, -119.0, True), (-79.0, -119.0, False),
    (-53.44, -53.44 + DB_LIMIT - 1e-4, True), (-53.44, -53.44 + DB_LIMIT + 1e-4, False)])
def test_settle_spur(short, long, passed):
    assert checks.settle_judgement("lo_if_dbc", short, long)[2] is passed


@pytest.mark.parametrize("name, rule", [
    ("iip3_dbm", "db"), ("iip3_1mhz_dbm", "db"), ("iip3_4mhz_dbm", "db"), ("im3_dbc", "db"),
    ("tone_slope_2mhz", "share"), ("im3_slope_4mhz", "share"), ("lo_if_dbc", "spur")])
def test_settle_rule_of_the_iip3_figures(name, rule):
    assert checks.settle_rule(name) == rule


@pytest.mark.parametrize("change, passed", [(DB_LIMIT - 1e-4, True), (DB_LIMIT + 1e-4, False)])
def test_settle_intercept(change, passed):
    assert checks.settle_judgement("iip3_dbm", -4.0, -4.0 + change)[2] is passed
    assert checks.settle_judgement("iip3_dbm", -4.0 + change, -4.0)[2] is passed


@pytest.mark.parametrize("long, passed", [(3.0299, True), (2.9701, True), (3.0301, False),
                                          (2.9699, False)])
def test_settle_slope(long, passed):
    assert checks.settle_judgement("im3_slope_1mhz", 3.0, long)[2] is passed


def test_settle_figure_missing_or_not_finite_misses():
    results = checks.settle_changes({"cg_db": 10.0, "idd_ua": 50.0}, {"cg_db": 10.0,
                                                                      "lo_if_dbc": -119.0})
    assert results["cg_db"][2]
    assert not results["idd_ua"][2] and not results["lo_if_dbc"][2]
    assert not checks.settle_judgement("cg_db", 10.0, math.nan)[2]


# run outputs
def test_run_status():
    bench_runs.judge_run(0, "No. of Data Rows : 1\n", "log")
    with pytest.raises(CheckError, match="exited with status 1"):
        bench_runs.judge_run(1, "", "log")
    with pytest.raises(CheckError, match="Error: no such vector"):
        bench_runs.judge_run(0, "Error: no such vector gm_unit\n", "log")


PRINTED = "v(ibias) = 6.354390e-01\nv(ifp) = 1.178718e+00\ngm_unit = 6.606442e-06\n"
NAMES = ("v(ibias)", "v(ifp)", "gm_unit")


def test_printed_values_read():
    assert bench_runs.read_printed(PRINTED, NAMES, "log")["gm_unit"] == pytest.approx(6.606442e-06)


@pytest.mark.parametrize("text, message", [
    ("", "no value of v\\(ibias\\), v\\(ifp\\), gm_unit"),
    (PRINTED + "gm_unit = 1e-6\n", "printed twice"),
    (PRINTED.replace("6.606442e-06", "6.6e-06x"), "unparsed line"),
    (PRINTED.replace("6.354390e-01", "nan"), "not finite")])
def test_bad_printed_values_fail(text, message):
    with pytest.raises(CheckError, match=message):
        bench_runs.read_printed(text, NAMES, "log")


AC_DATA = " frequency zdiff\n 1e5 9.5e3\n 1e6 9.4e3\n 1e7 9.0e3\n"


def test_ac_columns_read(tmp_path):
    path = tmp_path / "if_node.dat"
    path.write_text(AC_DATA)
    frequency, columns = bench_runs.read_columns(path, ("zdiff",))
    assert list(frequency) == [1e5, 1e6, 1e7] and columns["zdiff"][1] == 9.4e3


@pytest.mark.parametrize("text, message", [
    (None, "is missing"), ("", "does not name the columns"),
    (" time zdiff\n 1 2\n 2 3\n", "does not name the columns"),
    (" frequency other\n 1 2\n 2 3\n", "lacks zdiff"),
    (AC_DATA + " 1e8\n", "has 1 fields"),
    (AC_DATA.replace("9.0e3", "9.0e3x"), "not numeric"),
    (" frequency zdiff\n 1e5 9.5e3\n", "too few rows"),
    (AC_DATA.replace("1e7", "1e5"), "does not rise")])
def test_bad_ac_columns_fail(tmp_path, text, message):
    path = tmp_path / "if_node.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CheckError, match=message):
        bench_runs.read_columns(path, ("zdiff",))


# IF node response
def single_pole(pole):
    frequency = np.logspace(5, 9, 401)
    return frequency, 1e4 / np.sqrt(1 + (frequency / pole) ** 2)


def test_single_pole_drops_and_corner():
    frequency, magnitude = single_pole(60e6)
    drops = checks.response_drops(frequency, magnitude, 2e6, (40e6,))
    expected = 10 * math.log10((1 + (40 / 60) ** 2) / (1 + (2 / 60) ** 2))
    assert drops[40e6] == pytest.approx(expected, abs=1e-3)
    assert checks.corner_frequency(frequency, magnitude, 2e6) == pytest.approx(60e6, rel=0.01)


def test_flat_response_has_no_corner():
    frequency = np.logspace(5, 9, 41)
    assert checks.corner_frequency(frequency, np.full(41, 1e4), 2e6) is None
    with pytest.raises(CheckError, match="outside the sweep"):
        checks.level_db(frequency, np.full(41, 1e4), 2e10)


# table averages
def test_branch_average_inside_the_table(nmos):
    average = hand_model.branch_average(nmos, 0.35, 8, 0.7, 0.9, np.full(8, 0.2))
    expected = float(nmos.at(0.35, 0.5, 0.7, 0.2, fingers=8)["id"])
    assert average["average"] == pytest.approx(expected)
    assert average["bound"] == 0 and average["outside"] == 0


def test_phases_off_the_table_are_bounded_not_averaged(nmos):
    # The small table ends at VSB = 0.4 V.
    sources = np.array([0.2, 0.5])
    average = hand_model.branch_average(nmos, 0.35, 8, 0.6, 0.9, sources)
    inside = float(nmos.at(0.35, 0.4, 0.7, 0.2, fingers=8)["id"])
    edge = float(nmos.at(0.35, 0.1, 0.4, 0.4, fingers=8)["id"])
    assert average["average"] == pytest.approx(inside / 2)
    assert average["bound"] == pytest.approx(edge / 2)
    assert average["outside"] == 0.5


def test_reverse_current_counts_negative(nmos):
    forward = hand_model.branch_average(nmos, 0.35, 2, 0.7, 0.8, 0.1)
    reverse = hand_model.branch_average(nmos, 0.35, 2, 0.7, 0.1, 0.8)
    assert reverse["average"] == pytest.approx(-forward["average"])


def test_phase_past_the_top_of_the_table_fails(nmos):
    with pytest.raises(TableError, match="past the top"):
        hand_model.branch_average(nmos, 0.35, 8, 1.4, 0.9, 0.1)


def test_bias_solves_to_the_replica_current(nmos):
    vb = hand_model.solve_bias(nmos, SHAPE, 4e-6, 0.2, 0.2)
    replica = hand_model.replica_current(nmos, SHAPE, vb, 0.2, 0.2)
    assert replica["average"] == pytest.approx(4e-6, rel=1e-4)
    with pytest.raises(CheckError, match="does not cross"):
        hand_model.solve_bias(nmos, SHAPE, 1.0, 0.2, 0.2)


class ExponentialTable:
    """Ideal weak-inversion device: ID = I0 exp(VGS / (n UT)) exp(-VSB (1 - 1 / n) / UT)."""

    thermal_voltage = 0.025
    slope = 1.25

    def at(self, length, vgs, vds, vsb, fingers):
        current = 1e-6 * math.exp(vgs / (self.slope * self.thermal_voltage)
                                  - vsb * (1 - 1 / self.slope) / self.thermal_voltage)
        gm = current / (self.slope * self.thermal_voltage)
        return {"id": current, "gm": gm, "gmb": gm * (self.slope - 1), "gds": 0.0,
                "n": self.slope, "ic": 0.01}


def test_weak_gain_of_an_ideal_device():
    table = ExponentialTable()
    gain = hand_model.weak_gain(table, SHAPE, 0.6, 1.1, 0.4, 0.01, 1e4, 1.0)
    ekv = gain["gm"] * 1e4 * 0.01 / table.thermal_voltage
    assert gain["source"] * table.thermal_voltage == pytest.approx(1.0)
    assert gain["ekv"] == pytest.approx(ekv)
    assert gain["thesis"] == pytest.approx(ekv / table.slope)
    assert gain["thesis_per_side"] == pytest.approx(ekv / table.slope / 2)
    assert gain["expected"] == pytest.approx(ekv * hand_model.large_lo(0.01 / 0.025))
    assert hand_model.large_lo(0.4) == pytest.approx(1 + 0.4 ** 2 / 8, rel=1e-3)


# decks
BENCH = (bench_runs.BENCHES / "conversion.sp").read_text()
BIAS = ".param lo_cm = 0.4 lo_amp = 0.4\n.param ibias = 4u\n.param settle = 400n\n"


def test_parameter_is_substituted():
    text = bench_runs.substitute(BIAS + BENCH, {"settle": "800n", "ibias": "0.2u"})
    assert bench_runs.deck_parameter(text, "settle") == pytest.approx(800e-9)
    assert bench_runs.deck_parameter(text, "ibias") == pytest.approx(0.2e-6)
    assert bench_runs.deck_parameter(text, "points") == 32768


def test_deck_carries_the_build_bias(tmp_path, corners):
    bias = tmp_path / "bias.spice"
    bias.write_text("* generated\n" + BIAS)
    text = bench_runs.Run("x", "conversion", params=(("lo_amp", "10m"),)).deck(corners, bias=bias)
    lines = text.splitlines()
    assert lines.index("* generated") > lines.index(next(line for line in lines
                                                         if line.startswith(".include")))
    assert bench_runs.deck_parameter(text, "lo_amp") == pytest.approx(0.01)
    with pytest.raises(CheckError, match="bias.spice is missing; make views"):
        bench_runs.Run("x", "conversion").deck(corners, bias=tmp_path / "none" / "bias.spice")


def test_scaled_parameter_follows_the_bias_file(tmp_path, corners):
    bias = tmp_path / "bias.spice"
    bias.write_text(BIAS.replace("400n", "550n"))
    text = bench_runs.Run("x", "conversion", scaled=(("settle", 2),)).deck(corners, bias=bias)
    assert bench_runs.deck_parameter(text, "settle") == pytest.approx(1100e-9)


@pytest.mark.parametrize("bench, short, long", checks.SETTLE_PAIRS, ids=lambda name: name)
def test_settle_runs_double_the_build_settle(corners, bench, short, long):
    runs = {run.name: run for run in checks.RUN_LIST}
    settle = bench_runs.deck_parameter(bench_runs.bias_text(), "settle")
    assert bench_runs.deck_parameter(runs[short].deck(corners), "settle") == pytest.approx(settle)
    assert bench_runs.deck_parameter(runs[long].deck(corners), "settle") == pytest.approx(2 * settle)


def record(folder, start):
    folder.mkdir(parents=True, exist_ok=True)
    text = " time v(ifp)\n" + "".join(f" {start + index * 1e-9:.9e} 0\n" for index in range(3))
    for name in ("low", "high"):
        (folder / f"iip3_{name}.dat").write_text(text)


def test_settled_time_from_the_records(tmp_path, corners):
    results = bench_runs.Results(checks.RUN_LIST, corners, tmp_path)
    record(tmp_path / "iip3_ss_hot", 1.1e-6)
    assert checks.settled_time(results, "iip3_ss_hot") == pytest.approx(1.1e-6)


@pytest.mark.parametrize("change, message", [
    ("missing", "iip3_high.dat is missing"), ("later", "start at different times"),
    ("garbled", "line 3 is not numeric")])
def test_bad_records_fail_the_settled_time(tmp_path, corners, change, message):
    results = bench_runs.Results(checks.RUN_LIST, corners, tmp_path)
    folder = tmp_path / "iip3_ss_hot"
    record(folder, 1.1e-6)
    high = folder / "iip3_high.dat"
    if change == "missing":
        high.unlink()
    elif change == "later":
        record(tmp_path / "other", 1.2e-6)
        high.write_text((tmp_path / "other" / "iip3_high.dat").read_text())
    else:
        high.write_text(high.read_text().replace("1.101", "1.1x1"))
    with pytest.raises(CheckError, match=message):
        checks.settled_time(results, "iip3_ss_hot")


@pytest.mark.parametrize("long_start, passed", [(2.2e-6, True), (1.1e-6, False),
                                                (2.2e-6 * (1 + 1e-6), False)])
def test_iip3_settling_needs_a_doubled_window_start(tmp_path, corners, monkeypatch, long_start,
                                                    passed):
    monkeypatch.setattr(checks, "settle_figures", lambda results, name: {"iip3_dbm": -4.0})
    record(tmp_path / "iip3_ss_hot", 1.1e-6)
    record(tmp_path / "iip3_ss_hot_long", long_start)
    section = checks.check_settling(bench_runs.Results(checks.RUN_LIST, corners, tmp_path))
    judged = [judged for judged in section.judged if judged.check == "5 Settling, iip3"]
    assert [judged.figure for judged in judged] == (["iip3_dbm change"] if passed
                                                    else ["settle", "iip3_dbm change"])
    assert all(judged.passed for judged in judged) is passed


def test_settle_pairs_cover_every_repeatable_bench():
    runs = {run.name: run for run in checks.RUN_LIST}
    benches = {runs[short].bench for _, short, _ in checks.SETTLE_PAIRS}
    assert benches == {"conversion", "bandwidth", "matching", "lo_load", "iip3"}
    assert all(runs[short].corner == runs[long].corner == "ss_hot"
               and runs[long].scaled == checks.LONG and not runs[short].scaled
               for _, short, long in checks.SETTLE_PAIRS)


def test_weak_run_settles_four_times_the_build_settle(corners):
    weak = next(run for run in checks.RUN_LIST if run.name == "weak_gain")
    settle = bench_runs.deck_parameter(bench_runs.bias_text(), "settle")
    assert bench_runs.deck_parameter(weak.deck(corners), "settle") == pytest.approx(4 * settle)


def test_pin_drive():
    # 1.2 V x 2.448 GHz x 2 x 35 fF x 2 x 80 mV
    assert checks.pin_drive(1.2, 2.448e9, (35e-15, 35e-15), 0.08) == pytest.approx(32.90112)


def test_one_tone_alone(corners):
    text = bench_runs.Run("x", "bandwidth", alone=3).deck(corners)
    sources = [line for line in text.splitlines() if line.startswith("vrf")]
    playing = [line for line in sources if "sin(" in line]
    assert len(sources) == 2 * len(checks.post.BANDWIDTH_TONES)
    assert [line.split()[0] for line in playing] == ["vrfp3", "vrfn3"]
    assert "vrfp2 rfp1 rfp2 0" in sources
    with pytest.raises(CheckError, match="RF sources of tone 40"):
        bench_runs.silence(text, 40)


SIZING = {"bias": {"ibias_ua": 4, "ibias_law": "fixed", "lo_common_mode_v": 0.4,
                   "lo_amplitude_v": 0.4, "settle_ns": 400}}
RESISTOR = {"width_um": 2, "length_um": 40, "ohms": 5204.0}


def probe(folder, corners, corner, sizing):
    """Results of one run whose deck is the bias deck of the sizing."""
    (folder / "probe").mkdir()
    (folder / "probe" / "deck.sp").write_text(spice.bias_deck(sizing, "probe"))
    return bench_runs.Results((bench_runs.Run("probe", "conversion", corner),), corners, folder)


@pytest.mark.parametrize("law, corner, current", [
    ("fixed", "ss_hot", 4e-6), ("ptat", "ss_hot", 4e-6 * 358.15 / 300.15),
    ("ptat", "ff_cold", 4e-6 * 233.15 / 300.15)])
def test_reference_current_at_the_corner(tmp_path, corners, law, corner, current):
    sizing = {"bias": SIZING["bias"] | {"ibias_law": law}}
    assert probe(tmp_path, corners, corner, sizing).reference("probe") == pytest.approx(current)


def test_t_over_r_reference_takes_the_rppd_at_the_corner(tmp_path, corners):
    sizing = SIZING | {"bias": SIZING["bias"] | {"ibias_law": "t_over_r"},
                       "reference_resistor": RESISTOR}
    results = probe(tmp_path, corners, "ss_hot", sizing)
    resistor = spice.Resistor(2, 40, 5204.0)
    resistance = spice.measure_resistance(resistor, "wcs", 85, tmp_path / "separate")
    assert results.reference("probe") == pytest.approx(
        4e-6 * 358.15 / 300.15 * 5204 / resistance, rel=1e-9)
    assert results.resistances == {(resistor, "wcs", 85.0): resistance}
    assert (tmp_path / "rppd_wcs_85C" / "rppd.log").is_file()


def test_reference_of_a_deck_without_reference_fails(tmp_path, corners):
    (tmp_path / "probe").mkdir()
    (tmp_path / "probe" / "deck.sp").write_text(BIAS)
    results = bench_runs.Results((bench_runs.Run("probe", "conversion", "tt"),), corners, tmp_path)
    with pytest.raises(CheckError, match="run probe: the deck has no reference subcircuit"):
        results.reference("probe")


@pytest.mark.parametrize("name", ["nothing", "f_rf"])
def test_missing_or_expression_parameter_fails(name):
    with pytest.raises(CheckError, match=f"0 plain .param {name}"):
        bench_runs.substitute(BENCH, {name: "1"})


def test_probes_go_to_the_written_waves():
    text = bench_runs.add_probes(BENCH, ("v(ibias)",))
    written = [line for line in text.splitlines() if line.startswith(("wrdata", "linearize"))]
    assert len(written) == 2 and all(line.endswith("q_rfn v(ibias)") for line in written)
    with pytest.raises(CheckError, match="0 wrdata lines"):
        bench_runs.add_probes(BENCH.replace("wrdata", "print"), ("v(ibias)",))


@pytest.mark.parametrize("run", checks.RUN_LIST, ids=lambda run: run.name)
def test_every_deck_builds(run, corners):
    text = run.deck(corners)
    lines = text.splitlines()
    bench = (bench_runs.BENCHES / f"{run.bench}.sp").read_text().splitlines()
    assert lines[0] == bench[0]
    assert sum(line.startswith(".lib cornerMOSlv.lib") for line in lines) == 1
    assert (".option seed=1" in lines) is (run.seed is not None)
    assert all("_mismatch" in line for line in lines if line.startswith(".lib")) is \
        (run.seed is not None)
    assert sum(line.startswith(".tran") for line in lines) == (0 if run.analysis else 1)
    assert lines[-1] == ".end"


def test_mismatch_header(corners):
    text = bench_runs.header(corners["ss_hot"], seed=3)
    assert text.splitlines()[:4] == [".option seed=3", ".lib cornerMOSlv.lib mos_ss_mismatch",
                                     ".lib cornerRES.lib res_wcs_mismatch",
                                     ".lib cornerCAP.lib cap_wcs_mismatch"]
    assert ".temp 85" in text and "rf_amp=10m" in text


# a failed or garbled run never passes
def test_failed_run_fails_its_check(tmp_path, corners):
    results = bench_runs.Results(checks.RUN_LIST, corners, tmp_path)
    results.failures["conversion_tt_small"] = "ngspice exited with status 1"
    section = checks.check_rf_amp(results)
    assert [judged.passed for judged in section.judged] == [False]


def test_garbled_waves_fail_the_check(tmp_path, corners):
    names = " ".join(checks.post.WAVES + checks.post.RF_WAVES)
    for name in ("conversion_tt", "conversion_tt_small"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "conversion.dat").write_text(f" time {names}\n 0 1 1\n")
    results = bench_runs.Results(checks.RUN_LIST, corners, tmp_path)
    section = checks.check_rf_amp(results)
    assert [judged.passed for judged in section.judged] == [False]
    assert "fields" in section.body[0]


def test_missing_outputs_fail_every_check(tmp_path, corners):
    results = bench_runs.Results(checks.RUN_LIST, corners, tmp_path)
    sections = [checks.check_weak_gain(results, CASES), checks.check_rf_amp(results),
                checks.check_bandwidth(results), checks.check_supply(results, CASES),
                checks.check_settling(results), checks.check_intermodulation(results),
                checks.check_lo_drive(results), checks.check_rf_input(results)]
    assert all(section.judged and not any(judged.passed for judged in section.judged)
               for section in sections)
    assert checks.verdict(sections, {}).startswith("bench checks: 15 missed")


def test_verdict():
    passed = judgement.Section("x", judged=[judgement.Judged("1", "cg", "1", "1", "10 %", True)])
    assert checks.verdict([passed], {}) == "bench checks: pass"
    assert checks.verdict([passed], {"weak_gain": "timeout"}) == \
        "bench checks: 1 runs failed: weak_gain"


# RF input
@pytest.mark.parametrize("first, second", [(40.0, 60.0), (60.0, 40.0)])
@pytest.mark.parametrize("transient, passed", [(50.0, True), (40.0, True), (60.0, True),
                                               (39.99, False), (60.01, False)])
def test_rf_input_between_a_wide_pair(first, second, transient, passed):
    # 40 and 60 fF lie 40 % of their mean apart, so 39.99 fF misses though it is within 20 %.
    assert checks.bracket(transient, first, second) == (
        (True, "between") if passed else (False, "outside the pair"))


@pytest.mark.parametrize("first, second", [(48.0, 52.0), (52.0, 48.0)])
@pytest.mark.parametrize("transient, passed", [(59.99, True), (40.01, True), (60.01, False),
                                               (39.99, False)])
def test_rf_input_near_a_close_pair(first, second, transient, passed):
    passed_now, how = checks.bracket(transient, first, second)
    assert passed_now is passed
    assert how == ("within 20 % of the mean of a close pair" if passed
                   else "past 20 % of the mean of a close pair")


def test_rf_input_close_is_within_the_share():
    # 45 and 55 fF are exactly 20 % of their mean apart, so 56 fF passes; 44.9 and 55.1 are not.
    assert checks.bracket(56.0, 45.0, 55.0) == (True, "within 20 % of the mean of a close pair")
    assert checks.bracket(56.0, 44.9, 55.1) == (False, "outside the pair")


@pytest.mark.parametrize("values", [(math.nan, 45.0, 55.0), (50.0, math.inf, 55.0),
                                    (-50.0, -55.0, -45.0), (0.0, 0.0, 0.0), (50.0, 0.0, 55.0)])
def test_rf_input_bad_figures_miss(values):
    assert checks.bracket(*values) == (False, "not comparable")


FROZEN = """trough_vb = 2.362100e-01
trough_lop = 0.000000e+00
trough_lon = 0.000000e+00
trough_rfp = 5.529812e-14
trough_rfn = 5.529812e-14
crest_vb = 2.362100e-01
crest_lop = 1.600000e-01
crest_lon = 1.600000e-01
crest_rfp = 4.592801e-14
crest_rfn = 4.592801e-14
"""


def frozen_run(folder, log, vb="0.23621"):
    (folder / "rf_pin_ac").mkdir()
    (folder / "rf_pin_ac" / "ngspice.log").write_text(log)
    (folder / "rf_pin_ac" / "deck.sp").write_text(f".param lo_cm = 0.08 lo_amp = 0.08\n"
                                                  f".param vb_running = {vb}\n")
    run = bench_runs.Run("rf_pin_ac", "conversion", analysis="rf_pin_ac.sp")
    return bench_runs.Results((run,), {}, folder)


def test_frozen_points_read(tmp_path):
    points = checks.frozen_points(frozen_run(tmp_path, FROZEN), "rf_pin_ac")
    assert points["trough"]["rfp"] == pytest.approx(55.29812e-15, rel=1e-9)
    assert points["crest"]["rfn"] == pytest.approx(45.92801e-15, rel=1e-9)


@pytest.mark.parametrize("log, vb, message", [
    (FROZEN.replace("trough_lon = 0.000000e+00", "trough_lon = 1.600000e-01"), "0.23621",
     "LON sits at 0.1600 V at the trough, not 0.0000 V"),
    (FROZEN, "0.25", "VB sits at 0.2362 V at the trough, not 0.2500 V"),
    (FROZEN.replace("crest_rfn = 4.592801e-14\n", ""), "0.23621", "no value of crest_rfn"),
    (FROZEN.replace("4.592801e-14", "4.59x"), "0.23621", "unparsed line")])
def test_frozen_points_off_or_garbled_fail(tmp_path, log, vb, message):
    with pytest.raises(CheckError, match=message):
        checks.frozen_points(frozen_run(tmp_path, log, vb), "rf_pin_ac")


def test_pin_ac_runs_need_the_running_vb(tmp_path, corners):
    results = bench_runs.Results(checks.RUN_LIST + checks.EXTRACTED_RUNS, corners, tmp_path)
    results.failures["conversion_tt_extracted"] = "ngspice exited with status 1"
    folder = tmp_path / "conversion_tt"
    folder.mkdir()
    names = checks.post.WAVES + (checks.BIAS,)
    rows = "".join(f" {index * 1e-9:.3e} 1.1 1.1 -6e-6 0.25\n" for index in range(5))
    (folder / "conversion.dat").write_text(f" time {' '.join(names)}\n{rows}")
    runs, failures = checks.pin_ac_runs(results)
    assert [run.name for run in runs] == ["rf_pin_ac"]
    assert runs[0].defines == (("vb_running", "0.25"),) and not runs[0].extracted
    assert list(failures) == ["rf_pin_ac_extracted"]
    assert "no running VB from conversion_tt_extracted" in failures["rf_pin_ac_extracted"]


def test_pin_ac_deck_holds_vb_and_freezes_the_lo(corners):
    run = bench_runs.Run("rf_pin_ac", "conversion", analysis="rf_pin_ac.sp",
                         defines=(("vb_running", "0.25"),))
    lines = run.deck(corners).splitlines()
    assert ".param vb_running = 0.25" in lines and "vhold ibias 0 {vb_running}" in lines
    assert lines.index(".param vb_running = 0.25") < lines.index("vhold ibias 0 {vb_running}")
    assert not any(line.startswith(".tran") for line in lines)
    for point in checks.RF_POINTS:
        assert f"alter @vlop[dc] = lo_{point}" in lines and f"alter @vlon[dc] = lo_{point}" in lines
    printed = " ".join(line for line in lines if line.startswith("print"))
    assert all(name in printed.split() for name in checks.RF_PRINTED)


def test_extracted_deck_needs_the_netlist(tmp_path, corners, monkeypatch):
    netlist = tmp_path / "mixer.spice"
    monkeypatch.setattr(bench_runs, "EXTRACTED", netlist)
    run = checks.EXTRACTED_RUNS[0]
    with pytest.raises(CheckError, match="mixer.spice is missing; signoff extract"):
        run.deck(corners)
    netlist.write_text("* extracted\n")
    assert f".include {netlist.resolve()}" in run.deck(corners).splitlines()
