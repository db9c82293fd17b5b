"""Coherent FFT of the waveforms that a bench writes with wrdata."""

import math
import re
from pathlib import Path

import numpy as np

# A bin counts as a whole number of cycles within this share of one cycle.
CYCLE_TOLERANCE = 1e-6

# A carrier must stand this far above the median of the other bins.
CARRIER_MARGIN_DB = 20.0

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}


class SpectrumError(RuntimeError):
    pass


def engineering(text, unit=""):
    """A number with an SI prefix as the limits file writes it, where M is mega."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([a-zA-Z]*)\s*", text)
    if not match:
        raise SpectrumError(f"{text!r} is not a number")
    value, suffix = float(match.group(1)), match.group(2)
    if unit and suffix.endswith(unit):
        suffix = suffix[:-len(unit)]
    if suffix == "":
        return value
    if suffix == "M":
        return value * 1e6
    scale = SUFFIXES.get(suffix.lower())
    if scale is None:
        raise SpectrumError(f"{text!r} has an unknown prefix {suffix!r}")
    return value * scale


def read_data(path, columns, scale="time", least=3, error=SpectrumError):
    """Scale and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise error(f"{path} is empty, so the first line does not name the columns")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise error(f"{path}: the first line does not name the columns")
    missing = [name for name in columns if name not in names]
    if missing:
        raise error(f"{path} lacks {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path} line {number} is not numeric") from None
    data = np.asarray(rows).reshape(len(rows), len(names))
    if data.shape[0] < least:
        raise error(f"{path} holds {data.shape[0]} rows, too few rows, at least {least}")
    if not np.all(np.isfinite(data)):
        raise error(f"{path} holds values that are not finite")
    return data[:, 0], {name: data[:, names.index(name)] for name in columns}


class Spectrum:
    """One-sided spectrum of a waveform over a window sampled on a uniform grid.

    The grid holds both ends of the window, so the last sample is dropped.
    """

    def __init__(self, time, values, source="data"):
        time = np.asarray(time, dtype=float)
        steps = np.diff(time)
        step = (time[-1] - time[0]) / (len(time) - 1)
        if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
            raise SpectrumError(f"{source}: the samples are not evenly spaced")
        self.source = source
        self.points = len(time) - 1
        self.window = step * self.points
        self.amplitudes = np.fft.rfft(np.asarray(values, dtype=float)[:-1]) / self.points

    def bin(self, frequency):
        cycles = frequency * self.window
        index = round(cycles)
        if abs(cycles - index) > CYCLE_TOLERANCE * max(1.0, cycles):
            raise SpectrumError(f"{self.source}: {frequency:g} Hz makes {cycles:.6f} cycles in the "
                                f"{self.window * 1e9:g} ns window, not a whole number")
        if not 0 <= index < len(self.amplitudes):
            raise SpectrumError(f"{self.source}: {frequency:g} Hz is above the Nyquist frequency")
        return index

    def dc(self):
        return float(self.amplitudes[0].real)

    def peak(self, frequency):
        index = self.bin(frequency)
        if index == 0:
            raise SpectrumError(f"{self.source}: a tone at 0 Hz has no peak amplitude")
        return 2 * float(abs(self.amplitudes[index]))

    def floor(self, tones=()):
        """Median peak amplitude of the bins that hold none of the given tones."""
        others = np.ones(len(self.amplitudes), dtype=bool)
        others[0] = False
        for frequency in tones:
            others[self.bin(frequency)] = False
        return 2 * float(np.median(np.abs(self.amplitudes[others])))

    def carrier(self, frequency, tones=()):
        """Peak amplitude of a tone that must stand clear of the floor."""
        amplitude = self.peak(frequency)
        floor = self.floor(tuple(tones) + (frequency,))
        if not amplitude > floor * 10 ** (CARRIER_MARGIN_DB / 20):
            raise SpectrumError(f"{self.source}: no carrier at {frequency:g} Hz, "
                                f"{decibels(amplitude, floor):.1f} dB over the floor, "
                                f"under the {CARRIER_MARGIN_DB:g} dB needed")
        return amplitude

    def relative(self, frequency, carrier, tones=()):
        """A spur against the carrier in dB, read no lower than the floor."""
        spur = max(self.peak(frequency), self.floor(tuple(tones) + (frequency,)))
        return decibels(spur, carrier)


def decibels(value, reference):
    if not value > 0 or not reference > 0:
        raise SpectrumError(f"cannot take {value:g} against {reference:g} in dB")
    return 20 * math.log10(value / reference)
