import math
import re
import tomllib

import numpy as np
import pytest

from ninversionsizer import generated, kit
from ninversionsizer.lna import post, prelayout
from ninversionsizer.lna.post import BenchError

F_RF = 2.45e9
F_LOW = 2.4e9
F_HIGH = 2.4835e9
FIGURE = re.compile(r"[a-z0-9_]+ = [-+]?\d+(\.\d*)?(e[-+]\d+)?")
CONDITIONS = {"vdd": 1.2, "temp": 27, "cload": "100f", "f_rf": "2.45g"}

with (kit.ROOT / "signoff" / "lna.limits.toml").open("rb") as handle:
    SPEC = {row["name"]: row for row in tomllib.load(handle)["spec"]}


def environment(folder, **changes):
    values = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2",
              "SIGNOFF_TEMP": "27", "SIGNOFF_CLOAD": "100f", "SIGNOFF_F_RF": "2.45g",
              "SIGNOFF_F_LOW": "2.4g", "SIGNOFF_F_HIGH": "2.4835g", post.PRELAYOUT_RUN: "1"}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def figures(text):
    lines = text.splitlines()
    assert lines and all(FIGURE.fullmatch(line) for line in lines)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def run(bench, values, capsys):
    code = post.main([bench], environment=values)
    output = capsys.readouterr()
    return code, output.out, output.err


# data as the decks write it
def write_complex(path, frequency, vectors):
    """An .ac wrdata file, each vector as a real and an imaginary column under its name."""
    names, columns = ["frequency"], [np.asarray(frequency, dtype=float)]
    for name, values in vectors.items():
        values = np.broadcast_to(np.asarray(values, dtype=complex), np.shape(frequency))
        names += [name, name]
        columns += [values.real, values.imag]
    np.savetxt(path, np.column_stack(columns), fmt="% .10e", header=" " + " ".join(names),
               comments="")
    return path


def write_op(folder, current=-30e-6):
    path = folder / "ac_op.dat"
    path.write_text(" out i(vdd)\n 4.5e-01 % .10e\n" % current)
    return path


def band(folder, s11, points=41, low=F_LOW, high=F_HIGH):
    frequency = np.linspace(low, high, points)
    source = np.ones(points, dtype=complex)
    return write_complex(folder / "ac_band.dat", frequency,
                         {"v(source)": source, "v(board)": (1 + np.asarray(s11)) / 2 * source,
                          "v(out)": 2 * source})


def gain_point(folder, gain=5.0, frequency=F_RF, source=1.0):
    return write_complex(folder / "ac_gain.dat", [frequency],
                         {"v(source)": source, "v(board)": 0.5 * source,
                          "v(out)": gain * source / 2 * np.exp(1j)})


def ports(folder, frequency, s11, s12, s21, s22, drive=(1.0, 1.0)):
    """Both port runs of a two-port of the given S, each port fed from 50 Ohm."""
    zero = np.zeros(len(frequency), dtype=complex)
    first = {"v(source)": drive[0] + zero, "v(board)": (1 + s11) / 2 * drive[0],
             "v(port2_source)": zero, "v(port2)": s21 / 2 * drive[0]}
    second = {"v(source)": zero, "v(board)": s12 / 2 * drive[1],
              "v(port2_source)": drive[1] + zero, "v(port2)": (1 + s22) / 2 * drive[1]}
    return (write_complex(folder / "ac_port1.dat", frequency, first),
            write_complex(folder / "ac_port2.dat", frequency, second))


def sweep(points=401):
    return np.logspace(8, 10, points)


def amplifier(frequency, s11=0.5, s12=0.1, s21=4.0, s22=0.5):
    ones = np.ones(len(frequency), dtype=complex)
    return s11 * ones, s12 * ones, s21 * ones, s22 * ones


def ac_bench(folder, s11=0.1, gain=6.0, current=-30e-6, two_port=None):
    write_op(folder, current)
    band(folder, np.full(41, s11, dtype=complex))
    gain_point(folder, gain)
    frequency = sweep()
    ports(folder, frequency, *(two_port or amplifier(frequency)))


# supply current
def test_supply_current(tmp_path):
    ac_bench(tmp_path, current=-52.5e-6)
    assert post.ac(tmp_path, environment(tmp_path))["idd_ua"] == pytest.approx(52.5)


@pytest.mark.parametrize("current", [50e-6, 0.0])
def test_supply_that_sinks_fails(tmp_path, capsys, current):
    ac_bench(tmp_path, current=current)
    code, out, error = run("ac", environment(tmp_path), capsys)
    assert code == 1 and out == "" and "instead of sourcing current" in error


@pytest.mark.parametrize("text, message", [
    ("", "does not name the columns"), (" out i(vdd)\n 0.45\n", "has 1 fields, not 2"),
    (" out i(vdd)\n 0.45 -3e-5x\n", "is not numeric"), (" out i(vdd)\n 0.45 nan\n", "not finite"),
    (" out i(vdd)\n 0.45 -3e-5\n 0.45 -3e-5\n", "2 rows, not one"),
    (" out v(vdd)\n 0.45 -3e-5\n", "lacks i(vdd)")])
def test_garbled_operating_point_fails(tmp_path, text, message):
    ac_bench(tmp_path)
    (tmp_path / "ac_op.dat").write_text(text)
    with pytest.raises(BenchError, match=re.escape(message)):
        post.ac(tmp_path, environment(tmp_path))


# input match
@pytest.mark.parametrize("place", [0, 20, 40])
def test_largest_s11_in_the_band(tmp_path, place):
    s11 = np.full(41, 0.1, dtype=complex)
    s11[place] = 0.3j
    band(tmp_path, s11)
    value, frequency = post.input_match(tmp_path, environment(tmp_path))
    assert value == pytest.approx(20 * math.log10(0.3))
    assert frequency == pytest.approx(np.linspace(F_LOW, F_HIGH, 41)[place])


def test_s11_from_the_source_voltage(tmp_path):
    # a source of 2 V open circuit reads the same reflection as one of 1 V
    frequency = np.linspace(F_LOW, F_HIGH, 21)
    write_complex(tmp_path / "ac_band.dat", frequency,
                  {"v(source)": 2.0, "v(board)": (1 - 0.2) / 2 * 2.0, "v(out)": 1.0})
    value, _ = post.input_match(tmp_path, environment(tmp_path))
    assert value == pytest.approx(20 * math.log10(0.2))


@pytest.mark.parametrize("points, low, high, message", [
    (20, F_LOW, F_HIGH, "20 frequencies, fewer than 21"),
    (41, 2.41e9, F_HIGH, "not from 2.4e+09 to 2.4835e+09 Hz"),
    (41, F_LOW, 2.48e9, "not from 2.4e+09 to 2.4835e+09 Hz")])
def test_band_not_covered_fails(tmp_path, points, low, high, message):
    band(tmp_path, np.full(points, 0.1), points, low, high)
    with pytest.raises(BenchError, match=re.escape(message)):
        post.input_match(tmp_path, environment(tmp_path))


def test_s11_of_zero_fails(tmp_path):
    band(tmp_path, np.zeros(41))
    with pytest.raises(BenchError, match="S11 is exactly zero"):
        post.input_match(tmp_path, environment(tmp_path))


def test_source_off_fails(tmp_path):
    frequency = np.linspace(F_LOW, F_HIGH, 41)
    write_complex(tmp_path / "ac_band.dat", frequency,
                  {"v(source)": 0.0, "v(board)": 0.0, "v(out)": 0.0})
    with pytest.raises(BenchError, match=re.escape("v(source) is off")):
        post.input_match(tmp_path, environment(tmp_path))


# voltage gain
def test_gain_over_half_the_source(tmp_path):
    gain_point(tmp_path, gain=5.0, source=0.4)
    assert post.voltage_gain(tmp_path, environment(tmp_path)) == pytest.approx(
        20 * math.log10(5.0))


def test_gain_off_f_rf_fails(tmp_path):
    gain_point(tmp_path, frequency=2.44e9)
    with pytest.raises(BenchError, match="not one point at f_rf"):
        post.voltage_gain(tmp_path, environment(tmp_path))


def test_gain_without_output_fails(tmp_path):
    gain_point(tmp_path, gain=0.0)
    with pytest.raises(BenchError, match="OUT carries no signal"):
        post.voltage_gain(tmp_path, environment(tmp_path))


# stability
def ladder(frequency, series_ohms=5.0, inductance=3e-9, capacitance=1e-12, shunt_ohms=2.0):
    """S of a lossy series inductor, a lossy shunt capacitor and a lossy series inductor."""
    omega = 2 * np.pi * frequency
    series = series_ohms + 1j * omega * inductance
    shunt = shunt_ohms + 1 / (1j * omega * capacitance)
    one = np.ones(len(frequency))
    chain = [(one, series, 0 * one, one), (one, 0 * one, 1 / shunt, one),
             (one, series, 0 * one, one)]
    a, b, c, d = chain[0]
    for a2, b2, c2, d2 in chain[1:]:
        a, b, c, d = a * a2 + b * c2, a * b2 + b * d2, c * a2 + d * c2, c * b2 + d * d2
    z0 = post.REFERENCE_OHMS
    denominator = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / denominator
    s12 = 2 * (a * d - b * c) / denominator
    s21 = 2 / denominator
    s22 = (-a + b / z0 - c * z0 + d) / denominator
    return s11, s12, s21, s22


def test_passive_ladder_is_stable(tmp_path):
    frequency = sweep()
    ports(tmp_path, frequency, *ladder(frequency))
    result = post.stability(tmp_path)
    assert result["k_min"] >= 1 and result["b1_min"] > 0


def test_passive_ladder_is_reciprocal():
    frequency = sweep()
    s11, s12, s21, s22 = ladder(frequency)
    assert np.allclose(s12, s21)
    assert np.all(np.abs(s11) ** 2 + np.abs(s21) ** 2 <= 1)


def test_rollett_of_a_known_amplifier():
    # D = 0.25 - 0.4 = -0.15
    k, b1 = post.rollett([0.5], [0.1], [4.0], [0.5])
    assert k[0] == pytest.approx((1 - 0.25 - 0.25 + 0.0225) / 0.8)
    assert b1[0] == pytest.approx(1 + 0.25 - 0.25 - 0.0225)


@pytest.mark.parametrize("place", [0, 200, 400])
def test_least_k(tmp_path, place):
    frequency = sweep()
    s11, s12, s21, s22 = amplifier(frequency)
    s21[place] = 8.0
    ports(tmp_path, frequency, s11, s12, s21, s22)
    result = post.stability(tmp_path)
    # |D| = |0.25 - 0.8| = 0.55
    assert result["k_min"] == pytest.approx((1 - 0.5 + 0.55 ** 2) / 1.6)
    assert result["k_min_ghz"] == pytest.approx(frequency[place] / 1e9)


@pytest.mark.parametrize("place", [0, 200, 400])
def test_least_b1(tmp_path, place):
    frequency = sweep()
    s11, s12, s21, s22 = amplifier(frequency)
    s22[place] = 0.9
    ports(tmp_path, frequency, s11, s12, s21, s22)
    result = post.stability(tmp_path)
    determinant = abs(0.5 * 0.9 - 0.4)
    assert result["b1_min"] == pytest.approx(1 + 0.25 - 0.81 - determinant ** 2)
    assert result["b1_min_ghz"] == pytest.approx(frequency[place] / 1e9)


def test_unilateral_two_port_fails(tmp_path):
    frequency = sweep()
    ports(tmp_path, frequency, *amplifier(frequency, s12=0.0))
    with pytest.raises(BenchError, match="S12 S21 is zero"):
        post.stability(tmp_path)


def test_ports_at_other_frequencies_fail(tmp_path):
    frequency = sweep()
    ports(tmp_path, frequency, *amplifier(frequency))
    first = (tmp_path / "ac_port1.dat").read_text()
    ports(tmp_path, sweep(402), *amplifier(sweep(402)))
    (tmp_path / "ac_port1.dat").write_text(first)
    with pytest.raises(BenchError, match="not at the same frequencies"):
        post.stability(tmp_path)


@pytest.mark.parametrize("points, message", [(199, "fewer than 200"), (150, "fewer than 200")])
def test_stability_sweep_too_coarse_fails(tmp_path, points, message):
    frequency = sweep(points)
    ports(tmp_path, frequency, *amplifier(frequency))
    with pytest.raises(BenchError, match=message):
        post.stability(tmp_path)


def test_stability_sweep_too_narrow_fails(tmp_path):
    frequency = np.logspace(8, 9.9, 401)
    ports(tmp_path, frequency, *amplifier(frequency))
    with pytest.raises(BenchError, match="not from 1e\\+08 to 1e\\+10 Hz"):
        post.stability(tmp_path)


def test_both_ports_driven_fails(tmp_path):
    frequency = sweep()
    ports(tmp_path, frequency, *amplifier(frequency))
    path = tmp_path / "ac_port1.dat"
    header, *rows = path.read_text().splitlines()
    names = header.split()
    data = np.loadtxt(rows)
    data[:, names.index("v(port2_source)")] = 1.0
    np.savetxt(path, data, fmt="% .10e", header=header, comments="")
    with pytest.raises(BenchError, match=re.escape("v(port2_source) drives as well")):
        post.stability(tmp_path)


# damaged .ac data
def unpaired(path):
    path.write_text(path.read_text().replace("v(board) v(board)", "v(board) v(other)", 1))


def garbled_field(path):
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[2] = "0.5x"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def nan_field(path):
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "nan"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def cut_row(path):
    text = path.read_text()
    path.write_text(text[:len(text) - 30])


def falling(path):
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::-1]) + "\n")


@pytest.mark.parametrize("name", ["ac_op.dat", "ac_band.dat", "ac_gain.dat", "ac_port1.dat",
                                  "ac_port2.dat"])
def test_missing_ac_file_fails(tmp_path, capsys, name):
    ac_bench(tmp_path)
    (tmp_path / name).unlink()
    code, out, error = run("ac", environment(tmp_path), capsys)
    assert code == 1 and out == ""
    assert error.startswith("post ac: ") and f"{name} is missing" in error


@pytest.mark.parametrize("damage, message", [
    (unpaired, "v(board) is not one real and one imaginary column"),
    (garbled_field, "line 6 is not numeric"), (nan_field, "not finite"),
    (cut_row, "fields, not {columns}"), (falling, "the frequency does not rise")])
@pytest.mark.parametrize("name, columns", [("ac_band.dat", 7), ("ac_port1.dat", 9)])
def test_garbled_ac_file_fails(tmp_path, capsys, damage, message, name, columns):
    ac_bench(tmp_path)
    damage(tmp_path / name)
    code, out, error = run("ac", environment(tmp_path), capsys)
    assert code == 1 and out == "" and name in error
    assert message.format(columns=columns) in error


def test_ac_prints_every_figure(tmp_path, capsys):
    ac_bench(tmp_path)
    code, out, _ = run("ac", environment(tmp_path), capsys)
    assert code == 0
    assert set(figures(out)) == {"idd_ua", "s11_db", "s11_max_ghz", "gain_db", "k_min",
                                 "k_min_ghz", "b1_min", "b1_min_ghz"}


# figures just past their limits, as signoff judges them
def past(row, margin):
    spec = SPEC[row]
    return spec["max"] + margin if "max" in spec else spec["min"] - margin


def judged(row, value):
    spec = SPEC[row]
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec
                                                           or value <= spec["max"])


def test_supply_current_just_over(tmp_path, capsys):
    limit = past("supply_current", 0.01)
    ac_bench(tmp_path, current=-limit * 1e-6)
    _, out, _ = run("ac", environment(tmp_path), capsys)
    assert figures(out)["idd_ua"] == pytest.approx(limit) and not judged("supply_current",
                                                                         figures(out)["idd_ua"])


def test_input_match_just_over(tmp_path, capsys):
    limit = past("input_match", 0.01)
    ac_bench(tmp_path, s11=10 ** (limit / 20))
    _, out, _ = run("ac", environment(tmp_path), capsys)
    assert figures(out)["s11_db"] == pytest.approx(limit, abs=1e-5)
    assert not judged("input_match", figures(out)["s11_db"])


def test_gain_just_under(tmp_path, capsys):
    limit = past("voltage_gain", 0.01)
    ac_bench(tmp_path, gain=10 ** (limit / 20))
    _, out, _ = run("ac", environment(tmp_path), capsys)
    assert figures(out)["gain_db"] == pytest.approx(limit, abs=1e-5)
    assert not judged("voltage_gain", figures(out)["gain_db"])


def test_k_just_under_one(tmp_path, capsys):
    # S12 for the target K with S11 = S22 = 0.5 and S21 = 4: 8 K s = 0.5 + (0.25 - 4 s)^2
    frequency = sweep()
    target = past("stability_k", 0.001)
    s12 = float(np.min(np.roots([16, -(2 + 8 * target), 0.5625]).real))
    ac_bench(tmp_path, two_port=amplifier(frequency, s12=s12))
    _, out, _ = run("ac", environment(tmp_path), capsys)
    assert figures(out)["k_min"] == pytest.approx(target, abs=1e-5)
    assert not judged("stability_k", figures(out)["k_min"])


def test_b1_just_under_zero(tmp_path, capsys):
    # S22 for B1 = -0.001 with S11 = 0.5, S12 = 0.1 and S21 = 4: 1.25 - s^2 - (0.5 s - 0.4)^2
    frequency = sweep()
    target = past("stability_b1", 0.001)
    s22 = float(np.max(np.roots([1.25, -0.4, target - 1.25 + 0.16]).real))
    ac_bench(tmp_path, two_port=amplifier(frequency, s22=s22))
    _, out, _ = run("ac", environment(tmp_path), capsys)
    assert figures(out)["b1_min"] == pytest.approx(target, abs=1e-6)
    assert not judged("stability_b1", figures(out)["b1_min"])


# gain loss against the schematic
@pytest.fixture
def schematic(tmp_path, monkeypatch):
    """A netlist, a network and a prelayout file made from them, in place of the project's."""
    netlist = tmp_path / "lna.spice"
    network = tmp_path / "network.spice"
    netlist.write_text(".subckt lna RFIN OUT VDD VSS\n.ends lna\n")
    network.write_text(".param c_match1 = 1.8p\n.param l_match = 14n\n")
    path = tmp_path / "prelayout.toml"
    corners = [{"name": "tt", "vdd": 1.2, "temp": 27, "params": {"cload": "100f",
                                                                "f_rf": "2.45g"}}]
    path.write_text(prelayout.text({"tt": 17.5}, corners, generated.digest(netlist),
                                   generated.digest(network)))
    monkeypatch.setattr(post, "PRELAYOUT", path)
    monkeypatch.setattr(post, "NETLIST", netlist)
    monkeypatch.setattr(post, "NETWORK", network)
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


@pytest.mark.parametrize("gain_db, loss_db", [(17.0, 0.5), (18.0, -0.5)])
def test_gain_loss(schematic, gain_db, loss_db):
    ac_bench(schematic, gain=10 ** (gain_db / 20))
    result = post.ac(schematic, environment(schematic, **{post.PRELAYOUT_RUN: None}))
    assert result["gain_loss_db"] == pytest.approx(loss_db, abs=1e-6)


@pytest.mark.parametrize("loss", [SPEC["gain_loss"]["max"] + 0.01,
                                  SPEC["gain_loss"]["min"] - 0.01])
def test_gain_loss_just_past(schematic, capsys, loss):
    ac_bench(schematic, gain=10 ** ((17.5 - loss) / 20))
    code, out, _ = run("ac", environment(schematic, **{post.PRELAYOUT_RUN: None}), capsys)
    assert code == 0
    assert figures(out)["gain_loss_db"] == pytest.approx(loss, abs=1e-5)
    assert not judged("gain_loss", figures(out)["gain_loss_db"])


def test_gain_loss_left_out_at_other_conditions(schematic, capsys):
    ac_bench(schematic)
    code, out, error = run("ac", environment(schematic, SIGNOFF_VDD="0.8",
                                             **{post.PRELAYOUT_RUN: None}), capsys)
    assert code == 0 and "gain_loss_db" not in figures(out)
    assert "not at the conditions of corner tt" in error


@pytest.mark.parametrize("change, message", [
    (lambda path: path.unlink(), "make prelayout BLOCK=lna writes it"),
    (lambda path: path.write_text("gain_db = \n"), "is garbled"),
    (lambda path: path.write_text(path.read_text().replace("[corner.tt]", "[corner.ss_hot]")),
     "has no gain at corner tt"),
    (lambda path: path.write_text(path.read_text().replace("17.5000", "nan")), "not a number"),
    (lambda path: path.write_text(path.read_text().replace("conditions = ", "others = ")),
     "has no conditions")])
def test_bad_prelayout_file_fails(schematic, capsys, change, message):
    ac_bench(schematic)
    change(post.PRELAYOUT)
    code, out, error = run("ac", environment(schematic, **{post.PRELAYOUT_RUN: None}), capsys)
    assert code == 1 and out == "" and message in error


@pytest.mark.parametrize("name, message", [("NETLIST", "another netlist"),
                                           ("NETWORK", "another network")])
def test_prelayout_of_another_netlist_fails(schematic, name, message):
    ac_bench(schematic)
    path = getattr(post, name)
    path.write_text(path.read_text() + "* changed\n")
    with pytest.raises(BenchError, match=message):
        post.ac(schematic, environment(schematic, **{post.PRELAYOUT_RUN: None}))


def test_prelayout_without_corner_fails(schematic):
    ac_bench(schematic)
    with pytest.raises(BenchError, match="SIGNOFF_CORNER is not set"):
        post.ac(schematic, environment(schematic, SIGNOFF_CORNER=None,
                                       **{post.PRELAYOUT_RUN: None}))


# noise
BOLTZMANN_290 = 4 * 1.380649e-23 * 290 * 50


def noise_bench(folder, figure_db=3.0, gain=5.0, frequency=F_RF):
    density = math.sqrt((10 ** (figure_db / 10) - 1) * BOLTZMANN_290 * gain ** 2)
    write_complex(folder / "noise_gain.dat", [frequency],
                  {"v(source)": 1.0, "v(out)": gain * np.exp(-2j)})
    path = folder / "noise.dat"
    path.write_text(f" frequency onoise_spectrum\n {frequency:.10e} {density:.10e}\n")
    return path


@pytest.mark.parametrize("figure_db", [0.5, 3.0, 8.0])
def test_noise_figure(tmp_path, figure_db):
    noise_bench(tmp_path, figure_db)
    assert post.noise(tmp_path, environment(tmp_path))["nf_db"] == pytest.approx(figure_db)


def test_noise_figure_of_a_matched_resistive_divider(tmp_path):
    # A 50 Ohm load at 290 K across the source: gain 1/2, output noise of 25 Ohm, F = 2
    write_complex(tmp_path / "noise_gain.dat", [F_RF], {"v(source)": 1.0, "v(out)": 0.5})
    density = math.sqrt(4 * 1.380649e-23 * 290 * 50 / 4)
    (tmp_path / "noise.dat").write_text(f" frequency onoise_spectrum\n {F_RF:.10e} "
                                        f"{density:.10e}\n")
    assert post.noise(tmp_path, environment(tmp_path))["nf_db"] == pytest.approx(
        10 * math.log10(2))


def test_noise_figure_just_over(tmp_path, capsys):
    limit = past("noise_figure", 0.01)
    noise_bench(tmp_path, limit)
    code, out, _ = run("noise", environment(tmp_path), capsys)
    assert code == 0 and figures(out)["nf_db"] == pytest.approx(limit, abs=1e-5)
    assert not judged("noise_figure", figures(out)["nf_db"])


def test_noise_without_noise_fails(tmp_path):
    path = noise_bench(tmp_path)
    path.write_text(f" frequency onoise_spectrum\n {F_RF:.10e} 0\n")
    with pytest.raises(BenchError, match="not a density"):
        post.noise(tmp_path, environment(tmp_path))


@pytest.mark.parametrize("name", ["noise.dat", "noise_gain.dat"])
def test_noise_off_f_rf_fails(tmp_path, name):
    noise_bench(tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    noise_bench(other, frequency=2.44e9)
    (tmp_path / name).write_text((other / name).read_text())
    with pytest.raises(BenchError, match="not one point at f_rf"):
        post.noise(tmp_path, environment(tmp_path))


@pytest.mark.parametrize("name, text, message", [
    ("noise.dat", None, "noise.dat is missing"),
    ("noise_gain.dat", None, "noise_gain.dat is missing"),
    ("noise.dat", " frequency onoise_spectrum\n 2.45e9 nan\n", "not finite"),
    ("noise.dat", " frequency onoise_spectrum\n 2.45e9\n", "has 1 fields, not 2"),
    ("noise.dat", " frequency inoise_spectrum\n 2.45e9 1e-9\n", "lacks onoise_spectrum"),
    ("noise.dat", " frequency onoise_spectrum\n 2.45e9 1e-9x\n", "is not numeric")])
def test_damaged_noise_data_fails(tmp_path, capsys, name, text, message):
    noise_bench(tmp_path)
    if text is None:
        (tmp_path / name).unlink()
    else:
        (tmp_path / name).write_text(text)
    code, out, error = run("noise", environment(tmp_path), capsys)
    assert code == 1 and out == "" and message in error


# IIP3
WINDOW = 1e-6
POINTS = 16384
START = 200e-9
GAIN = 4.0


def outputs(level, intercept, tone_slope=1.0, im3_slope=3.0, sides=(1.0, 1.0), reference=6e-3):
    """Output amplitudes for an open-circuit tone level, slopes taken from the reference level.

    intercept is the open-circuit tone peak at which IM3 would reach the tones.
    """
    ratio = level / reference
    tone = GAIN * reference * ratio ** tone_slope
    im3 = GAIN * reference ** 3 / intercept ** 2 * ratio ** im3_slope
    return {F_RF: tone, F_RF + 1e6: tone, F_RF - 1e6: im3 * sides[0],
            F_RF + 2e6: im3 * sides[1]}


def record(folder, name, level, amplitudes, level_wave=None, points=POINTS):
    time = START + np.linspace(0.0, WINDOW, points + 1)
    rng = np.random.default_rng(11)
    output = 0.45 + rng.normal(0.0, 1e-9, time.size)
    for frequency, amplitude in amplitudes.items():
        output += amplitude * np.sin(2 * np.pi * frequency * time + 0.7)
    output += 1e-3 * np.sin(2 * np.pi * 2 * F_RF * time)
    levels = np.full(time.size, level) if level_wave is None else level_wave(time)
    path = folder / f"iip3_{name}.dat"
    np.savetxt(path, np.column_stack([time, output, levels]), fmt="% .12e",
               header=" time v(out) v(level)", comments="")
    return path


def two_levels(folder, intercept=0.1, low=6.3246e-3, high=12.619e-3, **shape):
    record(folder, "low", low, outputs(low, intercept, **shape))
    record(folder, "high", high, outputs(high, intercept, **shape))


def open_circuit_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * 50) / 1e-3)


def test_available_power():
    # 0.2 V peak open circuit is 0.1 V peak across 50 Ohm, 0.1 mW
    assert post.available_dbm(0.2) == pytest.approx(-10.0)


def test_intercept_against_hand_value(tmp_path):
    two_levels(tmp_path, intercept=0.1)
    result = post.iip3(tmp_path, environment(tmp_path))
    assert result["iip3_dbm"] == pytest.approx(open_circuit_dbm(0.1), abs=1e-3)
    assert result["im3_slope_lower"] == pytest.approx(3.0, abs=1e-3)
    assert result["tone_slope_upper"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("sides, worse", [((2.0, 1.0), "lower"), ((1.0, 2.0), "upper")])
def test_worse_side_is_printed(tmp_path, sides, worse):
    two_levels(tmp_path, sides=sides)
    result = post.iip3(tmp_path, environment(tmp_path))
    other = "upper" if worse == "lower" else "lower"
    expected = open_circuit_dbm(0.1)
    assert result[f"iip3_{worse}_dbm"] == pytest.approx(expected - 10 * math.log10(2), abs=1e-3)
    assert result[f"iip3_{other}_dbm"] == pytest.approx(expected, abs=1e-3)
    assert result["iip3_dbm"] == result[f"iip3_{worse}_dbm"]


def test_intercept_just_under(tmp_path, capsys):
    limit = past("iip3", 0.01)
    two_levels(tmp_path, intercept=math.sqrt(8 * 50 * 1e-3 * 10 ** (limit / 10)))
    code, out, _ = run("iip3", environment(tmp_path), capsys)
    assert code == 0 and figures(out)["iip3_dbm"] == pytest.approx(limit, abs=1e-3)
    assert not judged("iip3", figures(out)["iip3_dbm"])


@pytest.mark.parametrize("shape, message", [
    ({"im3_slope": 2.5}, "f_rf -1 MHz rises with slope 2.500"),
    ({"im3_slope": 3.4}, "f_rf -1 MHz rises with slope 3.400"),
    ({"tone_slope": 0.85}, "f_rf +0 MHz rises with slope 0.850")])
def test_slopes_off_fail(tmp_path, capsys, shape, message):
    two_levels(tmp_path, **shape)
    code, out, error = run("iip3", environment(tmp_path), capsys)
    assert code == 1 and out == "" and message in error


def test_levels_too_close_fail(tmp_path):
    two_levels(tmp_path, high=8e-3)
    with pytest.raises(BenchError, match="under the 3 dB needed"):
        post.iip3(tmp_path, environment(tmp_path))


def test_im3_under_the_floor_fails(tmp_path):
    two_levels(tmp_path, intercept=1e3)
    with pytest.raises(post.SpectrumError, match="no carrier at 2.449e\\+09 Hz"):
        post.iip3(tmp_path, environment(tmp_path))


def test_level_node_that_moves_fails(tmp_path):
    two_levels(tmp_path)
    record(tmp_path, "low", 6.3246e-3, outputs(6.3246e-3, 0.1),
           level_wave=lambda time: 6.3246e-3 * (1 + 1e-3 * (time - START) / WINDOW))
    with pytest.raises(BenchError, match="not one positive value"):
        post.iip3(tmp_path, environment(tmp_path))


def test_window_of_no_whole_cycles_fails(tmp_path):
    two_levels(tmp_path)
    with pytest.raises(post.SpectrumError, match="not a whole number"):
        post.iip3(tmp_path, environment(tmp_path, SIGNOFF_F_RF="2.4505g"))


@pytest.mark.parametrize("name", ["iip3_low.dat", "iip3_high.dat"])
def test_missing_or_garbled_record_fails(tmp_path, capsys, name):
    two_levels(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, out, error = run("iip3", environment(tmp_path), capsys)
    assert code == 1 and out == "" and "line 41 is not numeric" in error
    path.unlink()
    code, out, error = run("iip3", environment(tmp_path), capsys)
    assert code == 1 and out == "" and f"{name} is missing" in error


# command line
def test_without_folder_fails(capsys):
    code, out, error = run("ac", {}, capsys)
    assert code == 1 and out == "" and "SIGNOFF_DIR is not set" in error


def test_without_a_corner_parameter_fails(tmp_path, capsys):
    noise_bench(tmp_path)
    code, _, error = run("noise", environment(tmp_path, SIGNOFF_F_RF=None), capsys)
    assert code == 1 and "SIGNOFF_F_RF is not set" in error
