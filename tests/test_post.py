import functools
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from ninversionsizer import generated
from ninversionsizer.mixer import post
from ninversionsizer.mixer.post import BenchError

START = 400e-9
F_LO = 2.448e9
F_IF = 2e6
RF_AMP = 0.01
F_RF = F_LO + F_IF
RF_CAPACITANCE = 50e-15
FIGURE = re.compile(r"[a-z_]+ = [-+]?\d+(\.\d*)?(e[-+]\d+)?")


def environment(folder, **changes):
    values = {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_F_LO": "2.448G",
              "SIGNOFF_F_IF": "2meg", "SIGNOFF_RF_AMP": "10m", "SIGNOFF_CIF": "200f",
              "SIGNOFF_VDD": "1.2", post.PRELAYOUT_RUN: "1"}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


def rf_pins(time, capacitances, conductance=0.0):
    """Both RF pins in antiphase on a capacitor and a conductance each, as the deck writes them."""
    omega = 2 * np.pi * F_RF
    columns = {}
    for pin, capacitance, sign in zip(("rfp", "rfn"), capacitances, (1, -1)):
        voltage = sign * RF_AMP / 2 * np.sin(omega * time)
        integral = -sign * RF_AMP / 2 * np.cos(omega * time) / omega
        columns[f"v({pin})"] = voltage
        columns[f"q_{pin}"] = capacitance * voltage + conductance * integral
    return columns


def bench(folder, name, tones, offset=0.0, supply=-50e-6, window=500e-9, points=32768, shift=0.0,
          capacitances=(RF_CAPACITANCE, RF_CAPACITANCE), conductance=0.0, columns=None):
    """A wrdata file as the deck writes it, with the given tones on the differential IF."""
    time = START + np.linspace(0.0, window, points + 1)
    time[points // 2] += shift * window / points
    rng = np.random.default_rng(5)
    output = offset + rng.normal(0.0, 1e-6, time.size)
    for frequency, amplitude in tones.items():
        output += amplitude * np.sin(2 * np.pi * frequency * time + 0.4)

    # LO on the common mode, which the difference must cancel
    common = 0.6 + 0.05 * np.sin(2 * np.pi * F_LO * time)
    current = supply + 2e-6 * np.sin(2 * np.pi * F_LO * time + 1.0)
    values = {"v(ifp)": common + output / 2, "v(ifn)": common - output / 2, "i(vdd)": current}
    values |= rf_pins(time, capacitances, conductance)
    names = list(values) if columns is None else columns
    data = np.column_stack([time] + [values[name] for name in names])
    path = folder / f"{name}.dat"
    np.savetxt(path, data, fmt="% .8e", header=" time " + " ".join(names), comments="")
    return path


def run(bench_name, values, capsys):
    code = post.main([bench_name], environment=values)
    output = capsys.readouterr()
    return code, output.out, output.err


def figures(text):
    lines = text.splitlines()
    assert lines and all(FIGURE.fullmatch(line) for line in lines)
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# conversion
@pytest.mark.parametrize("if_amp, lo_amp, cg_db, lo_if_dbc", [
    (0.02, 0.002, 6.0206, -20.0), (0.002, 0.02, -13.9794, 20.0)])
def test_conversion_bins(tmp_path, if_amp, lo_amp, cg_db, lo_if_dbc):
    bench(tmp_path, "conversion", {F_IF: if_amp, F_LO: lo_amp, F_LO + F_IF: 0.005})
    result = post.conversion(tmp_path, environment(tmp_path))
    assert result["cg_db"] == pytest.approx(cg_db, abs=1e-3)
    assert result["lo_if_dbc"] == pytest.approx(lo_if_dbc, abs=1e-3)
    assert result["idd_ua"] == pytest.approx(50.0, abs=1e-6)
    assert "cg_loss_db" not in result


def test_supply_sinking(tmp_path, capsys):
    path = bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, supply=50e-6, points=8192)
    code, _, error = run("conversion", environment(tmp_path), capsys)
    assert code == 1
    assert f"{path}: the supply sinks 5e-05 A" in error


def test_no_carrier(tmp_path, capsys):
    bench(tmp_path, "conversion", {F_LO: 0.002}, points=8192)
    code, _, error = run("conversion", environment(tmp_path), capsys)
    assert code == 1 and "no carrier at 2e+06 Hz" in error


@pytest.mark.parametrize("window, f_lo, message", [
    (500.1e-9, "2.448G", "2e+06 Hz makes 1.000200 cycles in the 500.1 ns window"),
    (500e-9, "2.4481G", "2.4481e+09 Hz makes 1224.050000 cycles in the 500 ns window")])
def test_not_whole_cycles(tmp_path, capsys, window, f_lo, message):
    path = bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, window=window,
                 points=8192)
    code, _, error = run("conversion", environment(tmp_path, SIGNOFF_F_LO=f_lo), capsys)
    assert code == 1
    assert f"{path}: {message}" in error


# RF input capacitance
@pytest.mark.parametrize("capacitances, expected", [
    ((40e-15, 60e-15), 60.0), ((60e-15, 40e-15), 60.0), ((50e-15, 50e-15), 50.0)])
def test_rf_input_is_the_larger_pin(tmp_path, capacitances, expected):
    bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, capacitances=capacitances)
    result = post.conversion(tmp_path, environment(tmp_path))
    assert result["rf_cin_ff"] == pytest.approx(expected, rel=1e-6)


def test_rf_input_leaves_out_the_conductance(tmp_path):
    bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, conductance=1e-3)
    result = post.conversion(tmp_path, environment(tmp_path))
    assert result["rf_cin_ff"] == pytest.approx(RF_CAPACITANCE * 1e15, rel=1e-6)


def test_rf_input_just_above_zero(tmp_path):
    bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, capacitances=(0.01e-15, 0.01e-15),
          conductance=1e-4)
    result = post.conversion(tmp_path, environment(tmp_path))
    assert result["rf_cin_ff"] == pytest.approx(0.01, rel=1e-4)


@pytest.mark.parametrize("capacitances, pin, reading", [
    ((-50e-15, -50e-15), "RFP", "-50 fF"), ((50e-15, -50e-15), "RFN", "-50 fF"),
    ((-0.01e-15, 50e-15), "RFP", "-0.01 fF"), ((0.0, 50e-15), "RFP", "fF")])
def test_rf_input_at_or_under_zero_fails(tmp_path, capsys, capacitances, pin, reading):
    path = bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, capacitances=capacitances,
                 conductance=1e-4)
    code, out, error = run("conversion", environment(tmp_path), capsys)
    assert code == 1 and out == ""
    assert f"{path}: {pin} reads " in error and reading in error and "no capacitance" in error
    with pytest.raises(BenchError, match="no capacitance"):
        post.conversion(tmp_path, environment(tmp_path))


def scale_columns(path, names, factor):
    header = path.read_text().splitlines()[0].split()
    data = np.loadtxt(path, skiprows=1)
    for name in names:
        data[:, header.index(name)] *= factor
    np.savetxt(path, data, fmt="% .8e", header=" " + " ".join(header), comments="")


def test_rf_input_from_the_source_charge_fails(tmp_path, capsys):
    # The integral of the source current, without the minus, reads negative.
    path = bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, points=8192)
    scale_columns(path, ("q_rfp", "q_rfn"), -1)
    code, _, error = run("conversion", environment(tmp_path), capsys)
    assert code == 1 and "RFP reads -50 fF" in error


@pytest.mark.parametrize("column, message", [
    ("q_rfp", "RFP: no charge at 2.45e+09 Hz"), ("v(rfn)", "RFN: no voltage at 2.45e+09 Hz")])
def test_rf_input_without_a_tone_fails(tmp_path, capsys, column, message):
    path = bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, points=8192)
    scale_columns(path, (column,), 0)
    code, out, error = run("conversion", environment(tmp_path), capsys)
    assert code == 1 and out == "" and message in error


@pytest.mark.parametrize("missing", post.RF_WAVES)
def test_rf_input_missing_column(tmp_path, capsys, missing):
    columns = [name for name in list(post.WAVES) + list(post.RF_WAVES) if name != missing]
    path = bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, points=8192, columns=columns)
    code, out, error = run("conversion", environment(tmp_path), capsys)
    assert code == 1 and out == ""
    assert f"{path} lacks {missing}" in error
    with pytest.raises(BenchError, match=re.escape(f"lacks {missing}")):
        post.conversion(tmp_path, environment(tmp_path))


@pytest.mark.parametrize("value, message", [("0.0x", "is not numeric"), ("nan", "not finite")])
def test_rf_input_garbled_column(tmp_path, capsys, value, message):
    path = bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, points=8192)
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[lines[0].split().index("q_rfn")] = value
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    code, out, error = run("conversion", environment(tmp_path), capsys)
    assert code == 1 and out == "" and message in error
    with pytest.raises(BenchError, match=message):
        post.conversion(tmp_path, environment(tmp_path))


def test_conversion_without_rf_pins(tmp_path):
    bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, points=8192,
          columns=list(post.WAVES))
    result = post.conversion(tmp_path, environment(tmp_path), rf_pins=False)
    assert list(result) == ["cg_db", "lo_if_dbc", "idd_ua"]
    with pytest.raises(BenchError, match="lacks v\\(rfp\\)"):
        post.conversion(tmp_path, environment(tmp_path))


# data files seen by signoff
def cut_last_row(path):
    text = path.read_text()
    path.write_text(text[:len(text) - 40])


def keep_two_rows(path):
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:3]))


@pytest.mark.parametrize("shift, change, message", [
    (0.0, os.remove, "is missing"),
    (0.0, cut_last_row, "line 8194 has 6 fields, not 8"),
    (0.0, keep_two_rows, "holds 2 rows, too few"),
    (0.05, None, "the samples are not evenly spaced")])
def test_bad_data_file(tmp_path, capsys, shift, change, message):
    path = bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, shift=shift,
                 points=8192)
    if change:
        change(path)
    code, out, error = run("conversion", environment(tmp_path), capsys)
    assert code == 1 and out == ""
    assert error.startswith("post conversion: ") and str(path) in error and message in error


# matching
@pytest.mark.parametrize("if_amp, lo_amp, offset, offset_mv, lo_if_dbc", [
    (0.02, 0.002, 3e-3, 3.0, -20.0), (0.002, 0.02, -1.5e-3, -1.5, 20.0)])
def test_matching(tmp_path, if_amp, lo_amp, offset, offset_mv, lo_if_dbc):
    bench(tmp_path, "matching", {post.MATCHING_IF: if_amp, F_LO: lo_amp}, offset=offset,
          window=125e-9, points=8192)
    result = post.matching(tmp_path, environment(tmp_path))
    assert result["if_offset_mv"] == pytest.approx(offset_mv, abs=1e-4)
    assert result["lo_if_dbc"] == pytest.approx(lo_if_dbc, abs=1e-3)


def test_matching_lo_bin(tmp_path):
    bench(tmp_path, "matching", {post.MATCHING_IF: 0.02}, window=125e-9, points=8192)
    time, output, _, path = post.differential(tmp_path, "matching")
    spectrum = post.Spectrum(time, output, str(path))
    assert (spectrum.bin(post.MATCHING_IF), spectrum.bin(F_LO)) == (1, 306)


# bandwidth
MHZ = 1e6
TONES = [2 * MHZ, 10 * MHZ, 20 * MHZ, 40 * MHZ]
PLAN = [multiple * F_IF for multiple in post.BANDWIDTH_TONES]


@pytest.mark.parametrize("gains, expected", [
    ([0.0, -1.0, -2.0, -5.0], 25.198421 * MHZ),
    ([10.0, 9.0, 8.0, 5.0], 25.198421 * MHZ),
    ([0.0, -1.0, -4.0, -1.0], 15.874011 * MHZ),
    ([0.0, -2.0, -3.0, -5.0], 20 * MHZ)])
def test_bandwidth_frequency(gains, expected):
    assert post.bandwidth_frequency(TONES, gains) == pytest.approx(expected, rel=1e-7)


@pytest.mark.parametrize("gains, message", [
    ([0.0, -1.0, -2.0, -2.9], "no tone is 3 dB down, the highest at 40 MHz is 2.90 dB down"),
    ([0.0, -3.0, -4.0, -5.0], "the tone at 10 MHz is already 3.00 dB down")])
def test_bandwidth_not_bracketed(gains, message):
    with pytest.raises(BenchError, match=message):
        post.bandwidth_frequency(TONES, gains)


def single_pole_tones(pole, amplitude):
    return {frequency: amplitude * math.sqrt(10) / math.sqrt(1 + (frequency / pole) ** 2)
            for frequency in PLAN}


def test_bandwidth_single_pole(tmp_path, capsys):
    # Between the 56 and 68 MHz tones, where the straight line on log f reads 0.4 % low
    pole = 60 * MHZ
    tones = single_pole_tones(pole, RF_AMP / len(PLAN))
    tones[F_LO] = 0.002
    bench(tmp_path, "bandwidth", tones)
    code, out, _ = run("bandwidth", environment(tmp_path), capsys)
    assert code == 0
    crossing = pole * math.sqrt(10 ** 0.3 * (1 + (F_IF / pole) ** 2) - 1)
    assert figures(out)["if_bw_mhz"] == pytest.approx(crossing / MHZ, rel=5e-3)


@pytest.mark.parametrize("pole, message", [
    (4 * MHZ, "the tone at 8 MHz is already"), (400 * MHZ, "no tone is 3 dB down")])
def test_bandwidth_bench_outside_the_plan(tmp_path, capsys, pole, message):
    bench(tmp_path, "bandwidth", single_pole_tones(pole, RF_AMP / len(PLAN)))
    code, out, error = run("bandwidth", environment(tmp_path), capsys)
    assert code == 1 and out == ""
    assert error.startswith("post bandwidth: ") and message in error


def test_bandwidth_gain_is_taken_per_tone(tmp_path):
    bench(tmp_path, "bandwidth", {frequency: RF_AMP / len(PLAN) for frequency in PLAN})
    gains = post.tone_gains(tmp_path, environment(tmp_path))
    assert list(gains) == PLAN
    assert all(gain == pytest.approx(0.0, abs=1e-3) for gain in gains.values())


def test_tone_plan_is_coherent_and_fine():
    cycles = [frequency * 500e-9 for frequency in PLAN]
    assert all(value == pytest.approx(round(value)) for value in cycles)
    steps = [high / low for low, high in zip(PLAN[1:], PLAN[2:])]
    assert max(steps) <= 1.3 and PLAN[1] <= 8 * MHZ and PLAN[-1] >= 120 * MHZ


# LO drive
CYCLES = 32
PIN_CAPACITANCE = 40e-15
LO_AMP = 0.4


def lo_load_record(folder, cycles=CYCLES, sink=3e-6, columns=None, per_cycle=256):
    """Both LO pins on a capacitor and a DC sink, as the deck writes them."""
    time = START + np.arange(round(cycles * per_cycle) + 1) / (per_cycle * F_LO)
    phase = 2 * np.pi * F_LO * time
    values = {"v(lop)": 0.4 + LO_AMP * np.sin(phase), "v(lon)": 0.4 - LO_AMP * np.sin(phase)}

    # the source current flows out of the pin
    values["i(vlop)"] = -(PIN_CAPACITANCE * LO_AMP * 2 * np.pi * F_LO * np.cos(phase) - sink)
    values["i(vlon)"] = -(-PIN_CAPACITANCE * LO_AMP * 2 * np.pi * F_LO * np.cos(phase) - sink)
    names = list(values) if columns is None else columns
    data = np.column_stack([time] + [values[name] for name in names])
    path = folder / "lo_load.dat"
    np.savetxt(path, data, fmt="% .10e", header=" time " + " ".join(names), comments="")
    return path


@pytest.mark.parametrize("sink", [0.0, 3e-6, -20e-6])
def test_lo_drive_of_a_capacitor(tmp_path, sink):
    lo_load_record(tmp_path, sink=sink)
    result = post.lo_load(tmp_path, environment(tmp_path))
    expected = 1.2 * F_LO * 2 * PIN_CAPACITANCE * 2 * LO_AMP
    assert result["lo_drive_uw"] == pytest.approx(expected * 1e6, rel=1e-3)


def test_lo_drive_scales_with_vdd(tmp_path):
    lo_load_record(tmp_path)
    low = post.lo_load(tmp_path, environment(tmp_path, SIGNOFF_VDD="0.6"))
    high = post.lo_load(tmp_path, environment(tmp_path, SIGNOFF_VDD="1.2"))
    assert high["lo_drive_uw"] == pytest.approx(2 * low["lo_drive_uw"])


def test_lo_drive_missing_column(tmp_path, capsys):
    path = lo_load_record(tmp_path, columns=["v(lop)", "v(lon)", "i(vlop)"])
    code, out, error = run("lo_load", environment(tmp_path), capsys)
    assert code == 1 and out == ""
    assert f"{path} lacks i(vlon)" in error


def test_lo_drive_garbled(tmp_path, capsys):
    path = lo_load_record(tmp_path)
    path.write_text(path.read_text().replace("e-", "x-", 1))
    code, out, error = run("lo_load", environment(tmp_path), capsys)
    assert code == 1 and out == "" and "is not numeric" in error


@pytest.mark.parametrize("cycles, per_cycle, message", [
    (4, 256, "spans 4 LO cycles, fewer than the 8 needed"),
    (10.5, 256, "spans 10.5000 LO cycles, not a whole number")])
def test_lo_drive_too_few_or_broken_cycles(tmp_path, capsys, cycles, per_cycle, message):
    lo_load_record(tmp_path, cycles=cycles, per_cycle=per_cycle)
    code, out, error = run("lo_load", environment(tmp_path), capsys)
    assert code == 1 and out == "" and message in error


def test_lo_drive_without_vdd(tmp_path, capsys):
    lo_load_record(tmp_path)
    code, _, error = run("lo_load", environment(tmp_path, SIGNOFF_VDD=None), capsys)
    assert code == 1 and "SIGNOFF_VDD is not set" in error


# prelayout gain
@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "mixer.spice"
    path.write_text("* mixer\n.subckt mixer rfp rfn lop lon ibias ifp ifn vdd vss\n.ends\n")
    (tmp_path / "bias.spice").write_text("* bias\n.param lo_cm = 0.4 lo_amp = 0.4\n")
    return path


def prelayout(tmp_path, netlist, digest=None, gains="{tt = 11.0, ss_hot = 9.5, ff_cold = 12.0}",
              bias_digest=None):
    path = tmp_path / "prelayout.toml"
    digest = generated.digest(netlist) if digest is None else digest
    if bias_digest is None:
        bias_digest = generated.digest(tmp_path / "bias.spice")
    path.write_text(f'netlist_sha256 = "{digest}"\nbias_sha256 = "{bias_digest}"\n'
                    f'cg_db = {gains}\n')
    return path


def gain(corner, path, netlist):
    return post.prelayout_gain(corner, path, netlist, netlist.with_name("bias.spice"))


def test_prelayout_gain(tmp_path, netlist):
    path = prelayout(tmp_path, netlist)
    assert gain("tt", path, netlist) == 11.0
    assert gain("ss_hot", path, netlist) == 9.5


def test_prelayout_other_netlist(tmp_path, netlist):
    path = prelayout(tmp_path, netlist, digest="0" * 16)
    with pytest.raises(BenchError, match="was made from another netlist"):
        gain("tt", path, netlist)


def test_prelayout_netlist_edited(tmp_path, netlist):
    path = prelayout(tmp_path, netlist)
    netlist.write_text(netlist.read_text() + "* edited\n")
    with pytest.raises(BenchError, match="was made from another netlist"):
        gain("tt", path, netlist)


def test_prelayout_other_bias(tmp_path, netlist):
    path = prelayout(tmp_path, netlist)
    bias = tmp_path / "bias.spice"
    bias.write_text(bias.read_text().replace("0.4", "0.3"))
    with pytest.raises(BenchError, match="was made with another bias"):
        gain("tt", path, netlist)
    bias.unlink()
    with pytest.raises(BenchError, match="bias.spice is missing; make views"):
        gain("tt", path, netlist)


def test_prelayout_missing(tmp_path, netlist):
    with pytest.raises(BenchError, match="prelayout.toml is missing; make prelayout"):
        gain("tt", tmp_path / "prelayout.toml", netlist)


def test_prelayout_garbled(tmp_path, netlist):
    path = prelayout(tmp_path, netlist, gains="{tt = 11.0, ss_hot = }")
    with pytest.raises(BenchError, match="prelayout.toml is garbled"):
        gain("tt", path, netlist)


def test_prelayout_corner_missing(tmp_path, netlist):
    path = prelayout(tmp_path, netlist, gains="{tt = 11.0}")
    with pytest.raises(BenchError, match="has no gain at corner ss_hot"):
        gain("ss_hot", path, netlist)


@pytest.mark.parametrize("gains", ['{tt = "high"}', "11.0"])
def test_prelayout_gain_not_a_number(tmp_path, netlist, gains):
    path = prelayout(tmp_path, netlist, gains=gains)
    with pytest.raises(BenchError, match="prelayout.toml"):
        gain("tt", path, netlist)


@pytest.mark.parametrize("prelayout_run, printed", [(None, True), ("0", True), ("1", False)])
def test_cg_loss(tmp_path, netlist, monkeypatch, capsys, prelayout_run, printed):
    path = prelayout(tmp_path, netlist)
    monkeypatch.setattr(post, "prelayout_gain",
                        functools.partial(post.prelayout_gain, path=path, netlist=netlist,
                                          bias=tmp_path / "bias.spice"))
    bench(tmp_path, "conversion", {F_IF: RF_AMP * math.sqrt(10), F_LO: 0.002}, points=8192)
    values = environment(tmp_path, **{post.PRELAYOUT_RUN: prelayout_run})
    code, out, _ = run("conversion", values, capsys)
    assert code == 0
    result = figures(out)
    assert result["cg_db"] == pytest.approx(10.0, abs=1e-3)
    if printed:
        assert list(result) == ["cg_db", "lo_if_dbc", "idd_ua", "cg_loss_db", "rf_cin_ff"]
        assert result["cg_loss_db"] == pytest.approx(1.0, abs=1e-3)
    else:
        assert list(result) == ["cg_db", "lo_if_dbc", "idd_ua", "rf_cin_ff"]


# entry point
def test_no_run_folder(capsys):
    code, out, error = run("matching", {"SIGNOFF_F_LO": "2.448G"}, capsys)
    assert code == 1 and out == ""
    assert "SIGNOFF_DIR is not set" in error


def test_no_lo_frequency(tmp_path, capsys):
    bench(tmp_path, "matching", {post.MATCHING_IF: 0.02}, window=125e-9, points=8192)
    code, _, error = run("matching", environment(tmp_path, SIGNOFF_F_LO=None), capsys)
    assert code == 1 and "SIGNOFF_F_LO is not set" in error


def test_no_corner(tmp_path, capsys):
    bench(tmp_path, "conversion", {F_IF: 0.02, F_LO: 0.002}, points=8192)
    code, _, error = run("conversion", environment(tmp_path, SIGNOFF_CORNER=None,
                                                   **{post.PRELAYOUT_RUN: None}), capsys)
    assert code == 1 and "SIGNOFF_CORNER is not set" in error


def test_module_entry(tmp_path):
    bench(tmp_path, "matching", {post.MATCHING_IF: 0.02, F_LO: 0.002}, offset=-2e-3,
          window=125e-9, points=8192)
    result = subprocess.run([sys.executable, "-m", "ninversionsizer.mixer.post", "matching"],
                            env=dict(os.environ, **environment(tmp_path)), capture_output=True,
                            text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["if_offset_mv"] == pytest.approx(-2.0, abs=1e-4)
