"""Double-balanced switched-transconductance mixer."""

from pathlib import Path

from ..devices import (TABLE_FINGER, Block, Capacitor, DescriptionError, Mos, Resistor,
                       read_sizing)

NAME = "mixer"
PINS = ("RFP", "RFN", "LOP", "LON", "IBIAS", "IFP", "IFN", "VDD", "VSS")

# pin directions and functions, for the symbol and the datasheet
PIN_ROLES = {
    "RFP": ("input", "RF, positive side, AC coupled inside"),
    "RFN": ("input", "RF, negative side, AC coupled inside"),
    "LOP": ("input", "LO, positive side, DC coupled to the switches, sinks the switch current"),
    "LON": ("input", "LO, negative side, DC coupled to the switches, sinks the switch current"),
    "IBIAS": ("input", "reference current into the bias replica"),
    "IFP": ("output", "IF, positive side"),
    "IFN": ("output", "IF, negative side"),
    "VDD": ("inout", "supply, 1.2 V"),
    "VSS": ("inout", "ground, also the substrate and guard-ring tie"),
}
SIZING = Path(__file__).resolve().parents[2] / "designs" / NAME / "sizing.toml"

MAX_LO_AMPLITUDE = 0.4
MIN_QUAD_LENGTH = 0.35
# Under 2.5 um the IF capacitor's top-plate joint breaks the 1.64 um TopMetal1 width (TM1.a)
MIN_IF_CAPACITOR_SIDE = 2.5

# Quad switches: drain, gate, source. The LO takes the drain, which is the PCell's shared middle
# diffusion and so about half the junction of the two outer ones.
SWITCHES = {
    "MA1": ("LON", "GP", "IFP"),
    "MA2": ("LON", "GN", "IFN"),
    "MB1": ("LOP", "GP", "IFN"),
    "MB2": ("LOP", "GN", "IFP"),
}

# Replica drains; gate and source are on the IBIAS pin, which is the VB node
REPLICAS = {"MR1": "LOP", "MR2": "LON"}

# Layout style checked by the layout check
LAYOUT_RINGS = ("quad",)
LAYOUT_MATCHED = ("quad", "loads")
LAYOUT_MIRRORED = (("IFP", "IFN"),)


def load_sizing(path=SIZING):
    return read_sizing(path)


def check_sizing(sizing):
    try:
        length = sizing["quad"]["length_um"]
        common_mode = sizing["bias"]["lo_common_mode_v"]
        amplitude = sizing["bias"]["lo_amplitude_v"]
    except KeyError as error:
        raise DescriptionError(f"sizing lacks {error}") from error
    if length < MIN_QUAD_LENGTH - 1e-9:
        raise DescriptionError(f"quad L = {length} um is under {MIN_QUAD_LENGTH} um")
    if common_mode - amplitude < -1e-9:
        raise DescriptionError(
            f"LO trough {common_mode - amplitude:.3f} V is under 0 V "
            "and forward biases the LO junctions")
    if amplitude > MAX_LO_AMPLITUDE + 1e-9:
        raise DescriptionError(f"LO amplitude {amplitude} V is over {MAX_LO_AMPLITUDE} V peak")


def block(sizing=None):
    if sizing is None:
        sizing = load_sizing()
    check_sizing(sizing)
    try:
        quad = sizing["quad"]
        replica = sizing["replica"]
        load = sizing["load"]
        gate_bias = sizing["gate_bias"]
        coupling = sizing["coupling"]
        decoupling = sizing["decoupling"]["side_um"]
        devices = []

        # quad, one instance a drawn unit
        for name, (drain, gate, source) in SWITCHES.items():
            for unit in range(1, quad["units_per_switch"] + 1):
                devices.append(Mos(f"{name}_{unit}", drain, gate, source, "VSS",
                                   TABLE_FINGER, quad["length_um"], quad["fingers_per_unit"],
                                   group="quad"))

        # LO-driven replica
        for name, drain in REPLICAS.items():
            for unit in range(1, replica["units_per_side"] + 1):
                devices.append(Mos(f"{name}_{unit}", drain, "IBIAS", "IBIAS", "VSS",
                                   TABLE_FINGER, quad["length_um"], replica["fingers_per_unit"],
                                   group="quad"))

        # loads and gate bias
        for name, low in (("RLP", "IFP"), ("RLN", "IFN")):
            devices.append(Resistor(name, "VDD", low, load["width_um"], load["segment_length_um"],
                                    load["segments"], group="loads"))
        for name, gate in (("RBP", "GP"), ("RBN", "GN")):
            devices.append(Resistor(name, "IBIAS", gate, gate_bias["width_um"],
                                    gate_bias["segment_length_um"], gate_bias["segments"],
                                    group="gate_bias"))

        # coupling and decoupling
        for name, gate, rf in (("CCP", "GP", "RFP"), ("CCN", "GN", "RFN")):
            devices.append(Capacitor(name, gate, rf, coupling["width_um"], coupling["length_um"],
                                     group="coupling"))
        devices.append(Capacitor("CD", "IBIAS", "VSS", decoupling, decoupling, group="decoupling"))

        # IF capacitor, two anti-parallel halves so that IFP and IFN see the same plates
        if "if_capacitor" in sizing:
            side = sizing["if_capacitor"]["side_um"]
            if side < MIN_IF_CAPACITOR_SIDE - 1e-9:
                raise DescriptionError(
                    f"IF capacitor side {side} um is under {MIN_IF_CAPACITOR_SIDE} um, "
                    f"too small for the TopMetal1 joint on its top plate")
            devices.append(Capacitor("CIF1", "IFP", "IFN", side, side, group="if_capacitor"))
            devices.append(Capacitor("CIF2", "IFN", "IFP", side, side, group="if_capacitor"))
    except KeyError as error:
        raise DescriptionError(f"sizing lacks {error}") from error

    return Block(NAME, PINS, tuple(devices)).check()
