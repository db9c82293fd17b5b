"""SPICE subcircuit of a block, from its description."""

from .devices import Capacitor, Mos, Resistor


def number(value_um):
    text = f"{value_um:.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


def device_lines(device, bulk):
    if isinstance(device, Mos):
        return [f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} "
                f"{device.kind} w={number(device.width)} l={number(device.length)} "
                f"ng={device.fingers} m={device.multiplier}"]
    if isinstance(device, Resistor):
        lines = []
        for index, (plus, minus) in enumerate(device.segment_nets(), start=1):
            name = device.name if device.segments == 1 else f"{device.name}_{index}"
            lines.append(f"X{name} {plus} {minus} {bulk} rppd w={number(device.width)} "
                         f"l={number(device.length)} b=0 m=1")
        return lines
    if isinstance(device, Capacitor):
        return [f"X{device.name} {device.plus} {device.minus} cap_cmim "
                f"w={number(device.width)} l={number(device.length)} m=1"]
    raise TypeError(f"{device!r} is not a device of the kit")


def subcircuit(block, bulk="VSS", header=None):
    lines = []
    if header:
        lines.append(f"* {header}")
    lines.append(f".subckt {block.name} {' '.join(block.pins)}")
    for device in block.devices:
        lines.extend(device_lines(device, bulk))
    lines.append(f".ends {block.name}")
    return "\n".join(lines) + "\n"
