import math
from dataclasses import replace

import pytest

from ninversionsizer.tables import lookup, proof
from ninversionsizer.tables.proof import Point, ProofError

CASES = lookup.Path(__file__).parent / "cases" / "tables"
DECK = {"id": 1e-6, "gm": 2e-5, "cgs": 1e-14}


def tool_at(percent, quantity="id"):
    values = dict(DECK)
    values[quantity] = DECK[quantity] * (1 + percent / 100)
    return values


# limit
@pytest.mark.parametrize("quantity", proof.QUANTITIES)
@pytest.mark.parametrize("percent, miss", [(9.9, False), (-9.9, False), (10.1, True), (-10.1, True)])
def test_limit_in_both_signs(quantity, percent, miss):
    errors, result = proof.judge(tool_at(percent, quantity), DECK)
    assert errors[quantity] == pytest.approx(percent)
    assert result is miss


def test_value_that_is_not_finite_misses():
    assert proof.missed({"id": math.nan, "gm": 0.0, "cgs": 0.0})


def test_verdict():
    assert proof.verdict(0, 0) == "proof: pass"
    assert proof.verdict(3, 0) == "proof: 3 of 10 points missed"
    assert "failed to run" in proof.verdict(0, 1)
    assert proof.verdict(2, 0, channel=(1, 0)) == ("proof: 2 of 10 points missed, 1 of 2 low and "
                                                   "reversed VDS points missed")
    assert proof.verdict(0, 0, channel=(0, 1)).endswith("VDS points failed to run")


# deck output
GOOD = "Circuit: proof point 1\nid = 1.000000e-06\ngm = 2.000000e-05\ncgs = 1.000000e-14\n"


def test_output_is_read():
    assert proof.read_output(GOOD, "deck") == DECK


@pytest.mark.parametrize("text, message", [
    ("", "no value of id, gm, cgs"),
    ("id = 1e-6\ngm = 2e-5\n", "no value of cgs"),
    (GOOD + "gm = 3e-5\n", "gm is printed twice"),
    (GOOD.replace("2.000000e-05", "2.0e-05x"), "unparsed line"),
    (GOOD.replace("1.000000e-14", "-1e-14"), "not a positive value"),
    (GOOD.replace("1.000000e-06", "nan"), "not a positive value"),
    (GOOD + "Error: no such vector cgs\n", "Error: no such vector"),
])
def test_bad_output_fails(text, message):
    with pytest.raises(ProofError, match=message):
        proof.read_output(text, "deck")


def test_failed_run_fails():
    with pytest.raises(ProofError, match="exited with status 1"):
        proof.judge_run(1, GOOD, "deck")


# points
def test_points_of_the_proof_are_sound():
    proof.check_points(proof.POINTS)


@pytest.mark.parametrize("change, message", [
    ({"vgs": 0.21}, "vgs_v 0.21 lies on a grid line"),
    ({"vgs": 0.2005}, "vgs_v 0.2005 lies on a grid line"),
    ({"vds": 0.6}, "vds_v 0.6 lies on a grid line"),
    ({"vsb": 0.0}, "vsb_v 0 lies on a grid line"),
    ({"length": 0.35}, "length_um 0.35 lies on a grid line"),
    ({"length": 5.5}, "length_um 5.5 is outside the table"),
    ({"vds": 0.002}, "vds_v 0.002 is outside the table"),
    ({"device": "nokit_nmos"}, "has no table"),
    ({"temperature": 30}, "temperature 30 C has no table"),
    ({"fingers": 0}, "fingers 0"),
])
def test_bad_point_is_refused(change, message):
    with pytest.raises(ProofError, match=message):
        proof.check_points((replace(proof.POINTS[0], **change),) + proof.POINTS[1:])


def test_point_inside_its_cell_passes():
    assert proof.point_problems(Point("sg13_lv_nmos", "mos_tt", 27, 0.42, 3, 0.205, 0.65, 0.1)) == []


def test_set_of_points_is_checked():
    with pytest.raises(ProofError, match="9 points, not 10"):
        proof.check_points(proof.POINTS[:9])
    with pytest.raises(ProofError, match="two points are the same"):
        proof.check_points(proof.POINTS[:9] + proof.POINTS[:1])
    nmos_only = tuple(replace(point, device="sg13_lv_nmos") for point in proof.POINTS)
    with pytest.raises(ProofError, match="0 PMOS points"):
        proof.check_points(nmos_only)


@pytest.mark.parametrize("ics, message", [
    ([0.05] * 2 + [1.0] * 8, "2 points in weak inversion"),
    ([0.05] * 8 + [20.0] * 2, "0 points in moderate inversion"),
])
def test_regions_are_counted(ics, message):
    with pytest.raises(ProofError, match=message):
        proof.check_regions(ics)
    proof.check_regions([0.05] * 3 + [0.1, 10.0, 3.0] + [20.0] * 4)


# devices told apart
def test_widest_difference_in_both_orders():
    small = [dict(DECK), dict(DECK)]
    large = [tool_at(5), tool_at(30, "gm")]
    assert proof.widest_difference(small, large)[:2] == (2, "gm")
    assert proof.widest_difference(large[::-1], small[::-1])[:2] == (1, "gm")


def test_devices_too_close_fail():
    with pytest.raises(ProofError, match="cannot tell the devices apart"):
        proof.widest_difference([dict(DECK)], [tool_at(9.9)])


# deck itself
def test_deck_steps_the_gate_by_the_gm_step():
    nmos = proof.deck(proof.POINTS[0], 1)
    assert "alter vgate dc = 0.208" in nmos and "alter vgate dc = 0.206" in nmos
    pmos = proof.deck(proof.POINTS[5], 6)
    assert "vgate g 0 -0.443" in pmos and "vbulk b 0 0.07" in pmos and "vdrain d 0 -0.75" in pmos
    assert "ng=5" in pmos and "w=10u" in pmos


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(ProofError):
        proof.simulate("broken deck\nxdevice a b c d nokit_nmos\n.end\n", tmp_path)


# Cgg of the table under a gate drive
@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_cgg_against_gate_drive(device, tmp_path):
    table = lookup.load(device, "mos_tt", 27, CASES)
    sign = 1 if device == "sg13_lv_nmos" else -1
    deck = "\n".join([
        f"Cgg of {device} under gate drive",
        ".lib cornerMOSlv.lib mos_tt",
        ".temp 27",
        f"vdrain d 0 {0.6 * sign}",
        f"vgate g 0 dc {0.5 * sign} ac 1",
        "xdevice d g 0 0 " + device + " w=8u l=0.25u ng=4",
        ".control",
        "ac lin 1 1e6 1e6",
        "let cgg = -imag(i(vgate)) / (2 * pi * 1e6)",
        "print cgg",
        ".endc",
        ".end", ""])
    measured = proof.simulate(deck, tmp_path, names=("cgg",))["cgg"]
    stored = float(table.at(0.25, 0.5, 0.6, 0.0)["cgg"])
    assert stored == pytest.approx(measured, rel=0.05)


# low and reversed VDS
def test_channel_points_are_sound():
    proof.check_channel_points(proof.CHANNEL_POINTS)
    low, reversed_ = proof.CHANNEL_POINTS
    assert 0 < low.vds < 0.05 and reversed_.vds < 0


def test_reversed_point_is_checked_as_the_table_sees_it():
    point = proof.swapped(proof.CHANNEL_POINTS[1])
    assert (point.vgs, point.vds, point.vsb) == pytest.approx((0.327, 0.072, 0.298))
    on_line = replace(proof.CHANNEL_POINTS[1], vgs=0.258)
    with pytest.raises(ProofError, match="point 12: vgs_v 0.33 lies on a grid line"):
        proof.check_channel_points((proof.CHANNEL_POINTS[0], on_line))
    past = replace(proof.CHANNEL_POINTS[1], vsb=0.05)
    with pytest.raises(ProofError, match="vsb_v -0.022 is outside the table"):
        proof.check_channel_points((proof.CHANNEL_POINTS[0], past))


def test_channel_points_need_both_kinds():
    forward = replace(proof.CHANNEL_POINTS[1], vds=0.072)
    with pytest.raises(ProofError, match="no channel point has a negative VDS"):
        proof.check_channel_points((proof.CHANNEL_POINTS[0], forward))
    with pytest.raises(ProofError, match="no channel point has VDS under 50 mV"):
        proof.check_channel_points((forward, proof.CHANNEL_POINTS[1]))


def test_channel_deck_reads_the_source_node():
    text = proof.deck(proof.CHANNEL_POINTS[1], 12, "css")
    assert "vdrain d 0 -0.072" in text and "print css" in text and "print cgs" not in text


def test_channel_values_are_magnitudes():
    table = lookup.load("sg13_lv_nmos", "mos_tt", 27, CASES)
    point = Point("sg13_lv_nmos", "mos_tt", 27, 0.3, 4, 0.3, -0.1, 0.3)
    values = proof.channel_values(table, point)
    direct = table.channel(0.3, 0.3, -0.1, 0.3)
    assert values["id"] == pytest.approx(-float(direct["id"])) and values["id"] > 0
    assert values["gm"] == pytest.approx(-float(direct["gm"])) and values["gm"] > 0
    assert values["css"] == pytest.approx(float(direct["css"]))
