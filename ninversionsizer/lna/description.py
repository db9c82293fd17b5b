"""Current-reuse LNA with its own beta-multiplier bias."""

from pathlib import Path

from ..devices import (TABLE_FINGER, Block, Capacitor, DescriptionError, Mos, Resistor,
                       read_sizing)

NAME = "lna"
PINS = ("RFIN", "OUT", "VDD", "VSS")

# pin directions and functions, for the symbol and the datasheet
PIN_ROLES = {
    "RFIN": ("input", "RF input from the pad, AC coupled inside through Cmatch2"),
    "OUT": ("output", "RF output at the shared drains, DC level about half the supply"),
    "VDD": ("inout", "supply, 1.2 V"),
    "VSS": ("inout", "ground, also the substrate and ptap ring tie"),
}
SIZING = Path(__file__).resolve().parents[2] / "designs" / NAME / "sizing.toml"

# Layout style checked by the layout check
LAYOUT_RINGS = ("nmos", "pmos")
LAYOUT_MATCHED = ()
LAYOUT_MIRRORED = ()


def load_sizing(path=SIZING):
    return read_sizing(path)


def check_sizing(sizing):
    try:
        reference = sizing["reference"]["pmos_finger_width_um"]
    except KeyError as error:
        raise DescriptionError(f"sizing lacks {error}") from error
    if reference > TABLE_FINGER:
        raise DescriptionError(
            f"reference PMOS finger {reference} um is wider than the core's {TABLE_FINGER} um")


def block(sizing=None):
    if sizing is None:
        sizing = load_sizing()
    check_sizing(sizing)
    try:
        nmos = sizing["core_nmos"]
        pmos = sizing["core_pmos"]
        feedback = sizing["feedback"]
        split = sizing["gate_split"]
        match = sizing["match"]
        gate_bias = sizing["gate_bias"]
        degeneration = sizing["degeneration"]
        reference = sizing["reference"]
        devices = []

        # core: the two transconductors share one current
        devices.append(Mos("MN", "OUT", "IN", "VSS", "VSS", TABLE_FINGER, nmos["length_um"],
                           nmos["fingers"], group="nmos"))
        devices.append(Mos("MP", "OUT", "GP", "SP", "VDD", TABLE_FINGER, pmos["length_um"],
                           pmos["fingers"], group="pmos", kind="sg13_lv_pmos"))
        devices.append(Resistor("RF", "OUT", "IN", feedback["width_um"],
                                feedback["segment_length_um"], feedback["segments"],
                                group="feedback"))
        devices.append(Capacitor("CG", "IN", "GP", split["width_um"], split["length_um"],
                                 group="gate_split"))
        # the input capacitor's bottom plate, the larger parasitic, on the pad side
        devices.append(Capacitor("CM2", "IN", "RFIN", match["width_um"], match["length_um"],
                                 group="match"))

        # PMOS source degeneration against mirror mismatch, bypassed at RF
        devices.append(Resistor("RSP", "VDD", "SP", degeneration["width_um"],
                                degeneration["segment_length_um"], degeneration["segments"],
                                group="degeneration"))
        devices.append(Capacitor("CSP", "SP", "VDD", degeneration["capacitor_side_um"],
                                 degeneration["capacitor_side_um"], group="degeneration"))

        # output damping leg
        if "damping" in sizing:
            damping = sizing["damping"]
            devices.append(Resistor("RD", "OUT", "DMP", damping["resistor_width_um"],
                                    damping["resistor_segment_length_um"],
                                    damping["resistor_segments"], group="damping"))
            devices.append(Capacitor("CD", "DMP", "VSS", damping["capacitor_width_um"],
                                     damping["capacitor_length_um"], group="damping"))

        # PMOS gate bias from the reference's diode
        devices.append(Resistor("RB", "VBP", "GP", gate_bias["width_um"],
                                gate_bias["segment_length_um"], gate_bias["segments"],
                                group="gate_bias"))

        # beta multiplier; MB4 is the diode that the core PMOS mirrors
        devices.append(Mos("MB1", "NB", "NB", "VSS", "VSS", reference["nmos_finger_width_um"],
                           reference["nmos_length_um"], reference["nmos_fingers"],
                           group="nmos", sized=False))
        for unit in range(1, reference["ratio"] + 1):
            devices.append(Mos(f"MB2_{unit}", "VBP", "NB", "RS", "VSS",
                               reference["nmos_finger_width_um"], reference["nmos_length_um"],
                               reference["nmos_fingers"], group="nmos", sized=False))
        devices.append(Resistor("RS", "RS", "VSS", reference["resistor_width_um"],
                                reference["resistor_segment_length_um"],
                                reference["resistor_segments"], group="reference"))
        # reference PMOS at the core's L, degenerated in the core's ratio
        for name, drain, source in (("MB3", "NB", "S3"), ("MB4", "VBP", "S4")):
            devices.append(Mos(name, drain, "VBP", source, "VDD",
                               reference["pmos_finger_width_um"], pmos["length_um"],
                               reference["pmos_fingers"], group="pmos", kind="sg13_lv_pmos",
                               sized=False))
            devices.append(Resistor(f"R{source}", "VDD", source, reference["resistor_width_um"],
                                    reference["mirror_segment_length_um"],
                                    reference["mirror_segments"], group="reference"))
        devices.append(Capacitor("CB", "VBP", "VDD", reference["decoupling_side_um"],
                                 reference["decoupling_side_um"], group="reference"))

        # start-up: two NMOS diodes from VBP to NB conduct only while the loop is off
        devices.append(Mos("MS1", "VBP", "VBP", "SX", "VSS",
                           reference["startup_nmos_finger_width_um"],
                           reference["startup_nmos_length_um"], 1, group="nmos", sized=False))
        devices.append(Mos("MS2", "SX", "SX", "NB", "VSS",
                           reference["startup_nmos_finger_width_um"],
                           reference["startup_nmos_length_um"], 1, group="nmos", sized=False))
    except KeyError as error:
        raise DescriptionError(f"sizing lacks {error}") from error

    return Block(NAME, PINS, tuple(devices)).check()
