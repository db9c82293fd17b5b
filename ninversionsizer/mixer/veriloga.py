"""Verilog-A model of the mixer from the figures of its extracted netlist."""

import math
import tomllib
from pathlib import Path

from scipy.optimize import brentq

from .. import kit, spice
from ..devices import DescriptionError
from ..spectrum import SpectrumError, engineering
from . import description, post

FIGURES = kit.ROOT / "designs" / "mixer" / "model.toml"
SOURCE = "designs/mixer/model.toml"

NUMBERS = ("conversion_gain_db", "if_bandwidth_mhz", "supply_current_ua", "lo_if_feedthrough_dbc",
           "offset_sigma_mv", "lo_drive_uw")
LEVELS = ("vb_v", "if_common_mode_v")


def number(table, name, where):
    if name not in table:
        raise DescriptionError(f"{where} lacks {name}")
    value = table[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DescriptionError(f"{where}: {name} = {value!r} is not a number")
    return float(value)


def text_field(table, name, where):
    value = table.get(name)
    if not isinstance(value, str) or not value.strip():
        raise DescriptionError(f"{where} does not name its {name}")
    return value


def load_figures(path=FIGURES):
    """The signed-off figures and DC levels that the model is written from, checked."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DescriptionError(f"model figures {path} are missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DescriptionError(f"model figures {path} are garbled: {error}") from None
    text_field(data, "run", path)
    if data.get("corner") != "tt":
        raise DescriptionError(f"{path}: corner is {data.get('corner')!r}, not tt")
    figures = {name: number(data, name, path) for name in NUMBERS}
    samples = data.get("offset_samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise DescriptionError(f"{path}: offset_samples = {samples!r} is not a sample count")
    levels = data.get("levels")
    if not isinstance(levels, dict):
        raise DescriptionError(f"{path} has no [levels]")
    text_field(levels, "run", f"{path} [levels]")
    figures |= {name: number(levels, name, f"{path} [levels]") for name in LEVELS}
    for name in ("if_bandwidth_mhz", "supply_current_ua", "offset_sigma_mv", "lo_drive_uw", "vb_v",
                 "if_common_mode_v"):
        if not figures[name] > 0:
            raise DescriptionError(f"{path}: {name} = {figures[name]:g} is not positive")
    return figures | {"offset_samples": samples, "run": data["run"]}


def single_pole_bandwidth(pole, f_if):
    """if_bw_mhz of a single IF pole, read at the bandwidth bench's tones as post reads them."""
    frequencies = post.tone_frequencies(f_if)
    gains = [-10 * math.log10(1 + (frequency / pole) ** 2) for frequency in frequencies]
    return post.bandwidth_frequency(frequencies, gains)


def pole_for(bandwidth, f_if):
    """The pole whose bench reading is the given -3 dB point."""
    try:
        return brentq(lambda pole: single_pole_bandwidth(pole, f_if) - bandwidth,
                      0.8 * bandwidth, 1.2 * bandwidth, xtol=1e-6, rtol=1e-12)
    except (ValueError, post.BenchError) as error:
        raise DescriptionError(f"no single pole reads {bandwidth / 1e6:g} MHz at the bandwidth "
                               f"bench's tones: {error}") from None


def parameters(figures, corner, sizing):
    """Model parameters at the corner's bench conditions and the sizing's bias."""
    try:
        f_if = engineering(str(corner["params"]["f_if"]), "Hz")
        f_lo = engineering(str(corner["params"]["f_lo"]), "Hz")
        rf_amp = engineering(str(corner["params"]["rf_amp"]), "V")
        bias = spice.read_bias(sizing)
        reference, _ = spice.corner_currents(bias, [corner])[corner["name"]]
    except KeyError as error:
        raise DescriptionError(f"corner {corner['name']} has no parameter {error}") from None
    except (spice.BiasError, spice.ResistanceError, SpectrumError) as error:
        raise DescriptionError(f"model conditions: {error}") from None
    lo_amp = bias.lo_amplitude_v

    pole = pole_for(figures["if_bandwidth_mhz"] * 1e6, f_if)
    gain = 10 ** (figures["conversion_gain_db"] / 20) * math.hypot(1, f_if / pole)
    carrier = 10 ** (figures["conversion_gain_db"] / 20) * rf_amp
    supply = figures["supply_current_ua"] * 1e-6 - reference
    if not supply > 0:
        raise DescriptionError(f"the supply current {figures['supply_current_ua']:g} uA does not "
                               f"exceed the reference {reference * 1e6:g} uA")
    return {
        "gain": gain,
        "f_pole": pole,
        "lo_amplitude": lo_amp,
        "lo_feedthrough": carrier * 10 ** (figures["lo_if_feedthrough_dbc"] / 20) / (2 * lo_amp),
        # lo_drive_uw of a linear capacitor on each pin is VDD f_lo 2 (2 lo_amp C)
        "c_lo": figures["lo_drive_uw"] * 1e-6 / (float(corner["vdd"]) * f_lo * 4 * lo_amp),
        "offset": 0.0,
        "idd": supply,
        "ibias": reference,
        "vb": figures["vb_v"],
        "if_drop": float(corner["vdd"]) - figures["if_common_mode_v"],
    }


DESCRIPTIONS = {
    "gain": ("differential IF over differential RF below the IF pole, at lo_amplitude", "V/V"),
    "f_pole": ("IF pole of the block with {cif} on each IF pin", "Hz"),
    "lo_amplitude": ("LO amplitude per side that the gain holds at", "V"),
    "lo_feedthrough": ("differential IF at f_lo over differential LO", "V/V"),
    "c_lo": ("capacitance of each LO pin to VSS, from the LO drive power", "F"),
    "offset": ("differential IF offset", "V"),
    "idd": ("supply current into VDD, IBIAS not included", "A"),
    "ibias": ("reference current into IBIAS", "A"),
    "vb": ("IBIAS pin voltage at ibias", "V"),
    "if_drop": ("IF common mode under VDD", "V"),
}


def model_text(pins, values, figures, cif, name=description.NAME):
    header = (f"// Generated by `make views` (python -m ninversionsizer.cli views {name}) from "
              f"{SOURCE}, figures of {figures['run']}; do not edit")
    offset = (f"differential IF offset, {figures['offset_sigma_mv']:g} mV sigma over "
              f"{figures['offset_samples']} samples")
    lines = [header, '`include "constants.vams"', '`include "disciplines.vams"', "",
             f"module {name}({', '.join(pins)});",
             f"    inout {', '.join(pins)};",
             f"    electrical {', '.join(pins)};",
             "    electrical pole;", ""]
    for key, value in values.items():
        about, unit = DESCRIPTIONS[key]
        about = offset if key == "offset" else about.format(cif=cif)
        lines += [f'    (* desc="{about}", units="{unit}" *)',
                  f"    parameter real {key} = {value:.6g};"]
    lines += ["",
              "    analog begin",
              "        // IF pole on an internal node of 1 S",
              "        I(pole) <+ V(pole) - gain * V(RFP, RFN) * V(LOP, LON) / lo_amplitude;",
              "        I(pole) <+ ddt(V(pole)) / (2 * `M_PI * f_pole);",
              "",
              "        // The IF pins are stiff, so a load other than cif leaves the pole where it is.",
              "        V(IFP, VDD) <+ -if_drop + (V(pole) + offset + lo_feedthrough * "
              "V(LOP, LON)) / 2;",
              "        V(IFN, VDD) <+ -if_drop - (V(pole) + offset + lo_feedthrough * "
              "V(LOP, LON)) / 2;",
              "",
              "        // The supply current leaves through the LO pins, as the switch current does.",
              "        I(VDD, LOP) <+ idd / 2;",
              "        I(VDD, LON) <+ idd / 2;",
              "        I(IBIAS, VSS) <+ V(IBIAS, VSS) * ibias / vb;",
              "",
              "        // LO pin load",
              "        I(LOP, VSS) <+ ddt(c_lo * V(LOP, VSS));",
              "        I(LON, VSS) <+ ddt(c_lo * V(LON, VSS));",
              "    end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def write(block, path, figures_path=FIGURES):
    """Writes the model of the block at tt, with the block's pins in its order."""
    missing = [pin for pin in description.PINS if pin not in block.pins]
    if missing or len(block.pins) != len(description.PINS):
        raise DescriptionError(f"{block.name}: the model needs pins {' '.join(description.PINS)}, "
                               f"the block has {' '.join(block.pins)}")
    figures = load_figures(figures_path)
    corners = {corner["name"]: corner for corner in kit.corners()}
    if "tt" not in corners:
        raise DescriptionError(f"{kit.LIMITS} has no corner tt")
    if "cif" not in corners["tt"]["params"]:
        raise DescriptionError(f"{kit.LIMITS}: corner tt has no parameter cif")
    values = parameters(figures, corners["tt"], description.load_sizing())
    path = Path(path)
    path.write_text(model_text(block.pins, values, figures, corners["tt"]["params"]["cif"]))
    return path
