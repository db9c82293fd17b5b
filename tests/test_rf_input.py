import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ninversionsizer import kit
from ninversionsizer.mixer import bench_runs, post
from ninversionsizer.mixer.post import BenchError
from ninversionsizer.spectrum import read_data

CASES = Path(__file__).parent / "cases" / "rf_input"
NETLIST = CASES / "capacitors.spice"
TOLERANCE = 0.02

# cap_cmim sides in um, and the kit's model at 27 C: cap_carea w l + 2 CJSW (w + l)
SIDES = {"rfp": 5.0, "rfn": 6.0}
AREA_CAPACITANCE = 1.5e-15
PERIMETER_CAPACITANCE = 40e-18


@pytest.fixture(scope="module")
def corners():
    return {corner["name"]: corner for corner in kit.corners()}


@pytest.fixture(scope="module")
def record(tmp_path_factory, corners):
    """The conversion bench and the kit's .ac, both on the stand-in at tt."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rf_input")
    run = bench_runs.Run("capacitors", "conversion")
    bench_runs.simulate(run.deck(corners, netlist=NETLIST, bias=CASES / "bias.spice"),
                        folder / "bench")

    title, _, body = (CASES / "reference.sp").read_text().partition("\n")
    header = bench_runs.header(corners["tt"], NETLIST)
    bench_runs.simulate(title + "\n" + header + body, folder / "reference")
    log = (folder / "reference" / "ngspice.log").read_text(errors="replace")
    reference = bench_runs.read_printed(log, ("c_rfp", "c_rfn"), "reference")
    return folder / "bench", run.environment(corners), {pin: reference[f"c_{pin}"] * 1e15
                                                        for pin in post.RF_PINS}


def capacitances(folder, environment):
    """Each pin's capacitance in fF, as the post script reads it."""
    f_lo = post.condition("f_lo", environment, "Hz")
    f_rf = f_lo + post.condition("f_if", environment, "Hz")
    time, columns = read_data(folder / "conversion.dat", post.RF_WAVES)
    pins = post.rf_capacitances(time, columns, f_lo, f_rf, "conversion.dat")
    return {pin: capacitance * 1e15 for pin, capacitance in pins.items()}


def printed(folder, environment, capsys):
    code = post.main(["conversion"], environment=environment | {"SIGNOFF_DIR": str(folder)})
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return code, {name: float(value) for name, value in figures.items()}, output.err


def test_reference_is_the_kit_capacitor(record):
    _, _, reference = record
    for pin, side in SIDES.items():
        model = AREA_CAPACITANCE * side ** 2 + 2 * PERIMETER_CAPACITANCE * 2 * side
        assert reference[pin] == pytest.approx(model * 1e15, rel=1e-3, abs=0)


def test_rf_cin_ff_holds_the_capacitor(record, capsys):
    folder, environment, reference = record
    code, figures, error = printed(folder, environment, capsys)
    assert code == 0, error
    assert figures["rf_cin_ff"] == pytest.approx(max(reference.values()), rel=TOLERANCE, abs=0)


@pytest.mark.parametrize("pin", post.RF_PINS)
def test_each_pin_holds_its_capacitor(record, pin):
    folder, environment, reference = record
    measured = capacitances(folder, environment)[pin]
    assert measured == pytest.approx(reference[pin], rel=TOLERANCE, abs=0)


def test_pins_carry_no_step_error(record):
    # The trapezoidal rule's tan(x) / x error, 3.3 % at the 40 ps step, is in the current but not
    # in its integral, so each pin reads its capacitor to 0.1 %.
    folder, environment, reference = record
    for pin, measured in capacitances(folder, environment).items():
        assert measured == pytest.approx(reference[pin], rel=1e-3, abs=0)


def rewrite(folder, target, change):
    """A copy of the bench's record with one change made to its columns."""
    target.mkdir()
    lines = (folder / "conversion.dat").read_text().splitlines()
    names = lines[0].split()
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    names, data = change(names, data)
    np.savetxt(target / "conversion.dat", data, fmt="% .10e", header=" " + " ".join(names),
               comments="")
    return target


def source_charge(names, data):
    # the integral of the source current, without the minus that turns it into the pin's charge
    for pin in post.RF_PINS:
        data[:, names.index(f"q_{pin}")] *= -1
    return names, data


def resistive_pins(names, data):
    # 1 mA/V into each pin, integrated with the trapezoidal rule as the deck does
    time = data[:, 0]
    for pin in post.RF_PINS:
        current = 1e-3 * data[:, names.index(f"v({pin})")]
        steps = np.diff(time) * (current[:-1] + current[1:]) / 2
        data[:, names.index(f"q_{pin}")] = np.concatenate(([0.0], np.cumsum(steps)))
    return names, data


def without_charge(names, data):
    index = names.index("q_rfn")
    return names[:index] + names[index + 1:], np.delete(data, index, axis=1)


@pytest.mark.parametrize("change, message", [
    (source_charge, r"RFP reads -3\d\.\d+ fF .* no capacitance"),
    (resistive_pins, "RFP reads .* fF .* no capacitance"),
    (without_charge, re.escape("lacks q_rfn"))])
def test_bad_record_fails(record, tmp_path, capsys, change, message):
    folder, environment, _ = record
    target = rewrite(folder, tmp_path / "changed", change)
    code, figures, error = printed(target, environment, capsys)
    assert code == 1 and not figures
    assert re.search(message, error)
    with pytest.raises(BenchError, match=message):
        post.conversion(target, environment)


def test_garbled_record_fails(record, tmp_path, capsys):
    folder, environment, _ = record
    target = tmp_path / "garbled"
    target.mkdir()
    lines = (folder / "conversion.dat").read_text().splitlines()
    fields = lines[1000].split()
    fields[lines[0].split().index("q_rfp")] = "1.2x-16"
    lines[1000] = " ".join(fields)
    (target / "conversion.dat").write_text("\n".join(lines) + "\n")
    code, figures, error = printed(target, environment, capsys)
    assert code == 1 and not figures and "line 1001 is not numeric" in error
