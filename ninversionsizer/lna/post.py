"""Figures of the LNA benches from the data that each deck writes."""

import math
import sys
from pathlib import Path

import numpy as np

from .. import kit, postscript
from ..generated import read_made_from
from ..spectrum import Spectrum, SpectrumError, decibels, engineering, read_data

# Every figure is referred to a 50 Ohm source, its noise at 290 K
REFERENCE_OHMS = 50.0
SOURCE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23

# sweeps the ac bench must hold
BAND_POINTS = 21
STABILITY_LOW = 100e6
STABILITY_HIGH = 10e9
STABILITY_POINTS = 200
FREQUENCY_SHARE = 1e-6

# A source that should be off may hold only rounding against the one that drives
SILENT_SHARE = 1e-12

# Two-tone plan of the iip3 bench: the tones at f_rf and f_rf + 1 MHz, each IM3 product with the
# tone beside it
TONE_SPACING = 1e6
IIP3_RUNS = ("low", "high")
IIP3_WAVES = ("v(out)", "v(level)")
IIP3_SLOPE_TOLERANCE = 0.1
IIP3_LEVEL_STEP_DB = 3.0

PRELAYOUT = kit.ROOT / "views" / "lna" / "prelayout.toml"
NETLIST = kit.ROOT / "build" / "lna" / "lna.spice"
NETWORK = kit.ROOT / "build" / "lna" / "network.spice"
PRELAYOUT_RUN = "LNA_PRELAYOUT_RUN"


class BenchError(RuntimeError):
    pass


def condition(name, environment, unit=""):
    """A corner parameter as signoff passes it to the post script."""
    key = f"SIGNOFF_{name.upper()}"
    if key not in environment:
        raise BenchError(f"{key} is not set")
    try:
        return engineering(environment[key], unit)
    except SpectrumError as error:
        raise BenchError(f"{key}: {error}") from None


# data files
def numeric_lines(path, scale):
    """Names of the first line and the numeric rows of a wrdata file, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].split() or (scale and lines[0].split()[0] != scale):
        raise BenchError(f"{path}: the first line does not name the columns")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
    data = np.asarray(rows, dtype=float).reshape(len(rows), len(names))
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds values that are not finite")
    return names, data


def read_row(path, names):
    """Named values of an operating point, one row under its names."""
    header, data = numeric_lines(path, None)
    if data.shape[0] != 1:
        raise BenchError(f"{path} holds {data.shape[0]} rows, not one")
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return {name: float(data[0, header.index(name)]) for name in names}


def read_complex(path, names, least=1):
    """Frequency and the named complex vectors of an .ac run, each written as real and imaginary."""
    header, data = numeric_lines(path, "frequency")
    if data.shape[0] < least:
        raise BenchError(f"{path} holds {data.shape[0]} rows, fewer than {least}")
    frequency = data[:, 0]
    if not np.all(frequency > 0) or not np.all(np.diff(frequency) > 0):
        raise BenchError(f"{path}: the frequency does not rise from above zero")
    vectors = {}
    for name in names:
        columns = [index for index, column in enumerate(header) if column == name]
        if not columns:
            raise BenchError(f"{path} lacks {name}")
        if len(columns) != 2 or columns[1] != columns[0] + 1:
            raise BenchError(f"{path}: {name} is not one real and one imaginary column")
        vectors[name] = data[:, columns[0]] + 1j * data[:, columns[1]]
    return frequency, vectors


def same_frequency(value, expected):
    return abs(value - expected) <= FREQUENCY_SHARE * expected


def check_sweep(path, frequency, low, high, points):
    if not (same_frequency(frequency[0], low) and same_frequency(frequency[-1], high)):
        raise BenchError(f"{path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not from "
                         f"{low:g} to {high:g} Hz")
    if len(frequency) < points:
        raise BenchError(f"{path} holds {len(frequency)} frequencies, fewer than {points}")


def drive(source, path, name):
    """The open-circuit voltage of a driving source, which must be on at every frequency."""
    if not np.all(np.abs(source) > 0):
        raise BenchError(f"{path}: {name} is off, so it drives nothing")
    return source


def silent(source, reference, path, name):
    if np.any(np.abs(source) > SILENT_SHARE * np.abs(reference)):
        raise BenchError(f"{path}: {name} drives as well, so the port is not a termination")


def reflection(voltage, source):
    """S11 of a port fed from a 50 Ohm source of the given open-circuit voltage."""
    return 2 * voltage / source - 1


# supply current
def supply_current(folder):
    path = Path(folder) / "ac_op.dat"
    current = -read_row(path, ("i(vdd)",))["i(vdd)"]
    if not current > 0:
        raise BenchError(f"{path}: the supply sinks {-current:g} A instead of sourcing current")
    return current


# input match
def input_match(folder, environment):
    """Largest |S11| over the band in dB, with the frequency where it is largest."""
    low = condition("f_low", environment, "Hz")
    high = condition("f_high", environment, "Hz")
    path = Path(folder) / "ac_band.dat"
    frequency, vectors = read_complex(path, ("v(source)", "v(board)"))
    check_sweep(path, frequency, low, high, BAND_POINTS)
    source = drive(vectors["v(source)"], path, "v(source)")
    magnitude = np.abs(reflection(vectors["v(board)"], source))
    worst = int(np.argmax(magnitude))
    if not magnitude[worst] > 0:
        raise BenchError(f"{path}: S11 is exactly zero over the band, which no real network gives")
    return 20 * math.log10(magnitude[worst]), float(frequency[worst])


# voltage gain
def voltage_gain(folder, environment):
    """20 log10 |v(out) / (vs / 2)| at f_rf, vs the source's open-circuit voltage."""
    f_rf = condition("f_rf", environment, "Hz")
    path = Path(folder) / "ac_gain.dat"
    frequency, vectors = read_complex(path, ("v(source)", "v(out)"))
    if len(frequency) != 1 or not same_frequency(frequency[0], f_rf):
        raise BenchError(f"{path} is not one point at f_rf = {f_rf:g} Hz")
    source = drive(vectors["v(source)"], path, "v(source)")
    gain = abs(vectors["v(out)"][0] / (source[0] / 2))
    if not gain > 0:
        raise BenchError(f"{path}: OUT carries no signal at f_rf")
    return 20 * math.log10(gain)


# stability
def scattering(folder):
    """Frequency and S of the two-port from the run with each port driven."""
    first = Path(folder) / "ac_port1.dat"
    second = Path(folder) / "ac_port2.dat"
    names = ("v(source)", "v(board)", "v(port2_source)", "v(port2)")
    frequency, one = read_complex(first, names, least=2)
    check_sweep(first, frequency, STABILITY_LOW, STABILITY_HIGH, STABILITY_POINTS)
    other_frequency, two = read_complex(second, names, least=2)
    if len(other_frequency) != len(frequency) or not np.allclose(other_frequency, frequency,
                                                                 rtol=FREQUENCY_SHARE, atol=0):
        raise BenchError(f"{first} and {second} are not at the same frequencies")
    source_one = drive(one["v(source)"], first, "v(source)")
    silent(one["v(port2_source)"], source_one, first, "v(port2_source)")
    source_two = drive(two["v(port2_source)"], second, "v(port2_source)")
    silent(two["v(source)"], source_two, second, "v(source)")
    s11 = reflection(one["v(board)"], source_one)
    s21 = 2 * one["v(port2)"] / source_one
    s12 = 2 * two["v(board)"] / source_two
    s22 = reflection(two["v(port2)"], source_two)
    return frequency, s11, s12, s21, s22


def rollett(s11, s12, s21, s22):
    """Rollett K and B1 at each frequency."""
    s11, s12, s21, s22 = (np.asarray(value, dtype=complex) for value in (s11, s12, s21, s22))
    determinant = s11 * s22 - s12 * s21
    transfer = np.abs(s12 * s21)
    if not np.all(transfer > 0):
        raise BenchError("S12 S21 is zero at some frequency, where K is not defined; check that "
                         "both ports reach the block")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(determinant) ** 2) / (2 * transfer)
    b1 = 1 + np.abs(s11) ** 2 - np.abs(s22) ** 2 - np.abs(determinant) ** 2
    return k, b1


def stability(folder):
    frequency, s11, s12, s21, s22 = scattering(folder)
    k, b1 = rollett(s11, s12, s21, s22)
    least_k, least_b1 = int(np.argmin(k)), int(np.argmin(b1))
    return {"k_min": float(k[least_k]), "k_min_ghz": float(frequency[least_k]) / 1e9,
            "b1_min": float(b1[least_b1]), "b1_min_ghz": float(frequency[least_b1]) / 1e9}


# schematic gain that gain_loss_db is taken against
def prelayout_record(corner, path=PRELAYOUT, netlist=NETLIST, network=NETWORK):
    """Schematic gain and conditions of a corner, from a file made from this netlist and network."""
    data = read_made_from(path, "make prelayout BLOCK=lna",
                          {"netlist_sha256": (netlist, "from another netlist"),
                           "network_sha256": (network, "with another network")}, BenchError)
    corners = data.get("corner")
    if not isinstance(corners, dict):
        raise BenchError(f"{path} has no [corner] tables")
    if corner not in corners or not isinstance(corners[corner], dict):
        raise BenchError(f"{path} has no gain at corner {corner}")
    record = corners[corner]
    gain = record.get("gain_db")
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
        raise BenchError(f"{path}: the gain at {corner} is {gain!r}, not a number")
    conditions = record.get("conditions")
    if not isinstance(conditions, dict) or not conditions:
        raise BenchError(f"{path}: the gain at {corner} has no conditions")
    return float(gain), conditions


def same_conditions(conditions, environment):
    """Whether the run is at the conditions that the schematic gain was taken at."""
    for name, value in conditions.items():
        key = f"SIGNOFF_{name.upper()}"
        if key not in environment:
            raise BenchError(f"{key} is not set")
        try:
            recorded, running = engineering(str(value)), engineering(environment[key])
        except SpectrumError as error:
            raise BenchError(f"{key}: {error}") from None
        if not math.isclose(recorded, running, rel_tol=1e-9, abs_tol=1e-12):
            return False
    return True


# benches
def ac(folder, environment):
    current = supply_current(folder)
    s11, worst = input_match(folder, environment)
    gain = voltage_gain(folder, environment)
    figures = {"idd_ua": current * 1e6, "s11_db": s11, "s11_max_ghz": worst / 1e9,
               "gain_db": gain, **stability(folder)}

    # make prelayout measures the schematic gain that gain_loss_db is taken against
    if environment.get(PRELAYOUT_RUN) != "1":
        corner = environment.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set")
        schematic, conditions = prelayout_record(corner, PRELAYOUT, NETLIST, NETWORK)

        # A run with an `at` condition has no schematic gain of its own, and no row asks for one
        if same_conditions(conditions, environment):
            figures["gain_loss_db"] = schematic - gain
        else:
            print(f"post ac: no gain_loss_db, because the run is not at the conditions of "
                  f"corner {corner}", file=sys.stderr)
    return figures


def noise(folder, environment):
    """Spot noise figure at f_rf, the source's own noise added at 290 K."""
    f_rf = condition("f_rf", environment, "Hz")
    gain_path = Path(folder) / "noise_gain.dat"
    frequency, vectors = read_complex(gain_path, ("v(source)", "v(out)"))
    if len(frequency) != 1 or not same_frequency(frequency[0], f_rf):
        raise BenchError(f"{gain_path} is not one point at f_rf = {f_rf:g} Hz")
    source = drive(vectors["v(source)"], gain_path, "v(source)")
    gain = abs(vectors["v(out)"][0] / source[0])
    if not gain > 0:
        raise BenchError(f"{gain_path}: OUT carries no signal at f_rf")

    path = Path(folder) / "noise.dat"
    names, data = numeric_lines(path, "frequency")
    if "onoise_spectrum" not in names:
        raise BenchError(f"{path} lacks onoise_spectrum")
    if data.shape[0] != 1 or not same_frequency(data[0, 0], f_rf):
        raise BenchError(f"{path} is not one point at f_rf = {f_rf:g} Hz")
    density = data[0, names.index("onoise_spectrum")]
    if not density > 0:
        raise BenchError(f"{path}: the output noise is {density:g} V/sqrt(Hz), not a density")
    source_density = 4 * BOLTZMANN * SOURCE_KELVIN * REFERENCE_OHMS * gain ** 2
    return {"nf_db": 10 * math.log10(1 + density ** 2 / source_density)}


# IIP3
def available_dbm(amplitude, resistance=REFERENCE_OHMS):
    """Available power of a source of this open-circuit peak voltage, in dBm."""
    if not amplitude > 0:
        raise BenchError(f"a tone of {amplitude:g} V peak has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (8 * resistance) / 1e-3)


def two_tone_plan(f_rf):
    """The tones, and each IM3 product with the tone beside it."""
    tones = (f_rf, f_rf + TONE_SPACING)
    return tones, {f_rf - TONE_SPACING: tones[0], f_rf + 2 * TONE_SPACING: tones[1]}


def two_tone_run(folder, name, f_rf):
    """Tone level and the output amplitudes of the tones and IM3 products of one run."""
    path = Path(folder) / f"iip3_{name}.dat"
    time, columns = read_data(path, IIP3_WAVES, error=BenchError)
    level = columns["v(level)"]
    amplitude = float(level[0])
    if not amplitude > 0 or np.max(np.abs(level - amplitude)) > 1e-9 * amplitude:
        raise BenchError(f"{path}: the level node is not one positive value")
    spectrum = Spectrum(time, columns["v(out)"], str(path))
    tones, products = two_tone_plan(f_rf)
    bins = tones + tuple(products)
    return amplitude, {frequency: spectrum.carrier(frequency, bins) for frequency in bins}


def slope(low, high, low_level, high_level):
    return math.log(high / low) / math.log(high_level / low_level)


def iip3(folder, environment):
    f_rf = condition("f_rf", environment, "Hz")
    (low_level, low), (high_level, high) = (two_tone_run(folder, name, f_rf)
                                            for name in IIP3_RUNS)
    step = decibels(high_level, low_level)
    if not step >= IIP3_LEVEL_STEP_DB:
        raise BenchError(f"the high level is {step:.2f} dB over the low one, under the "
                         f"{IIP3_LEVEL_STEP_DB:g} dB needed for a slope")

    # slopes between the two levels, 1 for the tones and 3 for IM3
    tones, products = two_tone_plan(f_rf)
    sides = dict(zip(products, ("lower", "upper")))
    figures = {}
    for frequency, expected in [(tone, 1) for tone in tones] + [(product, 3)
                                                                 for product in products]:
        value = slope(low[frequency], high[frequency], low_level, high_level)
        offset = (frequency - f_rf) / 1e6
        if abs(value - expected) > IIP3_SLOPE_TOLERANCE * expected:
            raise BenchError(f"OUT at f_rf {offset:+g} MHz rises with slope {value:.3f} from "
                             f"{available_dbm(low_level):.1f} to {available_dbm(high_level):.1f} "
                             f"dBm, not {expected} within {IIP3_SLOPE_TOLERANCE:.0%}")
        if expected == 3:
            figures[f"im3_slope_{sides[frequency]}"] = value
        else:
            figures[f"tone_slope_{'lower' if frequency == tones[0] else 'upper'}"] = value

    # intercept at the low level, the worse side printed as the figure
    intercepts = {sides[product]: available_dbm(low_level)
                  + decibels(low[tone], low[product]) / 2
                  for product, tone in products.items()}
    return {"iip3_dbm": min(intercepts.values()),
            **{f"iip3_{side}_dbm": value for side, value in intercepts.items()}, **figures}


BENCHES = {"ac": ac, "noise": noise, "iip3": iip3}


def main(arguments=None, environment=None):
    return postscript.run("python -m ninversionsizer.lna.post", BENCHES,
                          (BenchError, SpectrumError, OSError), arguments, environment)


if __name__ == "__main__":
    sys.exit(main())
