"""Text that the tool writes for ngspice and values that an ngspice run prints."""

import math
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import kit
from .spectrum import SpectrumError, engineering

# IBIAS is given at 27 C, and the ptat and t_over_r laws scale it with the absolute temperature.
REFERENCE_KELVIN = 300.15
LAWS = ("fixed", "ptat", "t_over_r")
RESISTOR_SECTION = "reference_resistor"
BIAS_FIELDS = ("ibias_ua", "ibias_law", "lo_common_mode_v", "lo_amplitude_v", "settle_ns")
RESISTOR_FIELDS = ("width_um", "length_um", "ohms")

# sections of the kit's cornerRES.lib
RESISTOR_CORNERS = ("typ", "bcs", "wcs")

# reference element of each law in the bias deck
ELEMENTS = {"ireference": "fixed", "breference": "ptat", "freference": "t_over_r"}

RESISTANCE_TIMEOUT = 60


class BiasError(ValueError):
    pass


class ResistanceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Resistor:
    width_um: float
    length_um: float
    ohms: float


@dataclass(frozen=True)
class Bias:
    ibias_ua: float
    law: str
    lo_common_mode_v: float
    lo_amplitude_v: float
    settle_ns: float
    resistor: Resistor | None = None


def bias_field(section, name, where="[bias]"):
    if name not in section:
        raise BiasError(f"{where} lacks {name}")
    value = section[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BiasError(f"{where} {name} = {value!r} is not a number")
    return float(value)


def positive_field(section, name, where="[bias]"):
    value = bias_field(section, name, where)
    if not value > 0:
        raise BiasError(f"{where} {name} = {value:g} is not positive")
    return value


def known_fields(section, names, where):
    unknown = [name for name in section if name not in names]
    if unknown:
        raise BiasError(f"{where} has unknown {', '.join(unknown)}")


def read_bias(sizing):
    """The [bias] of a sizing and, for the t_over_r law, its [reference_resistor], checked."""
    section = sizing.get("bias") if isinstance(sizing, dict) else None
    if not isinstance(section, dict):
        raise BiasError("the sizing has no [bias]")
    known_fields(section, BIAS_FIELDS, "[bias]")
    if "ibias_law" not in section:
        raise BiasError("[bias] lacks ibias_law")
    law = section["ibias_law"]
    if law not in LAWS:
        raise BiasError(f"[bias] ibias_law = {law!r} is not one of {', '.join(LAWS)}")

    where = f"[{RESISTOR_SECTION}]"
    resistor = None
    if law == "t_over_r":
        table = sizing.get(RESISTOR_SECTION)
        if table is None:
            raise BiasError(f"the t_over_r law needs a {where}, and the sizing has none")
        if not isinstance(table, dict):
            raise BiasError(f"{RESISTOR_SECTION} = {table!r} is not a table")
        known_fields(table, RESISTOR_FIELDS, where)
        resistor = Resistor(*(positive_field(table, name, where) for name in RESISTOR_FIELDS))
    elif RESISTOR_SECTION in sizing:
        raise BiasError(f"the sizing has a {where}, which only the t_over_r law takes, "
                        f"and its law is {law}")

    return Bias(ibias_ua=positive_field(section, "ibias_ua"), law=law,
                lo_common_mode_v=bias_field(section, "lo_common_mode_v"),
                lo_amplitude_v=bias_field(section, "lo_amplitude_v"),
                settle_ns=positive_field(section, "settle_ns"), resistor=resistor)


def resistor_line(name, first, second, resistor):
    """A kit rppd of the resistor's size, its bulk on ground."""
    return (f"{name} {first} {second} 0 rppd w={resistor.width_um:g}u l={resistor.length_um:g}u "
            "b=0 m=1")


def bias_deck(sizing, header):
    """The bias of a sizing as ngspice parameters and the reference current source.

    Every bench includes this text, so none of it is typed in a deck. The reference is a
    subcircuit between the supply and the IBIAS pin.
    """
    bias = read_bias(sizing)
    lines = [f"* {header}",
             f".param lo_cm = {bias.lo_common_mode_v:.6g} lo_amp = {bias.lo_amplitude_v:.6g}",
             f".param ibias = {bias.ibias_ua:.6g}u",
             f".param settle = {bias.settle_ns:.6g}n"]
    if bias.law == "t_over_r":
        lines.append(f".param reference_ohms = {bias.resistor.ohms:.10g}")
    lines += ["", ".subckt reference supply out"]

    # ngspice evaluates temper only in B sources, and there at the temperature of the run.
    kelvin = f"(temper + 273.15) / {REFERENCE_KELVIN:g}"
    if bias.law == "fixed":
        lines.append("ireference supply out dc {ibias}")
    elif bias.law == "ptat":
        lines.append(f"breference supply out i = {{ibias}} * {kelvin}")
    else:
        lines += ["* beta multiplier, I = UT ln K / R, with a kit rppd as R",
                  f"bforce force 0 v = {{ibias * reference_ohms}} * {kelvin}",
                  resistor_line("xresistor", "force", "sense", bias.resistor),
                  "vsense sense 0 dc 0",
                  "freference supply out vsense 1"]
    lines.append(".ends reference")
    return "\n".join(lines) + "\n"


# off-chip matching network: sizing field, parameter name and SI prefix
NETWORK_FIELDS = {"c_match1_pf": ("c_match1", "p"), "l_match_nh": ("l_match", "n")}


def network_deck(sizing, header):
    """The [network] of a sizing as ngspice parameters, for the benches of the block."""
    section = sizing.get("network") if isinstance(sizing, dict) else None
    if not isinstance(section, dict):
        raise BiasError("the sizing has no [network]")
    known_fields(section, NETWORK_FIELDS, "[network]")
    lines = [f"* {header}"]
    for field, (name, prefix) in NETWORK_FIELDS.items():
        lines.append(f".param {name} = {positive_field(section, field, '[network]'):.10g}{prefix}")
    return "\n".join(lines) + "\n"


def deck_values(text):
    """Every plain .param value of a deck as written, by name."""
    values = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            values.update(re.findall(r"(\w+)\s*=\s*([^\s{}=]+)(?=\s|$)", line[6:]))
    return values


def deck_number(values, name, unit=""):
    """A deck value in a unit with an SI prefix, read exactly when it is written in that unit."""
    text = values[name]
    if unit and text.endswith(unit):
        try:
            return float(text[:-len(unit)])
        except ValueError:
            pass
    try:
        return engineering(text) / {"": 1, "u": 1e-6, "n": 1e-9}[unit]
    except SpectrumError:
        raise BiasError(f"the deck's {name} = {text} is not a number") from None


def read_bias_deck(text):
    """The bias that a bias deck, or a bench that includes one, was written from."""
    match = re.search(r"^\.subckt reference supply out\n(.*?)^\.ends reference$", text,
                      re.MULTILINE | re.DOTALL)
    if not match:
        raise BiasError("the deck has no reference subcircuit")
    names = {line.split()[0].lower() for line in match.group(1).splitlines() if line.strip()}
    laws = [law for element, law in ELEMENTS.items() if element in names]
    if len(laws) != 1:
        raise BiasError(f"the reference subcircuit has {len(laws)} reference elements, not one")
    law = laws[0]

    values = deck_values(text)
    missing = [name for name in ("lo_cm", "lo_amp", "ibias", "settle")
               + (("reference_ohms",) if law == "t_over_r" else ()) if name not in values]
    if missing:
        raise BiasError(f"the deck has no plain .param {', '.join(missing)}")
    resistor = None
    if law == "t_over_r":
        size = re.search(r"^xresistor force sense 0 rppd w=(\S+) l=(\S+) b=0 m=1$",
                         match.group(1), re.MULTILINE)
        if not size:
            raise BiasError("the reference subcircuit has no rppd xresistor")
        sizes = {"w": size.group(1), "l": size.group(2)}
        resistor = Resistor(deck_number(sizes, "w", "u"), deck_number(sizes, "l", "u"),
                            deck_number(values, "reference_ohms"))
    return Bias(ibias_ua=deck_number(values, "ibias", "u"), law=law,
                lo_common_mode_v=deck_number(values, "lo_cm"),
                lo_amplitude_v=deck_number(values, "lo_amp"),
                settle_ns=deck_number(values, "settle", "n"), resistor=resistor)


def reference_current(bias, temperature, resistance=None):
    """IBIAS in A at a temperature in C, as the bias deck's reference gives it.

    The t_over_r law needs the rppd's resistance at the corner and temperature, measured.
    """
    current = bias.ibias_ua * 1e-6
    if bias.law == "fixed":
        return current
    current *= (temperature + 273.15) / REFERENCE_KELVIN
    if bias.law == "ptat":
        return current
    if resistance is None:
        raise BiasError("the t_over_r law needs the rppd's resistance at the corner")
    if isinstance(resistance, bool) or not (math.isfinite(resistance) and resistance > 0):
        raise BiasError(f"rppd resistance {resistance!r} is not a positive number")
    return current * bias.resistor.ohms / resistance


# rppd resistance
RESISTANCE_DECK = """Reference rppd at res_{res} and {temperature:g} C
.lib cornerRES.lib res_{res}
.temp {temperature:g}
vforce force 0 dc 10m
{resistor}
vsense sense 0 dc 0
.control
set num_threads = 1
set numdgt = 12
op
let resistance = v(force) / i(vsense)
print resistance
.endc
.end
"""


def resistance_deck(resistor, res, temperature):
    if res not in RESISTOR_CORNERS:
        raise ResistanceError(f"resistor corner {res!r} is not one of "
                              f"{', '.join(RESISTOR_CORNERS)}")
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) \
            or not math.isfinite(temperature):
        raise ResistanceError(f"temperature {temperature!r} is not a number")
    return RESISTANCE_DECK.format(res=res, temperature=temperature,
                                  resistor=resistor_line("xresistor", "force", "sense", resistor))


def measure_resistance(resistor, res, temperature, folder=None):
    """Resistance in Ohm of the reference's rppd at a resistor corner and a temperature in C.

    One ngspice run, in the folder when one is given and in a temporary one if not.
    """
    deck = resistance_deck(resistor, res, temperature)
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="rppd-") as scratch:
            return run_resistance(deck, Path(scratch))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return run_resistance(deck, folder)


def run_resistance(deck, folder):
    (folder / "rppd.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "rppd.sp"], cwd=folder, env=kit.environment(),
                                capture_output=True, text=True, timeout=RESISTANCE_TIMEOUT)
    except FileNotFoundError:
        raise ResistanceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ResistanceError(f"ngspice ran longer than {RESISTANCE_TIMEOUT} s on the rppd "
                              f"in {folder}") from None
    except kit.KitError as error:
        raise ResistanceError(str(error)) from None
    output = result.stdout + result.stderr
    (folder / "rppd.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise ResistanceError(f"ngspice failed on the rppd: {first}")
    return printed(output, ("resistance",), folder / "rppd.log", ResistanceError,
                   positive=True)["resistance"]


def corner_currents(bias, corners, folder=None):
    """IBIAS in A and the rppd's resistance (None without the t_over_r law) at each corner.

    The t_over_r law takes one ngspice run for each resistor corner and temperature in use.
    """
    measured, found = {}, {}
    for corner in corners:
        temperature = float(corner["temp"])
        resistance = None
        if bias.law == "t_over_r":
            key = (corner["res"], temperature)
            if key not in measured:
                run = None if folder is None else Path(folder) / f"rppd_{key[0]}_{key[1]:g}C"
                measured[key] = measure_resistance(bias.resistor, *key, run)
            resistance = measured[key]
        found[corner["name"]] = (reference_current(bias, temperature, resistance), resistance)
    return found


def printed(text, names, source, error=RuntimeError, positive=False):
    """Each named value printed as name = value, exactly once and finite, raised as error if not."""
    pattern = re.compile(rf"^\s*({'|'.join(map(re.escape, names))})\s*=(.*)$")
    values = {}
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        name, text_value = match.group(1), match.group(2).strip()
        try:
            value = float(text_value)
        except ValueError:
            raise error(f"{source}: unparsed line {line.strip()!r}") from None
        if name in values:
            raise error(f"{source}: {name} is printed twice")
        if positive and not (math.isfinite(value) and value > 0):
            raise error(f"{source}: {name} = {text_value} is not a positive value")
        if not math.isfinite(value):
            raise error(f"{source}: {name} = {text_value} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"{source}: no value of {', '.join(missing)}")
    return values
