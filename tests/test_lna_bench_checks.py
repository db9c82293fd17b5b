import math

import numpy as np
import pytest
import skrf

from ninversionsizer.lna import bench_checks, post
from ninversionsizer.mixer.bench_runs import CheckError

F_RF = 2.45e9
CORNER = {"name": "tt", "vdd": 1.2, "temp": 27,
          "params": {"cload": "100f", "c_pad": "250f", "l_bond": "3n", "q_bond": "30",
                     "q_match": "400", "q_cap": "76", "f_rf": "2.45g"}}


def network_file(tmp_path, text=".param c_match1 = 1.8p\n.param l_match = 14n\n"):
    path = tmp_path / "network.spice"
    path.write_text(text)
    return path


def two_port(frequency, s):
    s = np.broadcast_to(np.asarray(s, dtype=complex), (len(frequency), 2, 2)).copy()
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)


def test_network_values_from_the_qs(tmp_path):
    values = bench_checks.network_values(CORNER, network_file(tmp_path))
    omega = 2 * math.pi * F_RF
    assert values["c_match1"] == pytest.approx(1.8e-12)
    assert values["r_cmatch1"] == pytest.approx(1 / (omega * 1.8e-12 * 76))
    assert values["r_lmatch"] == pytest.approx(omega * 14e-9 / 400)
    assert values["r_lbond"] == pytest.approx(omega * 3e-9 / 30)


@pytest.mark.parametrize("text, message", [(".param c_match1 = 1.8p\n", "lacks 'l_match'"),
                                           (".param c_match1 = 1.8x\n.param l_match = 14n\n",
                                            "unknown prefix")])
def test_network_values_bad_file_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        bench_checks.network_values(CORNER, network_file(tmp_path, text))


def test_network_file_missing_fails(tmp_path):
    with pytest.raises(CheckError, match="is missing"):
        bench_checks.network_values(CORNER, tmp_path / "network.spice")


def test_matching_network_against_its_abcd(tmp_path):
    values = bench_checks.network_values(CORNER, network_file(tmp_path))
    frequency = np.array([1e9, F_RF, 5e9])
    network = bench_checks.matching_network(frequency, values)
    omega = 2 * np.pi * frequency
    one, zero = np.ones(3), np.zeros(3)
    shunt = values["r_cmatch1"] + 1 / (1j * omega * values["c_match1"])
    series = (values["r_lmatch"] + values["r_lbond"]
              + 1j * omega * (values["l_match"] + values["l_bond"]))
    pad = 1j * omega * values["c_pad"]
    a, b, c, d = one, zero, 1 / shunt, one
    a, b, c, d = a, a * series + b, c, c * series + d
    a, b, c, d = a + b * pad, b, c + d * pad, d
    s21 = 2 / (a + b / 50 + c * 50 + d)
    s11 = (a + b / 50 - c * 50 - d) / (a + b / 50 + c * 50 + d)
    assert np.allclose(network.s[:, 1, 0], s21) and np.allclose(network.s[:, 0, 0], s11)


def test_open_port_of_a_thru():
    # a thru ended in an open reflects all, and its open port carries the whole source voltage
    thru = two_port([F_RF], [[0, 1], [1, 0]])
    assert bench_checks.open_reflection(thru)[0] == pytest.approx(1.0)
    assert bench_checks.open_gain(thru)[0] == pytest.approx(2.0)


def test_open_reflection_of_a_known_amplifier():
    amplifier = two_port([F_RF], [[0.5, 0.1], [4.0, 0.5]])
    assert bench_checks.open_reflection(amplifier)[0] == pytest.approx(0.5 + 0.4 / 0.5)
    assert bench_checks.open_gain(amplifier)[0] == pytest.approx(2 * 4.0 / 0.5)


def test_b1_against_the_post():
    s = [[0.3 + 0.2j, 0.05j], [3.0 - 1j, 0.6 - 0.1j]]
    _, expected = post.rollett([s[0][0]], [s[0][1]], [s[1][0]], [s[1][1]])
    assert bench_checks.b1(two_port([F_RF], s))[0] == pytest.approx(expected[0])


def test_output_impedance_and_gain_of_an_attenuator():
    # a matched 6.02 dB pad: 50 Ohm out, available gain 1/4
    pad = two_port([F_RF], [[0, 0.5], [0.5, 0]])
    assert bench_checks.output_impedance(pad)[0] == pytest.approx(50.0)
    assert bench_checks.available_gain(pad)[0] == pytest.approx(0.25)


@pytest.mark.parametrize("impedance", [30 + 80j, 1554 - 1478j, 50 + 0j])
def test_source_elements_give_the_impedance(impedance):
    resistance, inductance, capacitance = bench_checks.source_elements(impedance, F_RF)
    omega = 2 * math.pi * F_RF
    built = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    assert built == pytest.approx(impedance)
    assert inductance > 0 and capacitance > 0


def test_source_without_resistance_fails():
    with pytest.raises(CheckError, match="has no resistance"):
        bench_checks.source_elements(-5 + 20j, F_RF)


def test_friis_of_a_pad_at_290_kelvin_is_its_loss():
    assert bench_checks.friis(0.25, 290.0, 1.0) == pytest.approx(4.0)


def test_friis_of_a_lossless_network_is_the_core():
    assert bench_checks.friis(1.0, 300.0, 2.0) == pytest.approx(2.0)


def test_core_factor():
    # output noise equal to the source's own doubles the noise power
    gain, resistance = 3.0, 200.0
    density = math.sqrt(4 * post.BOLTZMANN * 290 * resistance) * gain
    assert bench_checks.core_factor(density, gain, resistance) == pytest.approx(2.0)
