import math
import tomllib
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from ninversionsizer import spice
from ninversionsizer.mixer import description as mixer, sizing

TARGETS = sizing.TARGETS


def summary_rows(**changes):
    """One candidate exactly at every target, with the named figures changed."""
    row = dict(TARGETS)
    row.update(changes)
    return pd.DataFrame([row])


# targets
@pytest.mark.parametrize("name, past", [
    ("gain_db", 5.11), ("bandwidth_mhz", 12.99), ("supply_ua", 10.01), ("lo_drive_uw", 40.01),
    ("lo_line_uw", 28.01), ("rf_pin_ff", 100.01), ("settle_ns", 550.01), ("offset_mv", 3.91),
    ("feedthrough_dbc", -45.99),
])
def test_candidate_just_past_a_target_is_refused(name, past):
    with pytest.raises(sizing.SizingError, match=name):
        sizing.choose(summary_rows(**{name: past}))


def test_candidate_at_every_target_is_chosen():
    chosen, smallest = sizing.choose(summary_rows())
    assert chosen == 0
    assert smallest[0] == pytest.approx(0, abs=1e-9)


def test_gain_target_adds_the_extraction_loss_and_half_a_decibel():
    assert TARGETS["gain_db"] == pytest.approx(4.0 + sizing.EXTRACTION_LOSS_DB + 0.5)


def test_largest_smallest_margin_wins_in_both_orders():
    tight = dict(TARGETS, gain_db=5.5, supply_ua=9.9)
    loose = dict(TARGETS, gain_db=6.0, supply_ua=9.0, offset_mv=3.5, lo_drive_uw=35,
                 lo_line_uw=25, rf_pin_ff=80, settle_ns=500, bandwidth_mhz=14,
                 feedthrough_dbc=-47)
    assert sizing.choose(pd.DataFrame([tight, loose]))[0] == 1
    assert sizing.choose(pd.DataFrame([loose, tight]))[0] == 0


def test_infeasible_specification_names_the_row():
    frame = pd.concat([summary_rows(gain_db=3.0), summary_rows(gain_db=4.12)], ignore_index=True)
    with pytest.raises(sizing.SizingError, match=r"gain_db \(best margin -1.00 dB\)"):
        sizing.choose(frame)


def test_rows_unmet_together_are_named():
    frame = pd.concat([summary_rows(gain_db=5.0), summary_rows(supply_ua=11.0)],
                      ignore_index=True)
    with pytest.raises(sizing.SizingError, match="every target at once"):
        sizing.choose(frame)


def test_candidate_off_the_grid_is_never_chosen():
    with pytest.raises(sizing.SizingError, match="grids"):
        sizing.choose(summary_rows(gain_db=np.nan))


def test_candidate_table_without_a_target_column_fails():
    with pytest.raises(sizing.SizingError, match="lacks offset_mv"):
        sizing.choose(summary_rows().drop(columns=["offset_mv"]))


# worst corner
def offset_rows(*rows):
    """Candidates at every hard target but the LO drive, as (offset, drive with wiring, drive of
    the devices alone); the LO line is the drive with wiring scaled to its target."""
    scale = TARGETS["lo_line_uw"] / TARGETS["lo_drive_uw"]
    return pd.DataFrame([dict(TARGETS, offset_mv=offset, feedthrough_dbc=-40.0, lo_drive_uw=total,
                              lo_line_uw=total * scale, rf_pin_ff=50.0,
                              lo_drive_devices_uw=devices)
                         for offset, total, devices in rows])


@pytest.mark.parametrize("rows, expected", [
    (((4.5, 40.0, 30.0), (4.2, 40.01, 30.0)), 0),
    (((4.2, 40.01, 30.0), (4.5, 40.0, 30.0)), 1),
    (((4.5, 39.0, 30.0), (4.2, 38.0, 30.0)), 1),
    (((4.2, 38.0, 30.0), (4.5, 39.0, 30.0)), 0),
])
def test_least_offset_within_the_drive_with_wiring(rows, expected):
    assert sizing.least_offset(offset_rows(*rows), margin=1.0) == expected


@pytest.mark.parametrize("drive, expected", [(38.09, 1), (38.10, 0)])
def test_least_offset_keeps_the_drive_margin(drive, expected):
    summary = offset_rows((4.5, 30.0, 20.0), (4.2, drive, 20.0))
    assert sizing.least_offset(summary) == expected


def test_least_offset_without_a_feasible_drive_names_the_row():
    with pytest.raises(sizing.SizingError, match="lo_drive_uw"):
        sizing.least_offset(offset_rows((4.5, 40.01, 30.0)), margin=1.0)


@pytest.mark.parametrize("rows, expected", [
    (((4.5, 45.0, 30.0), (5.0, 44.0, 30.0)), 1),
    (((5.0, 44.0, 30.0), (4.5, 45.0, 30.0)), 0),
])
def test_least_drive_in_both_orders(rows, expected):
    assert sizing.least_drive(offset_rows(*rows)) == expected


def test_least_drive_never_takes_a_candidate_short_of_gain():
    summary = offset_rows((4.5, 45.0, 30.0), (5.0, 41.0, 30.0))
    summary.loc[1, "gain_db"] = 5.11
    assert sizing.least_drive(summary) == 0
    summary.loc[0, "gain_db"] = 5.11
    with pytest.raises(sizing.SizingError, match="gain, bandwidth, current and RF pin"):
        sizing.least_drive(summary)


def test_least_offset_of_a_missing_column_fails():
    with pytest.raises(sizing.SizingError, match="lacks lo_line_uw"):
        sizing.least_offset(offset_rows((4.5, 40.0, 30.0)).drop(columns="lo_line_uw"))


@pytest.mark.parametrize("sense, expected, corner", [("min", 4.0, "b"), ("max", 9.0, "a")])
def test_worst_corner_in_both_orders(sense, expected, corner):
    forward = pd.DataFrame({"a": [9.0], "b": [4.0]})
    backward = pd.DataFrame({"b": [4.0], "a": [9.0]})
    for values in (forward, backward):
        worst, where = sizing.worst_corner(values, sense)
        assert worst[0] == expected
        assert where[0] == corner


def test_worst_corner_of_a_row_with_a_gap_is_a_gap():
    worst, _ = sizing.worst_corner(pd.DataFrame({"a": [1.0], "b": [np.nan]}), "min")
    assert np.isnan(worst[0])


def test_worst_corner_refuses_an_unknown_sense():
    with pytest.raises(sizing.SizingError, match="neither"):
        sizing.worst_corner(pd.DataFrame({"a": [1.0]}), "mean")


# corners and bias
def test_sizing_corners():
    names = [corner.name for corner in sizing.sizing_corners()]
    assert names[:sizing.BINDING] == ["tt", "ss_hot", "ff_cold"]
    assert len(names) == 14
    assert {"ff_cold_1v32", "ss_hot_1v08", "ff_hot_1v08"} <= set(names)


def test_bias_laws():
    assert sizing.bias_current(1.0, 85, "ptat") == pytest.approx(358.15 / 300.15)
    assert sizing.bias_current(1.0, -40, "ptat") == pytest.approx(233.15 / 300.15)
    assert sizing.bias_current(1.0, 85, "fixed") == 1.0
    assert sizing.bias_current(1.0, 85, "t_over_r", 0.9) == pytest.approx(0.9 * 358.15 / 300.15)


def test_bias_laws_row_by_row():
    laws = np.array(["t_over_r", "fixed", "ptat"])
    assert sizing.bias_current(np.ones(3), 27, laws, 0.5) == pytest.approx([0.5, 1.0, 1.0])


def test_unknown_bias_law_fails():
    with pytest.raises(sizing.SizingError, match="none of"):
        sizing.bias_current(1.0, 27, "nokit")


def test_least_offset_holds_the_lo_line_at_the_binding_corners():
    summary = offset_rows((4.5, 30.0, 20.0), (4.2, 30.0, 20.0))
    summary.loc[1, "lo_line_uw"] = 28.01
    assert sizing.least_offset(summary, margin=1.0) == 0
    summary.loc[0, "lo_line_uw"] = 28.01
    with pytest.raises(sizing.SizingError, match="lo_line_uw"):
        sizing.least_offset(summary, margin=1.0)


@pytest.mark.parametrize("rf_pin, expected", [(95.23, 1), (95.24, 0)])
def test_least_offset_keeps_the_rf_pin_margin(rf_pin, expected):
    summary = offset_rows((4.5, 30.0, 20.0), (4.2, 30.0, 20.0))
    summary.loc[1, "rf_pin_ff"] = rf_pin
    assert sizing.least_offset(summary) == expected


def test_settling_rounds_up_to_50_ns():
    assert sizing.settle_time(20e-9) == 150
    assert sizing.settle_time(25e-9) == 150
    assert sizing.settle_time(25.1e-9) == 200


# cycle arithmetic
def test_pin_charge_of_a_fixed_capacitor():
    angle = sizing.phases()
    charge = sizing.pin_charge(np.full(angle.shape, 10e-15), 0.1, angle)
    assert charge == pytest.approx(2 * 0.1 * 10e-15, rel=1e-3)


def test_fundamental_of_a_cosine():
    angle = sizing.phases()
    assert sizing.fundamental(3 + 2 * np.cos(angle), angle) == pytest.approx(2)


class KneeTable:
    """Drain current piecewise linear in L with a knot at 0.5 um, every other quantity zero."""

    axes = {"vds_v": np.array([0.005, 1.2]), "vsb_v": np.array([0.0, 0.6])}

    def __init__(self, below, above):
        self.below, self.above = below, above

    def channel(self, length, gate, drain, source, fingers=1):
        shape = np.broadcast(length, gate, drain, source).shape
        step = length - 0.5
        current = 1e-6 + np.where(step < 0, self.below * step, self.above * step)
        values = {name: np.zeros(shape) for name in ("gm", "gds", "cdd", "cgg", "css", "cjd", "cjs")}
        values["id"] = np.broadcast_to(current, shape).astype(float)
        return values


class JunctionTable:
    """Junctions that grow with the bias given as VSB, so the test sees which voltage was used."""

    axes = {"vds_v": np.array([0.005, 1.2]), "vsb_v": np.array([0.0, 0.6])}

    def channel(self, length, gate, drain, source, fingers=1):
        bias = np.asarray(source, dtype=float)
        return {"cjd": 0.5e-15 * (1 + bias), "cjs": 1e-15 * (1 + bias)}


def test_lo_terminal_takes_the_middle_junction_at_the_lo_voltage():
    values = {"css": np.array(3e-15), "cjs": np.array(1e-15)}
    capacitance = sizing.lo_capacitance(JunctionTable(), 0.5, values, 0.2)
    assert capacitance == pytest.approx(2e-15 + 0.5e-15 * 1.2)


def test_junction_above_the_vsb_axis_is_read_at_its_top():
    assert sizing.junction(JunctionTable(), 0.5, 1.05, "cjs") == pytest.approx(1.6e-15)


@pytest.mark.parametrize("below, above", [(-4e-6, -1e-6), (-1e-6, -4e-6)])
def test_length_slope_at_a_table_knot_is_the_mean_of_both_segments(below, above):
    angle = sizing.phases()
    cycle = sizing.switch_cycle(KneeTable(below, above), 0.5, 0.08, 0.24, 1.0, angle)
    assert cycle["slope"] == pytest.approx((below + above) / 2)


# passives
PASSIVES_PRINTED = "\n".join(
    [f"r{index}_{length} = {260 * length / width + 70 / width:.6e}"
     for index, width in enumerate(sizing.LOAD_WIDTHS) for length in sizing.RPPD_LENGTHS]
    + [f"s{index}_{length} = {1e-16 * length * width:.6e}"
       for index, width in enumerate(sizing.LOAD_WIDTHS) for length in sizing.RPPD_LENGTHS]
    + [f"c{side} = {1.5e-15 * side ** 2 + 4e-17 * 4 * side:.6e}" for side in sizing.CMIM_SIDES])


def test_passives_are_fitted_from_the_printed_values():
    passive = sizing.read_passives(PASSIVES_PRINTED, "test")
    assert passive.resistance(2.0, 50.0, 3) == pytest.approx(3 * (130 * 50 + 35))
    assert passive.cmim_area == pytest.approx(1.5e-15)
    assert passive.cmim_edge == pytest.approx(4e-17)
    assert passive.substrate_capacitance(1.0, 30.0, 2) == pytest.approx(2 * 30e-16)


def test_cmim_of_a_rectangle():
    passive = sizing.read_passives(PASSIVES_PRINTED, "test")
    assert passive.cmim(32.0, 16.0) == pytest.approx(1.5e-15 * 512 + 4e-17 * 96)
    assert passive.cmim(16.0) == pytest.approx(passive.cmim(16.0, 16.0))


@pytest.mark.parametrize("units, fingers, replica, share", [
    (4, 2, 2, 1.0), (6, 2, 2, 15 / 11), (4, 4, 2, 2.0), (4, 2, 4, 2.0),
])
def test_lo_wiring_follows_the_row(units, fingers, replica, share):
    assert sizing.lo_wiring(units, fingers, replica) == pytest.approx(sizing.LO_WIRING * share)


def test_cmim_side_inverts_the_capacitance():
    passive = sizing.read_passives(PASSIVES_PRINTED, "test")
    side = passive.cmim_side(passive.cmim(12.0))
    assert side == pytest.approx(12.0, abs=sizing.GRID)
    assert passive.cmim_side(passive.cmim(2.0)) == 0.0


def test_garbled_passives_fail():
    garbled = PASSIVES_PRINTED.replace("c20 = ", "c20 = x")
    with pytest.raises(sizing.SizingError, match="c20"):
        sizing.read_passives(garbled, "test")


def test_missing_passive_value_fails():
    missing = "\n".join(line for line in PASSIVES_PRINTED.splitlines() if not line.startswith("c10"))
    with pytest.raises(sizing.SizingError, match="c10"):
        sizing.read_passives(missing, "test")


# tables and sizing file
def test_missing_tables_fail_with_the_path(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.build_model(sizing.sizing_corners()[:1], tmp_path / "runs", tmp_path / "tables")


def test_garbled_table_fails(tmp_path):
    name = sizing.lookup.file_name(sizing.DEVICE, "mos_tt", 27)
    (tmp_path / name).write_bytes(b"not a table")
    with pytest.raises(sizing.SizingError, match="garbled"):
        sizing.build_model(sizing.sizing_corners()[:1], tmp_path / "runs", tmp_path)


POINT = {"length": 0.5, "fingers": 2, "units": 4, "replica_fingers": 2, "load_width": 2.0,
         "segment_length": 41.5, "segments": 4, "if_side": 9.5, "ibias_ua": 0.6,
         "amplitude": 0.1, "law": "ptat", "coupling_width": 32.0}


def test_sizing_file_is_marked_generated_and_reads_back(tmp_path):
    text = sizing.sizing_text(POINT, 150.0, "make size")
    assert text.splitlines()[0].startswith("# Generated by make size")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    loaded = mixer.load_sizing(path)
    mixer.check_sizing(loaded)
    assert spice.read_bias(loaded).law == "ptat"
    assert loaded["coupling"] == {"width_um": 32.0, "length_um": sizing.COUPLING_LENGTH}
    assert loaded["if_capacitor"]["side_um"] == 9.5
    assert loaded["bias"]["lo_common_mode_v"] - loaded["bias"]["lo_amplitude_v"] >= 0


def test_sizing_file_of_the_t_over_r_law_names_its_resistor():
    loaded = tomllib.loads(sizing.sizing_text(dict(POINT, law="t_over_r"), 150.0, "make size",
                                              5203.99))
    bias = spice.read_bias(loaded)
    assert bias.law == "t_over_r"
    assert bias.resistor.ohms == 5203.99
    assert bias.resistor.width_um == sizing.REFERENCE_RESISTOR["width_um"]


def test_sizing_file_of_the_t_over_r_law_needs_the_resistor():
    with pytest.raises(sizing.SizingError, match="reference resistor"):
        sizing.sizing_text(dict(POINT, law="t_over_r"), 150.0, "make size")


def test_sizing_file_without_if_capacitor():
    text = sizing.sizing_text(dict(POINT, if_side=0.0), 150.0, "make size")
    assert "if_capacitor" not in tomllib.loads(text)


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[quad\nlength_um = ")
    with pytest.raises(mixer.DescriptionError, match="garbled"):
        mixer.load_sizing(path)


# figure 5.7
def curve(gains):
    return pd.DataFrame({"load_ohms": np.arange(len(gains)) + 1.0, "gain_db": gains})


@pytest.mark.parametrize("gains, expected", [
    ([1.0, 3.0, 2.0], 2.0), ([2.0, 3.0, 1.0], 2.0), ([1.0, 2.0, 3.0], None), ([3.0, 2.0, 1.0], None),
    ([1.0, 3.0, np.nan], None), ([np.nan, np.nan], None),
])
def test_optimum_is_an_interior_peak(gains, expected):
    peak = sizing.optimum(curve(gains))
    assert (peak is None) if expected is None else peak["load_ohms"] == expected


def test_optima_text_names_a_curve_without_a_peak():
    by_load = pd.concat([curve([1.0, 3.0, 2.0]).assign(width_um=8.0),
                         curve([1.0, 2.0, 3.0]).assign(width_um=16.0)])
    text = sizing.optima_text(by_load)
    assert "8 um at 0 kOhm" in text and "16 um has no interior peak" in text


# brute-force timing
def test_timing_asks_for_a_run():
    with pytest.raises(sizing.SizingError, match="time nothing"):
        sizing.time_transients({"summary": pd.DataFrame()}, 0, Path("unused"))


def test_timing_needs_enough_candidates():
    study = {"summary": pd.DataFrame({"tt_gain_db": [7.0, math.nan]})}
    with pytest.raises(sizing.SizingError, match="1 candidates on its grids"):
        sizing.time_transients(study, 2, Path("unused"))


# VB settling
def test_vb_time_constant_of_a_constant_slope():
    passive = sizing.read_passives(PASSIVES_PRINTED, "test")
    corner = sizing.sizing_corners()[0]
    slope = np.full((1, 1, len(sizing.VB_GRID)), 2e-6)
    model = {"replica_slope": {corner.table: slope}, "passives": {corner.name: passive}}
    frame = pd.DataFrame({"length_index": [0, 0], "amplitude_index": [0, 0],
                          "replica_fingers": [2, 4]})
    coupling = np.array([1e-12, 1e-12])
    tau = sizing.vb_tau(model, corner, frame, np.array([0.2, 0.2]), coupling)
    expected = (passive.cmim(sizing.DECOUPLING_SIDE) + 2e-12) / (2 * np.array([2, 4]) * 2e-6)
    assert tau == pytest.approx(expected)
