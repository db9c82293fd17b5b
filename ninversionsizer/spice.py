"""Text that the tool writes for ngspice and values that an ngspice run prints."""

import math
import re

# IBIAS is given at 27 C, and a PTAT reference scales it with the absolute temperature.
REFERENCE_KELVIN = 300.15


class BiasError(ValueError):
    pass


def bias_field(bias, name, kind=float):
    if name not in bias:
        raise BiasError(f"[bias] lacks {name}")
    value = bias[name]
    if kind is bool:
        if not isinstance(value, bool):
            raise BiasError(f"[bias] {name} = {value!r} is not true or false")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BiasError(f"[bias] {name} = {value!r} is not a number")
    return float(value)


def bias_deck(bias, header):
    """The bias of a sizing as ngspice parameters and the reference current source.

    Every bench includes this text, so none of it is typed in a deck. The reference is a
    subcircuit between the supply and the IBIAS pin.
    """
    ibias = bias_field(bias, "ibias_ua")
    settle = bias_field(bias, "settle_ns")
    for name, value in (("ibias_ua", ibias), ("settle_ns", settle)):
        if not value > 0:
            raise BiasError(f"[bias] {name} = {value:g} is not positive")
    common_mode = bias_field(bias, "lo_common_mode_v")
    amplitude = bias_field(bias, "lo_amplitude_v")
    ptat = bias_field(bias, "ibias_ptat", bool)

    lines = [f"* {header}",
             f".param lo_cm = {common_mode:.6g} lo_amp = {amplitude:.6g}",
             f".param ibias = {ibias:.6g}u ibias_ptat = {int(ptat)}",
             f".param settle = {settle:.6g}n",
             "",
             ".subckt reference supply out"]
    if ptat:
        # ngspice evaluates temper only in B sources, and there at the temperature of the run.
        lines.append(f"breference supply out i = {{ibias}} * (temper + 273.15) / "
                     f"{REFERENCE_KELVIN:g}")
    else:
        lines.append("ireference supply out dc {ibias}")
    lines.append(".ends reference")
    return "\n".join(lines) + "\n"


def reference_current(ibias, ptat, temperature):
    """The reference current at a temperature in C, as the bias deck's source gives it."""
    return ibias * (temperature + 273.15) / REFERENCE_KELVIN if ptat else ibias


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
