import math
import re

import numpy as np
import pytest

from ninversionsizer.spectrum import Spectrum, SpectrumError, engineering, read_data

START = 400e-9
WINDOW = 500e-9
POINTS = 32768
F_IF = 2e6
F_LO = 2.448e9
WAVES = ("v(ifp)", "v(ifn)", "i(vdd)")


def grid(window=WINDOW, points=POINTS):
    return START + np.linspace(0.0, window, points + 1)


def sine(time, frequency, amplitude, phase=0.4):
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def shaped(floor, tones, points=POINTS, seed=7):
    """A periodic waveform with the floor in every bin but DC, and the given tones on top."""
    rng = np.random.default_rng(seed)
    bins = floor / 2 * points * np.exp(2j * np.pi * rng.random(points // 2 + 1))
    bins[0] = 0.0
    bins[-1] = floor / 2 * points
    for index, amplitude in tones.items():
        bins[index] = amplitude / 2 * points * np.exp(0.5j)
    values = np.fft.irfft(bins, points)
    return np.append(values, values[0])


def write_waves(path, rows=33, header=" time v(ifp) v(ifn) i(vdd)"):
    time = START + np.linspace(0.0, 2e-9, rows)
    data = np.column_stack([time, 0.6 + sine(time, 1e9, 0.01), 0.6 - sine(time, 1e9, 0.01),
                            np.full(rows, -50e-6)])
    lines = [header] + [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return lines


# amplitude scale
@pytest.mark.parametrize("amplitude, offset", [(0.02, 0.003), (1e-4, -0.25)])
def test_sine_and_dc(amplitude, offset):
    time = grid()
    spectrum = Spectrum(time, offset + sine(time, F_IF, amplitude) + sine(time, F_LO, 0.5 * amplitude))
    assert spectrum.peak(F_IF) == pytest.approx(amplitude, rel=1e-6)
    assert spectrum.peak(F_LO) == pytest.approx(0.5 * amplitude, rel=1e-6)
    assert spectrum.dc() == pytest.approx(offset, rel=1e-9)


def test_bins_of_the_benches():
    assert Spectrum(grid(), np.zeros(POINTS + 1)).bin(F_LO) == 1224
    assert Spectrum(grid(125e-9, 8192), np.zeros(8193)).bin(F_LO) == 306


# whole cycles
def test_window_not_whole_cycles():
    spectrum = Spectrum(grid(500.1e-9), np.zeros(POINTS + 1), "conversion.dat")
    with pytest.raises(SpectrumError, match=r"conversion\.dat: 2e\+06 Hz makes 1\.000200 cycles "
                                            r"in the 500\.1 ns window"):
        spectrum.bin(F_IF)


def test_frequency_not_whole_cycles():
    spectrum = Spectrum(grid(), np.zeros(POINTS + 1))
    with pytest.raises(SpectrumError, match=r"2\.4481e\+09 Hz makes 1224\.050000 cycles"):
        spectrum.peak(2.4481e9)


def test_above_nyquist():
    with pytest.raises(SpectrumError, match="above the Nyquist"):
        Spectrum(grid(125e-9, 64), np.zeros(65)).bin(F_LO)


# sample spacing
def test_uneven_samples():
    time = grid()
    time[1000] += 0.01 * WINDOW / POINTS
    with pytest.raises(SpectrumError, match="bench.dat: the samples are not evenly spaced"):
        Spectrum(time, np.zeros(POINTS + 1), "bench.dat")


def test_written_time_resolution():
    time = np.array([float(f"{value:.8e}") for value in grid()])
    Spectrum(time, np.zeros(POINTS + 1))


# carrier against the floor
@pytest.mark.parametrize("margin, found", [(19.9, False), (20.1, True)])
def test_carrier_margin(margin, found):
    floor = 1e-5
    amplitude = floor * 10 ** (margin / 20)
    spectrum = Spectrum(grid(), shaped(floor, {1: amplitude, 1224: 0.1}))
    assert spectrum.floor((F_LO,)) == pytest.approx(floor, rel=1e-9)
    if found:
        assert spectrum.carrier(F_IF, (F_LO,)) == pytest.approx(amplitude, rel=1e-9)
    else:
        with pytest.raises(SpectrumError, match=r"no carrier at 2e\+06 Hz, 19\.9 dB over the floor"):
            spectrum.carrier(F_IF, (F_LO,))


def test_spur_under_the_floor():
    floor = 1e-5
    spectrum = Spectrum(grid(), shaped(floor, {1: 0.01, 1224: 1e-7}))
    assert spectrum.relative(F_LO, 0.01, (F_IF,)) == pytest.approx(-60.0, abs=1e-9)


# engineering numbers
@pytest.mark.parametrize("text, unit, value", [
    ("2M", "", 2e6), ("2.448G", "", 2.448e9), ("10m", "", 0.01), ("200f", "", 200e-15),
    ("2meg", "", 2e6), ("2MEG", "", 2e6), ("2MHz", "Hz", 2e6), ("2.448GHz", "Hz", 2.448e9),
    ("10mV", "V", 0.01), ("4u", "", 4e-6), ("1e-3", "", 1e-3), (" 27 ", "", 27.0)])
def test_engineering(text, unit, value):
    assert engineering(text, unit) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("two", "is not a number"), ("", "is not a number"), ("2,5M", "is not a number"),
    ("2.4.4G", "is not a number"), ("2x", "unknown prefix 'x'"), ("2MHz", "unknown prefix 'MHz'")])
def test_engineering_garbage(text, message):
    with pytest.raises(SpectrumError, match=message):
        engineering(text)


# wrdata files
def test_good_file(tmp_path):
    path = tmp_path / "conversion.dat"
    write_waves(path)
    time, columns = read_data(path, WAVES)
    assert time.shape == (33,) and set(columns) == set(WAVES)
    assert columns["i(vdd)"][0] == -50e-6
    assert math.isclose(time[-1] - time[0], 2e-9, rel_tol=1e-9)


def truncated(lines):
    return lines[:-1] + [lines[-1][:len(lines[-1]) // 2]]


def text_in_number(lines):
    return lines[:6] + [lines[6].replace("e-07", "e-0x", 1)] + lines[7:]


def missing_field(lines):
    return lines[:10] + [lines[10].rsplit(" ", 1)[0]] + lines[11:]


def non_finite(lines):
    return lines[:4] + [" ".join(lines[4].split()[:3] + ["nan"])] + lines[5:]


@pytest.mark.parametrize("change, message", [
    (truncated, "line 34 has 2 fields, not 4"),
    (text_in_number, "line 7 is not numeric"),
    (missing_field, "line 11 has 3 fields, not 4"),
    (non_finite, "holds values that are not finite"),
    (lambda lines: [lines[0].replace("time", "index")] + lines[1:], "does not name the columns"),
    (lambda lines: lines[1:], "does not name the columns"),
    (lambda lines: [lines[0].replace("i(vdd)", "vdd#branch")] + lines[1:], r"lacks i\(vdd\)"),
    (lambda lines: lines[:3], "holds 2 rows, too few"),
    (lambda lines: [], "is empty")])
def test_bad_file(tmp_path, change, message):
    path = tmp_path / "conversion.dat"
    lines = change(write_waves(path))
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(SpectrumError, match=message) as error:
        read_data(path, WAVES)
    assert str(path) in str(error.value)


def test_missing_file(tmp_path):
    path = tmp_path / "conversion.dat"
    with pytest.raises(SpectrumError, match=re.escape(f"{path} is missing")):
        read_data(path, WAVES)
