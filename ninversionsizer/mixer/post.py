"""Figures of the mixer benches from the waveforms that each deck writes."""

import math
import sys
from pathlib import Path

import numpy as np

from .. import kit, postscript
from ..generated import read_made_from
from ..spectrum import Spectrum, SpectrumError, decibels, engineering, read_data

# IF tones of the bandwidth bench as multiples of f_if, the first one the reference. The others
# bracket a -3 dB point from 4 to 60 times f_if in steps of at most 1.29 in frequency.
BANDWIDTH_TONES = (1, 4, 5, 6, 7, 9, 11, 13, 16, 19, 23, 28, 34, 41, 50, 60)
MATCHING_IF = 8e6

# Two-tone plan of the iip3 bench: each IM3 product with the tone beside it
IIP3_TONES = (2e6, 3e6)
IIP3_PRODUCTS = {1e6: 2e6, 4e6: 3e6}
IIP3_RUNS = ("low", "high")
IIP3_WAVES = ("v(ifp)", "v(ifn)", "v(level)")
IIP3_SLOPE_TOLERANCE = 0.1
IIP3_LEVEL_STEP_DB = 3.0

# Noise windows hold four IF cycles, so the gain tone is on bin 4. The noise bins beside it span
# 0.5 to 3.5 MHz, over which the IF pole's |Z|^2 averages to within 0.5 % of its value at f_if.
NOISE_IF_CYCLES = 4
NOISE_BINS = (1, 2, 3, 5, 6, 7)
NOISE_WINDOWS = 3
NOISE_SIZING = ("supply_current", "load_density", "switch_density")

# IIP3 and the DSB noise figure are referred to a 50 Ohm differential source, noise at 290 K
REFERENCE_OHMS = 50.0
SOURCE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23

# LO cycles that the lo_load record must hold
LO_LOAD_CYCLES = 8
LO_LOAD_WAVES = ("v(lop)", "v(lon)", "i(vlop)", "i(vlon)")

# An RF pin whose in-phase charge is under this share of its Q / V reads as no capacitance,
# because the sign of a rounding residue says nothing.
CHARGE_ROUNDING = 1e-9

PRELAYOUT = kit.ROOT / "views" / "mixer" / "prelayout.toml"
NETLIST = kit.ROOT / "views" / "mixer" / "mixer.spice"
BIAS = kit.ROOT / "build" / "mixer" / "bias.spice"

WAVES = ("v(ifp)", "v(ifn)", "i(vdd)")
IF_WAVES = ("v(ifp)", "v(ifn)")
RF_PINS = ("rfp", "rfn")
RF_WAVES = tuple(f"v({pin})" for pin in RF_PINS) + tuple(f"q_{pin}" for pin in RF_PINS)
PRELAYOUT_RUN = "MIXER_PRELAYOUT_RUN"


class BenchError(RuntimeError):
    pass


def condition(name, environment, unit=""):
    """A corner parameter as signoff passes it to the post script."""
    key = f"SIGNOFF_{name.upper()}"
    if key not in environment:
        raise BenchError(f"{key} is not set")
    return engineering(environment[key], unit)


def differential(folder, bench):
    path = Path(folder) / f"{bench}.dat"
    time, columns = read_data(path, WAVES)
    return time, columns["v(ifp)"] - columns["v(ifn)"], columns["i(vdd)"], path


def tones(f_lo, f_rf):
    """Strong tones of a mixer output besides the IF: the LO, RF and their sum and harmonics."""
    return (f_lo, f_rf, 2 * f_lo, f_lo + f_rf, 2 * f_rf)


# RF input
def pin_charge_ratio(time, voltage, charge, frequency, others=(), source="data"):
    """Q / V of a pin at one frequency, with Q the charge into the pin.

    Both the voltage and the charge must carry a tone at the frequency, so an open or undriven
    pin fails instead of reading a small number.
    """
    voltages = Spectrum(time, voltage, f"{source} voltage")
    charges = Spectrum(time, charge, f"{source} charge")
    for quantity, spectrum in (("voltage", voltages), ("charge", charges)):
        try:
            spectrum.carrier(frequency, others)
        except SpectrumError as error:
            raise BenchError(f"{source}: no {quantity} at {frequency:g} Hz to read a capacitance "
                             f"from ({error})") from None
    index = voltages.bin(frequency)
    return complex(charges.amplitudes[index] / voltages.amplitudes[index])


def rf_capacitances(time, columns, f_lo, f_rf, source):
    """Capacitance of each RF pin at f_rf in F, Re(Q / V); each must be positive."""
    capacitances = {}
    for pin in RF_PINS:
        ratio = pin_charge_ratio(time, columns[f"v({pin})"], columns[f"q_{pin}"], f_rf,
                                 tones(f_lo, f_rf), f"{source} {pin.upper()}")
        if not ratio.real > CHARGE_ROUNDING * abs(ratio):
            raise BenchError(f"{source}: {pin.upper()} reads {ratio.real * 1e15:.4g} fF at "
                             f"{f_rf:g} Hz, which is no capacitance; check the sign of the "
                             "charge into the pin")
        capacitances[pin] = ratio.real
    return capacitances


# conversion
def conversion(folder, environment, rf_pins=True):
    """Figures of the conversion bench; rf_pins=False leaves out the RF input capacitance."""
    f_lo = condition("f_lo", environment, "Hz")
    f_if = condition("f_if", environment, "Hz")
    rf_amp = condition("rf_amp", environment, "V")
    path = Path(folder) / "conversion.dat"
    time, columns = read_data(path, WAVES + (RF_WAVES if rf_pins else ()), error=BenchError)
    output, supply = columns["v(ifp)"] - columns["v(ifn)"], columns["i(vdd)"]
    spectrum = Spectrum(time, output, str(path))
    f_rf = f_lo + f_if
    others = tones(f_lo, f_rf)
    carrier = spectrum.carrier(f_if, others)
    current = -float(np.mean(supply[:-1]))
    if not current > 0:
        raise BenchError(f"{path}: the supply sinks {-current:g} A instead of sourcing current")
    gain = decibels(carrier, rf_amp)
    figures = {"cg_db": gain,
               "lo_if_dbc": spectrum.relative(f_lo, carrier, (f_if,) + others[1:]),
               "idd_ua": current * 1e6}

    # make prelayout measures the schematic gain that cg_loss_db is taken against
    if environment.get(PRELAYOUT_RUN) != "1":
        corner = environment.get("SIGNOFF_CORNER")
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set")
        figures["cg_loss_db"] = prelayout_gain(corner) - gain
    if rf_pins:
        pins = rf_capacitances(time, columns, f_lo, f_rf, str(path))
        figures["rf_cin_ff"] = max(pins.values()) * 1e15
    return figures


def prelayout_gain(corner, path=PRELAYOUT, netlist=NETLIST, bias=BIAS):
    """Schematic gain at a corner, from a file made from the committed netlist and the bias."""
    data = read_made_from(path, "make prelayout",
                          {"netlist_sha256": (netlist, "from another netlist"),
                           "bias_sha256": (bias, "with another bias")}, BenchError)
    gains = data.get("cg_db")
    if not isinstance(gains, dict):
        raise BenchError(f"{path} has no [cg_db] table")
    if corner not in gains:
        raise BenchError(f"{path} has no gain at corner {corner}")
    gain = gains[corner]
    if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
        raise BenchError(f"{path}: the gain at {corner} is {gain!r}, not a number")
    return float(gain)


# bandwidth
def bandwidth_frequency(frequencies, gains):
    """Where the gain falls 3 dB under the first tone's, on a log frequency axis.

    The point must lie between two tones above the first, so a plan that does not bracket it
    fails.
    """
    target = gains[0] - 3.0
    if gains[1] <= target:
        raise BenchError(f"the tone at {frequencies[1] / 1e6:g} MHz is already "
                         f"{gains[0] - gains[1]:.2f} dB down, so no two tones bracket the -3 dB "
                         "point; move the tones down")
    for index in range(2, len(gains)):
        if gains[index] <= target:
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
            return math.exp(low + share * (high - low))
    raise BenchError(f"no tone is 3 dB down, the highest at {frequencies[-1] / 1e6:g} MHz is "
                     f"{gains[0] - gains[-1]:.2f} dB down; move the tones up")


def tone_frequencies(f_if):
    return [multiple * f_if for multiple in BANDWIDTH_TONES]


def tone_carriers(spectrum, f_lo, f_if, present=None):
    """Amplitude of each IF tone of the bandwidth bench, or of those present."""
    frequencies = tone_frequencies(f_if)
    others = []
    for frequency in frequencies:
        others += tones(f_lo, f_lo + frequency)
    others = tuple(dict.fromkeys(others))
    return {frequency: spectrum.carrier(frequency, tuple(other for other in frequencies
                                                         if other != frequency) + others)
            for frequency in (frequencies if present is None else present)}


def tone_gains(folder, environment, bench="bandwidth", present=None):
    """Conversion gain in dB at each IF tone of the bandwidth bench, which shares rf_amp."""
    f_lo = condition("f_lo", environment, "Hz")
    f_if = condition("f_if", environment, "Hz")
    tone_amp = condition("rf_amp", environment, "V") / len(BANDWIDTH_TONES)
    time, output, _, path = differential(folder, bench)
    carriers = tone_carriers(Spectrum(time, output, str(path)), f_lo, f_if, present)
    return {frequency: decibels(carrier, tone_amp) for frequency, carrier in carriers.items()}


def bandwidth(folder, environment):
    gains = tone_gains(folder, environment)
    return {"if_bw_mhz": bandwidth_frequency(list(gains), list(gains.values())) / 1e6}


# matching
def matching(folder, environment):
    f_lo = condition("f_lo", environment, "Hz")
    time, output, _, path = differential(folder, "matching")
    spectrum = Spectrum(time, output, str(path))
    others = tones(f_lo, f_lo + MATCHING_IF)
    carrier = spectrum.carrier(MATCHING_IF, others)
    return {"if_offset_mv": spectrum.dc() * 1e3,
            "lo_if_dbc": spectrum.relative(f_lo, carrier, (MATCHING_IF,) + others[1:])}


# noise
def noise_windows(time, output, f_if, source):
    """Spectra of the whole windows of f_if cycles that a record holds, at least NOISE_WINDOWS."""
    window = NOISE_IF_CYCLES / f_if
    count = (time[-1] - time[0]) / window
    whole = round(count)
    if abs(count - whole) > 1e-3:
        raise BenchError(f"{source} spans {count:.4f} noise windows, not a whole number")
    if whole < NOISE_WINDOWS:
        raise BenchError(f"{source} holds {whole} noise windows, fewer than the "
                         f"{NOISE_WINDOWS} needed")
    points = (len(time) - 1) / whole
    if points != int(points):
        raise BenchError(f"{source}: {len(time) - 1} samples do not split into {whole} windows")
    points = int(points)
    return [Spectrum(time[start:start + points + 1], output[start:start + points + 1],
                     f"{source} window {index + 1}")
            for index, start in enumerate(range(0, whole * points, points))]


def bin_densities(spectrum, f_if):
    """One-sided densities of the noise bins of one window."""
    if spectrum.bin(f_if) != NOISE_IF_CYCLES:
        raise BenchError(f"{spectrum.source}: f_if is not on bin {NOISE_IF_CYCLES}")
    if len(spectrum.amplitudes) <= max(NOISE_BINS):
        raise BenchError(f"{spectrum.source} has too few samples for the noise bins")
    return [2 * spectrum.window * abs(spectrum.amplitudes[index]) ** 2 for index in NOISE_BINS]


def if_noise(spectra, f_if):
    """IF amplitude at f_if and the mean one-sided noise density of the bins beside it."""
    carriers, powers = [], []
    for spectrum in spectra:
        powers += bin_densities(spectrum, f_if)
        carriers.append(spectrum.carrier(f_if))
    return float(np.mean(carriers)), float(np.mean(powers))


def dsb_noise_figure(density, gain):
    """Noise figure with the source's noise converted from both sidebands at the same gain."""
    source = 2 * gain ** 2 * 4 * BOLTZMANN * SOURCE_KELVIN * REFERENCE_OHMS
    return 10 * math.log10(1 + density / source)


def noise_sizing(path):
    """Densities that the deck's operating point and .noise gave, one named row."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) != 2 or len(lines[0].split()) != len(lines[1].split()):
        raise BenchError(f"{path} is not one row of named values")
    try:
        values = dict(zip(lines[0].split(), (float(field) for field in lines[1].split())))
    except ValueError:
        raise BenchError(f"{path}: the values are not numeric") from None
    for name in NOISE_SIZING:
        if name not in values:
            raise BenchError(f"{path} lacks {name}")
        if not math.isfinite(values[name]) or not values[name] > 0:
            raise BenchError(f"{path}: {name} is {values[name]:g}, not a positive number")
    return values


def noise(folder, environment):
    f_if = condition("f_if", environment, "Hz")
    rf_amp = condition("rf_amp", environment, "V")
    noise_sizing(Path(folder) / "noise_sizing.dat")
    path = Path(folder) / "noise.dat"
    time, columns = read_data(path, IF_WAVES, error=BenchError)
    output = columns["v(ifp)"] - columns["v(ifn)"]
    carrier, density = if_noise(noise_windows(time, output, f_if, str(path)), f_if)
    return {"nf_dsb_db": dsb_noise_figure(density, carrier / rf_amp)}


# LO drive
def swing_charge(time, voltage, current):
    """Charge into a pin while its voltage rises minus the charge while it falls.

    A DC current cancels over whole cycles, so only the charge that a CMOS driver takes from
    its supply is left.
    """
    step = np.diff(time)
    rising = np.sign(np.diff(voltage))
    return float(np.sum(rising * (current[:-1] + current[1:]) / 2 * step))


def lo_load(folder, environment):
    f_lo = condition("f_lo", environment, "Hz")
    vdd = condition("vdd", environment, "V")
    path = Path(folder) / "lo_load.dat"
    time, columns = read_data(path, LO_LOAD_WAVES, error=BenchError)
    cycles = (time[-1] - time[0]) * f_lo
    whole = round(cycles)
    if abs(cycles - whole) > 1e-3:
        raise BenchError(f"{path} spans {cycles:.4f} LO cycles, not a whole number")
    if whole < LO_LOAD_CYCLES:
        raise BenchError(f"{path} spans {whole} LO cycles, fewer than the "
                         f"{LO_LOAD_CYCLES} needed")

    # i(vlop) flows out of the pin into the source
    charge = sum(swing_charge(time, columns[f"v({pin})"], -columns[f"i(v{pin})"]) / 2
                 for pin in ("lop", "lon"))
    return {"lo_drive_uw": vdd * f_lo * charge / whole * 1e6}


# IIP3
def dbm(amplitude, resistance=REFERENCE_OHMS):
    """Power of a sine of the given peak voltage into the resistance, in dBm."""
    if not amplitude > 0:
        raise BenchError(f"a tone of {amplitude:g} V peak has no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def two_tone_run(folder, name, f_lo):
    """Tone amplitude and the IF amplitudes of the tones and IM3 products of one run."""
    path = Path(folder) / f"iip3_{name}.dat"
    time, columns = read_data(path, IIP3_WAVES, error=BenchError)
    level = columns["v(level)"]
    amplitude = float(level[0])
    if not amplitude > 0 or np.max(np.abs(level - amplitude)) > 1e-9 * amplitude:
        raise BenchError(f"{path}: the level node is not one positive value")
    spectrum = Spectrum(time, columns["v(ifp)"] - columns["v(ifn)"], str(path))
    bins = IIP3_TONES + tuple(IIP3_PRODUCTS)
    others = ()
    for tone in IIP3_TONES:
        others += tones(f_lo, f_lo + tone)
    others = tuple(dict.fromkeys(others))
    return amplitude, {frequency: spectrum.carrier(frequency, tuple(other for other in bins
                                                                    if other != frequency)
                                                   + others)
                       for frequency in bins}


def slope(low, high, low_level, high_level):
    return math.log(high / low) / math.log(high_level / low_level)


def intercepts(level, outputs):
    """IIP3 in dBm on each IM3 side, from the tone level and the output amplitudes."""
    return {product: dbm(level) + decibels(outputs[tone], outputs[product]) / 2
            for product, tone in IIP3_PRODUCTS.items()}


def iip3(folder, environment):
    f_lo = condition("f_lo", environment, "Hz")
    (low_level, low), (high_level, high) = (two_tone_run(folder, name, f_lo)
                                            for name in IIP3_RUNS)
    step = decibels(high_level, low_level)
    if not step >= IIP3_LEVEL_STEP_DB:
        raise BenchError(f"the high level is {step:.2f} dB over the low one, under the "
                         f"{IIP3_LEVEL_STEP_DB:g} dB needed for a slope")

    # slopes between the two levels, 1 for the tones and 3 for IM3
    figures = {}
    for frequency, expected in [(tone, 1) for tone in IIP3_TONES] + [(product, 3) for product
                                                                       in IIP3_PRODUCTS]:
        value = slope(low[frequency], high[frequency], low_level, high_level)
        if abs(value - expected) > IIP3_SLOPE_TOLERANCE * expected:
            raise BenchError(f"the IF at {frequency / 1e6:g} MHz rises with slope {value:.3f} "
                             f"from {low_level * 1e3:g} to {high_level * 1e3:g} mV, not "
                             f"{expected} within {IIP3_SLOPE_TOLERANCE:.0%}")
        kind = "im3" if expected == 3 else "tone"
        figures[f"{kind}_slope_{frequency / 1e6:g}mhz"] = value

    # intercept at the low level, the worse side printed as the figure
    sides = intercepts(low_level, low)
    products = max(decibels(low[product], low[tone]) for product, tone in IIP3_PRODUCTS.items())
    return {"iip3_dbm": min(sides.values()),
            **{f"iip3_{product / 1e6:g}mhz_dbm": value for product, value in sides.items()},
            "im3_dbc": products, **figures}


def iip3_floor(folder, environment):
    """The iip3 runs with the 3 MHz tone alone: what the IM3 bins hold without IM3."""
    f_lo = condition("f_lo", environment, "Hz")
    tone = IIP3_TONES[1]
    figures = {}
    for name in IIP3_RUNS:
        path = Path(folder) / f"iip3_{name}.dat"
        time, columns = read_data(path, IIP3_WAVES, error=BenchError)
        spectrum = Spectrum(time, columns["v(ifp)"] - columns["v(ifn)"], str(path))
        others = tuple(IIP3_PRODUCTS) + tones(f_lo, f_lo + tone)
        carrier = spectrum.carrier(tone, others)
        figures[f"floor_{name}_dbc"] = max(spectrum.relative(product, carrier, others)
                                           for product in IIP3_PRODUCTS)
    return figures


BENCHES = {"conversion": conversion, "bandwidth": bandwidth, "matching": matching,
           "lo_load": lo_load, "iip3": iip3, "iip3_floor": iip3_floor, "noise": noise}


def main(arguments=None, environment=None):
    return postscript.run("python -m ninversionsizer.mixer.post", BENCHES,
                          (BenchError, SpectrumError, OSError), arguments, environment)


if __name__ == "__main__":
    sys.exit(main())
