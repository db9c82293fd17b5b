import numpy as np
import pytest

from ninversionsizer.lna import sizing

CORNER = sizing.Corner("tt", "tt", 27.0, 1.2, "typ", "typ",
                       {"cload": "100f", "c_pad": "250f", "l_bond": "3n", "q_bond": "30",
                        "q_match": "400", "q_cap": "76", "f_rf": "2.45g", "f_low": "2.4g",
                        "f_high": "2.4835g"})


def port_of(load_abcd, frequency):
    band = np.linspace(2.4e9, 2.4835e9, sizing.BAND_POINTS)
    frequencies = np.concatenate([frequency, band, [2.45e9]])
    return {"frequency": frequencies, "abcd": load_abcd(frequencies), "idd_ua": 38.0,
            "band": slice(len(frequency), len(frequency) + len(band))}


def parallel_rc(resistance, capacitance):
    """A shunt load behind a unit through-connection, as the block's input looks."""
    def abcd(frequency):
        admittance = 1 / resistance + 2j * np.pi * frequency * capacitance
        return sizing.shunt(admittance) @ sizing.series(np.full_like(admittance, 1e-3))
    return abcd


def test_engineering_values():
    assert sizing.engineering("2.45g") == pytest.approx(2.45e9)
    assert sizing.engineering("250f") == pytest.approx(250e-15)
    assert sizing.engineering("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        sizing.engineering("two")


def test_match_gives_a_deep_null_at_f_rf():
    port = port_of(parallel_rc(4200.0, 60e-15), np.linspace(0.1e9, 10e9, 100))
    capacitor, inductor = sizing.match(port, CORNER)
    t = sizing.network_abcd(port["frequency"], capacitor, inductor, CORNER) @ port["abcd"]
    impedance = t[-1, 0, 0] / t[-1, 1, 0]
    s11 = abs((impedance - 50) / (impedance + 50))
    assert 20 * np.log10(s11) < -30
    assert 0.5e-12 < capacitor < 10e-12
    assert 1e-9 < inductor < 40e-9


def test_match_refuses_a_load_it_cannot_step_down_to():
    port = port_of(parallel_rc(20.0, 1e-15), np.linspace(0.1e9, 10e9, 100))
    assert sizing.match(port, CORNER) is None


def test_passive_ladder_is_unconditionally_stable():
    frequency = np.linspace(0.1e9, 10e9, 50)
    t = sizing.network_abcd(frequency, 2e-12, 12e-9, CORNER)
    k, b1 = sizing.stability(t)
    assert np.all(k >= 1 - 1e-9)
    assert np.all(b1 > 0)


def test_abcd_round_trip_of_s():
    s = np.array([[[0.2 + 0.1j, 0.05j], [2.0 - 1.0j, 0.7 - 0.2j]]])
    back = np.array(sizing.s_from_abcd(sizing.abcd_from_s(s)))[:, 0]
    assert back == pytest.approx([s[0, 0, 0], s[0, 0, 1], s[0, 1, 0], s[0, 1, 1]])


def figures(gain, s11, k=1.2, b1=0.1, idd=38.0):
    return {"gain_db": gain, "s11_db": s11, "k_min": k, "b1_min": b1, "idd_ua": idd}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_each_figure_from_its_own_corner(order):
    pair = [figures(14.6, -12.0, k=1.05, idd=39.0), figures(14.1, -10.6, k=1.3, idd=37.0)]
    found = {name: pair[index] for name, index in zip(("a", "b"), order)}
    worst = sizing.worst(found)
    assert worst == {"gain_db": 14.1, "s11_db": -10.6, "k_min": 1.05, "b1_min": 0.1,
                     "idd_ua": 39.0}


@pytest.mark.parametrize("field, value", [("k_min", 1.049), ("b1_min", 0.019),
                                          ("s11_db", -10.49), ("idd_ua", 40.01)])
def test_feasible_just_past_each_target(field, value):
    row = figures(15.0, -11.0)
    assert sizing.feasible(row)
    row[field] = value
    assert not sizing.feasible(row)


def row(gain, noise, k=1.2):
    return {"worst": figures(gain, -11.0, k=k), "nf_db": {"tt": noise - 0.5, "ss_hot": noise}}


@pytest.mark.parametrize("flip", [False, True])
def test_choose_takes_least_noise_among_those_with_the_gain(flip):
    rows = [row(14.8, 4.6), row(14.6, 4.3), row(15.5, 4.1, k=0.9)]
    if flip:
        rows.reverse()
    chosen = sizing.choose(rows)
    assert chosen["worst"]["gain_db"] == 14.6


@pytest.mark.parametrize("flip", [False, True])
def test_choose_takes_most_gain_when_none_has_the_target(flip):
    rows = [row(13.9, 4.0), row(14.2, 4.6)]
    if flip:
        rows.reverse()
    assert sizing.choose(rows)["worst"]["gain_db"] == 14.2


def test_choose_fails_without_a_feasible_row():
    with pytest.raises(sizing.SizingError):
        sizing.choose([row(16.0, 3.0, k=0.99), {"worst": None}])


def test_rppd_segments_hold_the_resistance():
    segments, length = sizing.rppd_segments(100e3)
    assert length <= sizing.RPPD_SEGMENT_MAX
    total = segments * length / sizing.RPPD_WIDTH * sizing.RPPD_SHEET_OHMS
    assert total == pytest.approx(100e3, rel=0.01)


def test_reference_finger_stays_on_the_fine_step():
    width = sizing.reference_finger(10, 37.0)
    assert 0.3 <= width <= 2.0
    assert abs(width / sizing.FINE_STEP - round(width / sizing.FINE_STEP)) < 1e-9


def test_run_fails_on_a_garbled_deck(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.run("garbled\nthis is not spice\n.end\n", ("op",))


def test_sizing_text_is_marked_generated():
    text = sizing.sizing_text({"core_nmos": {"finger_width_um": 2.0, "fingers": 7}})
    assert text.splitlines()[0].startswith("# Generated by make size BLOCK=lna")
    assert "fingers = 7" in text
