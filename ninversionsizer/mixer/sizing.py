"""Mixer sizing from the gm/ID tables over one sampled LO cycle."""

import math
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..spectrum import engineering
from ..tables import lookup

DEVICE = "sg13_lv_nmos"
FINGER_WIDTH = 2.0
PHASES = 64

# Candidate grid
LENGTHS = (0.35, 0.4, 0.45, 0.5)
AMPLITUDES = tuple(round(0.05 + 0.005 * step, 3) for step in range(7))
SWITCH_LAYOUTS = ((4, 2), (6, 2), (8, 2), (4, 4))
REPLICA_FINGERS = (2, 4)
IBIAS_UA = tuple(float(value) for value in np.round(np.geomspace(0.2, 1.0, 33), 4))
LOAD_OHMS = tuple(float(value) for value in np.round(np.geomspace(15e3, 80e3, 37), -1))
LOAD_WIDTHS = (1.0, 2.0, 4.0)
# The coupling capacitors grow sideways at a fixed length, so the LO pins below them stay put.
COUPLING_WIDTHS = (16.0, 32.0, 48.0, 64.0)
COUPLING_LENGTH = 16.0
TROUGH = 0.0

# Reference laws: fixed, proportional to absolute temperature, and to T/R of a kit rppd
LAWS = ("fixed", "ptat", "t_over_r")
REFERENCE_RESISTOR = {"width_um": 2.0, "length_um": 40.0}

# Fixed parts
DECOUPLING_SIDE = 8.0
GATE_BIAS = {"width_um": 0.5, "segment_length_um": 20.0, "segments": 2}
SEGMENT_RANGE = (5.0, 60.0)
MAX_SEGMENTS = 8
MIN_IF_SIDE = 3.0
GRID = 0.005

# Grids of the cycle model
# VB stays under the table's 0.6 V VSB axis, which a reversed replica reads as VDB.
VB_GRID = tuple(round(0.005 * step, 3) for step in range(121))
REPLICA_CURRENTS = tuple(float(value) for value in np.geomspace(0.01e-6, 3e-6, 18))
IF_GRID = tuple(round(0.36 + 0.02 * step, 2) for step in range(49))
LENGTH_STEP = 0.005
MAX_VDS = 1.2

# Largest cg_loss of the sign-off run on dd41020 (ss_hot_low_r), which the gain target adds to
# the 4 dB row with 0.5 dB to spare
EXTRACTION_LOSS_DB = 0.62

# Targets at the worst sizing corner on the schematic, and at tt for matching. The LO line holds
# the LO buffer's 40 uW row at the binding corners, of which its inverters take about 12 uW. Every
# bench settles for six VB time constants, and the benches fill the mixer's CI share at 550 ns,
# so a larger coupling capacitor or a smaller reference current must not slow VB further.
TARGETS = {"gain_db": round(4.0 + EXTRACTION_LOSS_DB + 0.5, 2), "bandwidth_mhz": 13.0,
           "supply_ua": 10.0, "lo_drive_uw": 40.0, "lo_line_uw": 28.0, "rf_pin_ff": 100.0,
           "settle_ns": 550.0, "offset_mv": 3.9, "feedthrough_dbc": -46.0}

# Margin of each target in dB: the sense, and 10 for a power or 20 for an amplitude
MARGINS = {"gain_db": ("min", 0), "bandwidth_mhz": ("min", 20), "supply_ua": ("max", 20),
           "lo_drive_uw": ("max", 10), "lo_line_uw": ("max", 10), "rf_pin_ff": ("max", 20),
           "settle_ns": ("max", 20),
           "offset_mv": ("max", 20), "feedthrough_dbc": ("max", 0)}

# LO wiring of each pin, read off the RC extraction of the drawn quad of 4 units of 2 fingers a
# switch and one replica unit a side, so that the LO drive targets hold on the extracted block.
# The LO runs along the rows, so a longer row is taken to add wiring in proportion to its slots
# times the fingers of its widest unit.
LO_WIRING = 7e-15
LO_WIRING_ROW = 11 * 2

# Where the targets cannot all be met, the LO drive and the RF pin are held this far under their
# targets, for the model's error against the extracted block.
LO_DRIVE_MARGIN = 1.05
HARD = ("gain_db", "bandwidth_mhz", "supply_ua", "lo_drive_uw", "lo_line_uw", "rf_pin_ff",
        "settle_ns")
HELD = ("lo_drive_uw", "lo_line_uw", "rf_pin_ff")

# The IF pole is placed this far above the bandwidth target, for the wiring that extraction adds.
BANDWIDTH_MARGIN = 1.05

# Kit mismatch of sg13_lv_nmos, one sigma per instance (sg13g2_moslv_mismatch.lib)
VT_MISMATCH = 3.9e-3
MOBILITY_MISMATCH = 0.005
WIDTH_MISMATCH = 4e-3
LENGTH_MISMATCH = 2e-3

# rppd mismatch of the kit's res_rppd: rsh in % um, w and l in um, each per instance
RSH_MISMATCH = 1.5
RPPD_WIDTH_MISMATCH = 0.01
RPPD_LENGTH_MISMATCH = 0.01

# The worst of 200 Monte Carlo samples, as the 90 % point of the largest of 200 |N(0, 1)|
WORST_OF_200 = 3.47

MATCHING_IF = 8e6
REFERENCE_TEMPERATURE = 27.0
ZERO_CELSIUS = 273.15


LAW_NAMES = {"fixed": "fixed", "ptat": "proportional to absolute temperature",
             "t_over_r": "proportional to absolute temperature over the reference rppd"}


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str
    cap: str

    @property
    def table(self):
        return (f"mos_{self.process}", int(self.temp))


# Crossings of the specification's ranges at 1.2 V, and fast and hot at 1.08 V, which sign-off
# runs in their place
CROSSINGS = (
    Corner("ss_cold", "ss", -40, 1.2, "wcs", "wcs"),
    Corner("ff_hot", "ff", 85, 1.2, "bcs", "bcs"),
    Corner("ss_hot_low_r", "ss", 85, 1.2, "bcs", "bcs"),
    Corner("ff_cold_high_r", "ff", -40, 1.2, "wcs", "wcs"),
    Corner("ff_hot_1v08", "ff", 85, 1.08, "bcs", "bcs"),
)
BINDING = 3


def sizing_corners(limits=kit.LIMITS):
    """The binding corners at 1.2 V, the crossings, then the binding corners at 1.08 and 1.32 V."""
    binding = [Corner(entry["name"], entry["process"], entry["temp"], entry["vdd"],
                      entry["res"], entry["cap"]) for entry in kit.corners(limits)]
    corners = binding + list(CROSSINGS)
    for vdd in (1.08, 1.32):
        suffix = f"{vdd:.2f}".replace(".", "v")
        corners += [Corner(f"{corner.name}_{suffix}", corner.process, corner.temp, vdd,
                           corner.res, corner.cap) for corner in binding]
    return corners


def conditions(limits=kit.LIMITS):
    """Bench conditions of the specification's typical corner: LO and IF frequency, IF load."""
    params = kit.corners(limits)[0]["params"]
    try:
        return {"f_lo": engineering(params["f_lo"], "Hz"), "f_if": engineering(params["f_if"], "Hz"),
                "cif": engineering(params["cif"], "F"), "rf_amp": engineering(params["rf_amp"], "V")}
    except KeyError as error:
        raise SizingError(f"the limits file's typical corner lacks {error}") from None


def bias_current(ibias, temp, law, ratio=1.0):
    """Reference current at a corner. PTAT scales with absolute temperature from 27 C, and T/R
    also with the ratio of the reference rppd at 27 C and tt to its value at the corner."""
    law = np.asarray(law)
    if not np.isin(law, LAWS).all():
        raise SizingError(f"bias law {law!r} is none of {', '.join(LAWS)}")
    kelvin = (temp + ZERO_CELSIUS) / (REFERENCE_TEMPERATURE + ZERO_CELSIUS)
    factor = np.select([law == "fixed", law == "ptat"], [1.0, kelvin], kelvin * ratio)
    return ibias * factor


# passives
PASSIVE_DECK = """Passive values for the mixer sizing, {res} resistors and {cap} capacitors at {temp} C
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.temp {temp}
{elements}
.control
set num_threads = 1
op
{resistances}
ac lin 1 1meg 1meg
{capacitances}
.endc
.end
"""

CMIM_SIDES = (10, 20)
RPPD_LENGTHS = (20, 40)


def passive_deck(res, cap, temp, widths=LOAD_WIDTHS):
    """Each element on its own source: DC current for a resistance, AC current for a capacitance."""
    elements, resistances, capacitances = [], [], []
    for index, width in enumerate(widths):
        for length in RPPD_LENGTHS:
            name = f"{index}_{length}"
            elements += [f"vr{name} r{name} 0 0.1",
                         f"xr{name} r{name} 0 0 rppd w={width:g}u l={length}u b=0 m=1",
                         f"vs{name} s{name} 0 dc 0 ac 1",
                         f"xs{name} s{name} s{name} 0 rppd w={width:g}u l={length}u b=0 m=1"]
            resistances.append(f"let r{name} = -0.1 / i(vr{name})\nprint r{name}")
            capacitances.append(f"let s{name} = -imag(i(vs{name})) / (2 * pi * 1meg)\n"
                                f"print s{name}")
    for side in CMIM_SIDES:
        elements += [f"vc{side} c{side} 0 dc 0 ac 1",
                     f"xc{side} c{side} 0 cap_cmim w={side}u l={side}u m=1"]
        capacitances.append(f"let c{side} = -imag(i(vc{side})) / (2 * pi * 1meg)\nprint c{side}")
    return PASSIVE_DECK.format(res=res, cap=cap, temp=temp, elements="\n".join(elements),
                               resistances="\n".join(resistances),
                               capacitances="\n".join(capacitances))


@dataclass(frozen=True)
class Passives:
    """Load resistance per segment as slope and intercept in length, per load width, and MIM area
    and edge capacitance, at one corner."""
    slope: dict
    intercept: dict
    substrate: dict
    cmim_area: float
    cmim_edge: float

    def resistance(self, width, length, segments):
        slope = np.vectorize(self.slope.__getitem__)(width)
        intercept = np.vectorize(self.intercept.__getitem__)(width)
        return segments * (slope * length + intercept)

    def substrate_capacitance(self, width, length, segments):
        short = np.vectorize(lambda key: self.substrate[key][0])(width)
        long = np.vectorize(lambda key: self.substrate[key][1])(width)
        per_length = (long - short) / (RPPD_LENGTHS[1] - RPPD_LENGTHS[0])
        return segments * (per_length * (length - RPPD_LENGTHS[0]) + short)

    def reference_ohms(self):
        """The reference resistor of the T/R law."""
        return float(self.resistance(REFERENCE_RESISTOR["width_um"],
                                     REFERENCE_RESISTOR["length_um"], 1))

    def cmim(self, side, length=None):
        """A MIM capacitor, square unless a length is given."""
        side = np.asarray(side, dtype=float)
        length = side if length is None else np.asarray(length, dtype=float)
        return np.where(side > 0, self.cmim_area * side * length
                        + self.cmim_edge * 2 * (side + length), 0.0)

    def cmim_side(self, capacitance):
        """Side of a square MIM capacitor of that value, zero where none fits."""
        capacitance = np.asarray(capacitance, dtype=float)
        edge = 4 * self.cmim_edge
        side = (-edge + np.sqrt(edge ** 2 + 4 * self.cmim_area * np.maximum(capacitance, 0))) / (
            2 * self.cmim_area)
        side = np.floor(side / GRID) * GRID
        return np.where(side >= MIN_IF_SIDE, np.round(side, 3), 0.0)


def read_passives(text, source, widths=LOAD_WIDTHS):
    from ..spice import printed

    names = [f"{kind}{index}_{length}" for kind in "rs" for index in range(len(widths))
             for length in RPPD_LENGTHS] + [f"c{side}" for side in CMIM_SIDES]
    values = printed(text, names, source, error=SizingError, positive=True)
    slope, intercept, substrate = {}, {}, {}
    short, long = RPPD_LENGTHS
    for index, width in enumerate(widths):
        low, high = values[f"r{index}_{short}"], values[f"r{index}_{long}"]
        slope[width] = (high - low) / (long - short)
        intercept[width] = low - slope[width] * short
        substrate[width] = (values[f"s{index}_{short}"], values[f"s{index}_{long}"])
    small, large = CMIM_SIDES
    c_small, c_large = values[f"c{small}"], values[f"c{large}"]
    # C = area x side^2 + edge x 4 side, solved from the two squares
    edge = (c_large * small ** 2 - c_small * large ** 2) / (
        4 * large * small ** 2 - 4 * small * large ** 2)
    area = (c_small - 4 * edge * small) / small ** 2
    return Passives(slope, intercept, substrate, area, edge)


def passives(corners, folder):
    """One ngspice run for each resistor corner, capacitor corner and temperature in use."""
    found = {}
    environment = kit.environment()
    for corner in corners:
        key = (corner.res, corner.cap, corner.temp)
        if key in found:
            continue
        run = Path(folder) / f"passives_{corner.res}_{corner.cap}_{int(corner.temp)}C"
        run.mkdir(parents=True, exist_ok=True)
        (run / "passives.sp").write_text(passive_deck(*key))
        result = subprocess.run(["ngspice", "-b", "passives.sp"], cwd=run, env=environment,
                                capture_output=True, text=True)
        (run / "passives.out").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
            raise SizingError(f"ngspice failed on the passives in {run}")
        found[key] = read_passives(result.stdout, run / "passives.out")
    return {corner.name: found[(corner.res, corner.cap, corner.temp)] for corner in corners}


# one LO cycle
def phases(count=PHASES):
    return 2 * np.pi * (np.arange(count) + 0.5) / count


def cycle_mean(values):
    return values.mean(axis=-1)


def fundamental(values, angle):
    return np.abs(2 * (values * np.cos(angle)).mean(axis=-1))


def pin_charge(capacitance, amplitude, angle):
    """Charge into the source node from trough to crest: the integral of C dv over the cycle,
    halved, along the sampled path."""
    step = 2 * np.pi / angle.shape[-1]
    return 0.5 * (capacitance * np.abs(amplitude * np.sin(angle))).sum(axis=-1) * step


def lo_voltage(amplitude, angle):
    return amplitude + TROUGH + amplitude * np.cos(angle)


def junction(table, length, voltage, kind):
    """Junction of one finger's middle (cjd) or outer (cjs) diffusion at its own reverse bias."""
    top = table.axes["vsb_v"][-1]
    bias = np.minimum(voltage, top)
    lowest = table.axes["vds_v"][0]
    return table.channel(length, np.zeros_like(bias), lowest, bias, fingers=1)[kind]


def lo_capacitance(table, length, values, source):
    """The LO terminal, drawn on the shared middle diffusion: the tables' node capacitance of
    that terminal with the middle diffusion's junction in place of the outer one."""
    return values["css"] - values["cjs"] + junction(table, length, source, "cjd")


def replica_grid(table):
    """Average current and pin charge of one replica finger against VB, gate and drain at VB."""
    angle = phases()
    length, amplitude, bias, theta = np.meshgrid(LENGTHS, AMPLITUDES, VB_GRID, angle, indexing="ij")
    source = lo_voltage(amplitude, theta)
    values = table.channel(length, bias - source, bias - source, source, fingers=1)
    return {"current": cycle_mean(values["id"]),
            "charge": pin_charge(lo_capacitance(table, length, values, source), amplitude,
                                 theta)}


def replica_bias(replica, currents=REPLICA_CURRENTS, vb=VB_GRID):
    """VB and the replica's pin charge for each current per replica finger, NaN off the grid."""
    current = replica["current"]
    shape = current.shape[:2] + (len(currents),)
    bias = np.full(shape, np.nan)
    charge = np.full(shape, np.nan)
    targets = np.log(currents)
    for index in np.ndindex(current.shape[:2]):
        curve = current[index]

        # Near VB = 0 the current is leakage and need not rise, so the curve starts after the
        # last point where it fails to.
        nonpositive = np.nonzero(curve <= 0)[0]
        falling = np.nonzero(curve[1:] <= curve[:-1])[0] + 1
        start = max(nonpositive[-1] + 1 if nonpositive.size else 0,
                    falling[-1] if falling.size else 0)
        if len(curve) - start < 2:
            raise SizingError("the replica current is not rising with VB on the grid")
        rising = np.log(curve[start:])
        levels = np.asarray(vb)[start:]
        inside = (targets >= rising[0]) & (targets <= rising[-1])
        bias[index][inside] = np.interp(targets[inside], rising, levels)
        charge[index][inside] = np.interp(bias[index][inside], vb, replica["charge"][index])
    return bias, charge


SWITCH_QUANTITIES = ("current", "g0", "g1", "i1", "gds", "cdd", "cgg", "charge", "slope")


def switch_cycle(table, length, amplitude, bias, if_level, angle):
    """Per-finger cycle figures of one switch, LO on its source side, gate at VB and IF on its
    drain side."""
    source = lo_voltage(amplitude, angle)
    gate = np.maximum(bias - source, 0.0)

    # Above the table's 1.2 V VDS axis, at 1.32 V and the LO trough, the drain is taken at 1.2 V.
    drain = np.minimum(if_level - source, MAX_VDS)
    values = table.channel(length, gate, drain, source, fingers=1)

    # The IF takes the outer diffusions. The tables' four-finger junction reads about a quarter
    # under a two-finger unit's, on a node that cif dominates.
    if_node = values["cdd"] - values["cjd"] + junction(table, length, if_level, "cjs")

    # Central difference, because at a table knot of L the two segments' slopes differ.
    longer = table.channel(length + LENGTH_STEP, gate, drain, source, fingers=1)
    shorter = table.channel(length - LENGTH_STEP, gate, drain, source, fingers=1)
    return {"current": cycle_mean(values["id"]),
            "g0": cycle_mean(values["gm"]),
            "g1": fundamental(values["gm"], angle),
            "i1": fundamental(values["id"], angle),
            "gds": cycle_mean(values["gds"]),
            "cdd": cycle_mean(if_node),
            "cgg": cycle_mean(values["cgg"]),
            "charge": pin_charge(lo_capacitance(table, length, values, source), amplitude, angle),
            "slope": cycle_mean(longer["id"] - shorter["id"]) / (2 * LENGTH_STEP)}


def switch_grid(table, bias):
    """Switch figures over (L, amplitude, replica current, IF level); NaN where VB is off grid."""
    angle = phases()
    shape = bias.shape + (len(IF_GRID),)
    grid = {name: np.full(shape, np.nan) for name in SWITCH_QUANTITIES}
    levels = np.asarray(IF_GRID)
    for length_index, length in enumerate(LENGTHS):
        for amplitude_index, amplitude in enumerate(AMPLITUDES):
            row = bias[length_index, amplitude_index]
            valid = np.nonzero(np.isfinite(row))[0]
            if valid.size == 0:
                continue
            vb = row[valid][:, None, None]
            level = levels[None, :, None]
            values = switch_cycle(table, length, amplitude, vb, level, angle[None, None, :])
            for name in SWITCH_QUANTITIES:
                grid[name][length_index, amplitude_index, valid] = values[name]
    return grid


# candidates
def load_geometry(frame, passive):
    """Fewest segments of at most 60 um that make each load, at the typical corner."""
    segments = np.full(len(frame), np.nan)
    lengths = np.full(len(frame), np.nan)
    slope = frame["load_width"].map(passive.slope).to_numpy()
    intercept = frame["load_width"].map(passive.intercept).to_numpy()
    for count in range(MAX_SEGMENTS, 1, -1):
        length = np.round((frame["load_ohms"].to_numpy() / count - intercept) / slope / GRID) * GRID
        fits = (length >= SEGMENT_RANGE[0]) & (length <= SEGMENT_RANGE[1])
        segments = np.where(fits, count, segments)
        lengths = np.where(fits, length, lengths)
    frame = frame.assign(segments=segments, segment_length=np.round(lengths, 3))
    return frame.dropna(subset=["segments"]).astype({"segments": int}).reset_index(drop=True)


def candidates(passive):
    axes = {"length_index": range(len(LENGTHS)), "amplitude_index": range(len(AMPLITUDES)),
            "layout_index": range(len(SWITCH_LAYOUTS)), "replica_fingers": REPLICA_FINGERS,
            "ibias_ua": IBIAS_UA, "law": LAWS, "coupling_width": COUPLING_WIDTHS,
            "load_ohms": LOAD_OHMS, "load_width": LOAD_WIDTHS}
    index = pd.MultiIndex.from_product(list(axes.values()), names=list(axes))
    frame = index.to_frame(index=False)
    layouts = np.asarray(SWITCH_LAYOUTS)
    frame["units"] = layouts[frame["layout_index"], 0]
    frame["fingers"] = layouts[frame["layout_index"], 1]
    frame["switch_fingers"] = frame["units"] * frame["fingers"]
    frame["length"] = np.asarray(LENGTHS)[frame["length_index"]]
    frame["amplitude"] = np.asarray(AMPLITUDES)[frame["amplitude_index"]]
    return load_geometry(frame, passive)


def fractional(values, axis):
    """Fractional index of each value on an axis, NaN outside it."""
    position = np.interp(values, axis, np.arange(len(axis)), left=np.nan, right=np.nan)
    return position


def split(position, count):
    lower = np.clip(np.floor(np.nan_to_num(position)), 0, count - 2).astype(int)
    return lower, np.nan_to_num(position) - lower


def if_level(curve, vdd, resistance, fingers, if_grid=IF_GRID):
    """IF node voltage where the load's drop equals that of two switches, as a grid position."""
    levels = np.asarray(if_grid)
    excess = levels[None, :] - vdd + resistance[:, None] * 2 * fingers[:, None] * curve
    above = excess >= 0
    first = np.argmax(above, axis=1)
    found = above.any(axis=1) & (first > 0)
    rows = np.arange(len(first))
    lower = np.clip(first - 1, 0, len(levels) - 2)
    low, high = excess[rows, lower], excess[rows, lower + 1]
    position = lower + np.where(high > low, -low / np.where(high > low, high - low, 1), 0)
    return np.where(found, position, np.nan)


def vb_tau(model, corner, frame, vb, coupling):
    """VB time constant: the node's capacitance, both gates' coupling capacitors included, over
    the replica's d IBIAS / d VB."""
    slope = model["replica_slope"][corner.table]
    li = frame["length_index"].to_numpy()
    ai = frame["amplitude_index"].to_numpy()
    position = np.interp(np.nan_to_num(vb), VB_GRID, np.arange(len(VB_GRID)))
    vl, vw = split(position, len(VB_GRID))
    transconductance = 2 * frame["replica_fingers"].to_numpy() * (
        slope[li, ai, vl] * (1 - vw) + slope[li, ai, vl + 1] * vw)
    capacitance = model["passives"][corner.name].cmim(DECOUPLING_SIDE) + 2 * coupling
    return capacitance / transconductance


def lo_wiring(units, fingers, replica_fingers):
    """LO wiring of each pin for a row of that many units, a replica unit and two dummies."""
    slots = 2 * np.asarray(units) + 1 + 2
    return LO_WIRING * slots * np.maximum(fingers, replica_fingers) / LO_WIRING_ROW


def evaluate(model, corner, frame, if_side, matching=False):
    """Figures of each candidate at one corner; NaN where the model leaves its grids."""
    grid, bias, replica_charge = model["switch"][corner.table], *model["replica"][corner.table]
    passive = model["passives"][corner.name]
    conditions = model["conditions"]
    li = frame["length_index"].to_numpy()
    ai = frame["amplitude_index"].to_numpy()
    fingers = frame["switch_fingers"].to_numpy().astype(float)
    replica_fingers = frame["replica_fingers"].to_numpy().astype(float)
    ratio = model["reference_ohms"] / passive.reference_ohms()
    reference = bias_current(frame["ibias_ua"].to_numpy() * 1e-6, corner.temp,
                             frame["law"].to_numpy(), ratio)

    # replica current per finger on its grid
    per_finger = reference / (2 * replica_fingers)
    j_position = fractional(np.log(per_finger), np.log(REPLICA_CURRENTS))
    jl, jw = split(j_position, len(REPLICA_CURRENTS))
    vb = bias[li, ai, jl] * (1 - jw) + bias[li, ai, jl + 1] * jw
    q_replica = replica_charge[li, ai, jl] * (1 - jw) + replica_charge[li, ai, jl + 1] * jw

    # IF level
    curve = grid["current"][li, ai, jl] * (1 - jw)[:, None] + grid["current"][li, ai, jl + 1] * jw[:, None]
    width = frame["load_width"].to_numpy()
    segment_length = frame["segment_length"].to_numpy()
    segments = frame["segments"].to_numpy()
    resistance = passive.resistance(width, segment_length, segments)
    v_position = if_level(curve, corner.vdd, resistance, fingers)
    vl, vw = split(v_position, len(IF_GRID))

    def at(name):
        values = grid[name]
        low = values[li, ai, jl, vl] * (1 - vw) + values[li, ai, jl, vl + 1] * vw
        high = values[li, ai, jl + 1, vl] * (1 - vw) + values[li, ai, jl + 1, vl + 1] * vw
        return low * (1 - jw) + high * jw

    q = {name: at(name) for name in SWITCH_QUANTITIES}
    bad = ~np.isfinite(j_position) | ~np.isfinite(v_position) | ~np.isfinite(vb)
    level = np.interp(np.nan_to_num(v_position), np.arange(len(IF_GRID)), IF_GRID)

    # node
    switch_current = fingers * q["current"]
    node_current = 2 * switch_current
    supply = 4 * switch_current + reference
    effective = 1 / (1 / resistance + 2 * fingers * q["gds"])
    substrate = passive.substrate_capacitance(width, segment_length, segments)
    capacitor = passive.cmim(if_side)
    node = conditions["cif"] + 2 * fingers * q["cdd"] + 2 * capacitor + substrate / 2
    coupling = passive.cmim(frame["coupling_width"].to_numpy(), COUPLING_LENGTH)
    gate = 2 * fingers * q["cgg"]
    attenuation = coupling / (coupling + gate)
    pole = 1 / (2 * np.pi * effective * node)
    f_if = conditions["f_if"]
    transconductance = fingers * q["g1"] * attenuation
    gain = transconductance * effective / np.sqrt(1 + (f_if / pole) ** 2)
    bandwidth = pole * np.sqrt(1 + 2 * (f_if / pole) ** 2)
    charge = 2 * fingers * q["charge"] + replica_fingers * q_replica
    amplitude = frame["amplitude"].to_numpy()
    wiring = 2 * amplitude * lo_wiring(frame["units"].to_numpy(), frame["fingers"].to_numpy(),
                                       replica_fingers)
    drive = corner.vdd * conditions["f_lo"] * 2 * (charge + wiring)
    devices_drive = corner.vdd * conditions["f_lo"] * 2 * charge

    figures = pd.DataFrame({
        "gain_db": 20 * np.log10(gain), "bandwidth_mhz": bandwidth / 1e6,
        "supply_ua": supply * 1e6, "lo_drive_uw": drive * 1e6,
        "lo_drive_devices_uw": devices_drive * 1e6,
        "vb_v": vb, "if_v": level, "headroom_v": level - TROUGH,
        "pole_mhz": pole / 1e6, "effective_ohms": effective, "node_ff": node * 1e15,
        "load_ohms_corner": resistance, "switch_ua": switch_current * 1e6,
        "pin_ff": charge / (2 * amplitude) * 1e15,
        "rf_pin_ff": coupling * gate / (coupling + gate) * 1e15,
        "settle_ns": 6 * vb_tau(model, corner, frame, vb, coupling) * 1e9,
    })
    figures.loc[bad] = np.nan

    if matching:
        figures = pd.concat([figures, mismatch(frame, q, fingers, effective, node_current,
                                               transconductance, pole, conditions)], axis=1)
        figures.loc[bad] = np.nan
    return figures


def mismatch(frame, q, fingers, effective, node_current, transconductance, pole, conditions):
    """Offset sigma by term and the LO at the IF against the carrier of the matching bench."""
    units = frame["units"].to_numpy()
    unit_fingers = frame["fingers"].to_numpy()
    area = unit_fingers * FINGER_WIDTH * frame["length"].to_numpy()
    current = unit_fingers * q["current"]

    # one unit instance, as a current sigma
    terms = {
        "threshold": unit_fingers * q["g0"] * VT_MISMATCH / np.sqrt(area),
        "length": unit_fingers * np.abs(q["slope"]) * LENGTH_MISMATCH,
        "mobility": current * MOBILITY_MISMATCH / np.sqrt(area),
        "width": current * WIDTH_MISMATCH / (unit_fingers * FINGER_WIDTH),
    }

    # four switches of that many units, on two loads
    offsets = {name: 2 * np.sqrt(units) * value * effective for name, value in terms.items()}
    widths = frame["load_width"].to_numpy()
    lengths = frame["segment_length"].to_numpy()
    segment = np.sqrt((RSH_MISMATCH / 100 / np.sqrt(widths * lengths)) ** 2
                      + (RPPD_WIDTH_MISMATCH / np.sqrt(lengths) / widths) ** 2
                      + (RPPD_LENGTH_MISMATCH / np.sqrt(widths) / lengths) ** 2)
    load = segment / np.sqrt(frame["segments"].to_numpy())
    offsets["loads"] = np.sqrt(2) * load * node_current * effective
    total = np.sqrt(sum(value ** 2 for value in offsets.values()))

    # LO at the IF: the fundamental of each unit's mismatch current into the IF node
    relative = np.sqrt((MOBILITY_MISMATCH / np.sqrt(area)) ** 2
                       + (WIDTH_MISMATCH / (unit_fingers * FINGER_WIDTH)) ** 2
                       + (np.abs(q["slope"]) * LENGTH_MISMATCH / np.maximum(q["current"], 1e-30)) ** 2)
    unit_lo = unit_fingers * np.sqrt((q["g1"] * VT_MISMATCH / np.sqrt(area)) ** 2
                                     + (q["i1"] * relative) ** 2)
    lo_current = 2 * np.sqrt(units) * unit_lo
    lo_at_if = lo_current * effective / np.sqrt(1 + (conditions["f_lo"] / pole) ** 2)
    carrier = (transconductance * effective * conditions["rf_amp"]
               / np.sqrt(1 + (MATCHING_IF / pole) ** 2))
    sigma_dbc = 20 * np.log10(lo_at_if / carrier)

    columns = {f"offset_{name}_mv": value * 1e3 for name, value in offsets.items()}
    columns["offset_mv"] = total * 1e3
    columns["feedthrough_sigma_dbc"] = sigma_dbc
    columns["feedthrough_dbc"] = sigma_dbc + 20 * np.log10(WORST_OF_200)
    return pd.DataFrame(columns)


# model
def build_model(corners, folder, tables_folder, counter=None):
    """Passives, replica and switch grids for every table that the corners use."""
    tables = {}
    for key in dict.fromkeys(corner.table for corner in corners):
        try:
            tables[key] = lookup.load(DEVICE, *key, folder=tables_folder)
        except lookup.TableError as error:
            raise SizingError(str(error)) from None
    model = {"conditions": conditions(), "passives": passives(corners, folder),
             "tables": {}, "replica": {}, "replica_grid": {}, "replica_slope": {}, "switch": {}}
    model["reference_ohms"] = model["passives"][corners[0].name].reference_ohms()
    for key, table in tables.items():
        if counter is not None:
            table = counter(table)
        model["tables"][key] = table
        replica = replica_grid(table)
        model["replica_grid"][key] = replica
        model["replica_slope"][key] = np.gradient(replica["current"], np.asarray(VB_GRID), axis=-1)
        model["replica"][key] = replica_bias(replica)
        model["switch"][key] = switch_grid(table, model["replica"][key][0])
    return model


def worst_corner(values, sense):
    """Worst value of each row over the corner columns, and the corner that gives it."""
    if sense not in ("min", "max"):
        raise SizingError(f"worst of {sense!r} is neither min nor max")
    if values.shape[1] == 0:
        raise SizingError("no corner to take the worst of")
    filled = values.fillna(np.inf if sense == "min" else -np.inf)
    names = filled.idxmin(axis=1) if sense == "min" else filled.idxmax(axis=1)
    worst = values.min(axis=1, skipna=False) if sense == "min" else values.max(axis=1, skipna=False)
    return worst, names


WORST = {"gain_db": "min", "bandwidth_mhz": "min", "supply_ua": "max", "lo_drive_uw": "max",
         "lo_drive_devices_uw": "max", "rf_pin_ff": "max", "settle_ns": "max"}
MATCHED = ("offset_mv", "feedthrough_dbc")


def margins(summary, targets=TARGETS):
    """Margin of each target in dB, negative where it is missed."""
    columns = {}
    for name, target in targets.items():
        sense, scale = MARGINS[name]
        value = summary[name]
        if scale == 0:
            columns[name] = value - target if sense == "min" else target - value
        else:
            ratio = value / target if sense == "min" else target / value
            columns[name] = scale * np.log10(ratio)
    return pd.DataFrame(columns)


def choose(summary, targets=TARGETS):
    """The candidate whose smallest margin is largest, or an error naming the rows missed."""
    missing = [name for name in targets if name not in summary]
    if missing:
        raise SizingError(f"the candidate table lacks {', '.join(missing)}")
    margin = margins(summary, targets)
    valid = margin.notna().all(axis=1)
    if not valid.any():
        raise SizingError("no candidate stays on the model's grids at every sizing corner")
    margin = margin[valid]
    feasible = (margin >= 0).all(axis=1)
    if not feasible.any():
        alone = [name for name in targets if not (margin[name] >= 0).any()]
        if alone:
            best = {name: margin[name].max() for name in alone}
            rows = ", ".join(f"{name} (best margin {best[name]:.2f} dB)" for name in alone)
            raise SizingError(f"no candidate meets {rows}")
        closest = margin.min(axis=1).idxmax()
        rows = ", ".join(name for name in targets if margin.loc[closest, name] < 0)
        raise SizingError(f"no candidate meets every target at once; the closest misses {rows}")
    smallest = margin[feasible].min(axis=1)
    return smallest.idxmax(), smallest


def held(targets, margin):
    """The hard targets, with the LO drive and the RF pin held under theirs by the margin."""
    return {name: targets[name] / margin if name in HELD else targets[name] for name in HARD}


def least_offset(summary, targets=TARGETS, margin=LO_DRIVE_MARGIN):
    """The candidate of least offset that meets the hard targets, with the LO drive and the RF
    pin held under their targets by the margin."""
    missing = [name for name in HARD if name not in summary]
    if missing:
        raise SizingError(f"the candidate table lacks {', '.join(missing)}")
    margin = margins(summary, held(targets, margin))
    feasible = margin.notna().all(axis=1) & (margin >= 0).all(axis=1)
    if not feasible.any():
        best = margin.max()
        rows = ", ".join(f"{name} (best margin {best[name]:.2f} dB)" for name in HARD
                         if best[name] < 0)
        raise SizingError(f"no candidate meets {rows or 'the hard targets together'}")
    ranked = summary[feasible].sort_values(["offset_mv", "feedthrough_dbc"])
    return ranked.index[0]


def least_drive(summary, targets=TARGETS):
    """The candidate of least LO drive at the binding corners that meets the other hard targets."""
    others = {name: targets[name] for name in HARD if name not in ("lo_drive_uw", "lo_line_uw")}
    margin = margins(summary, others)
    feasible = margin.notna().all(axis=1) & (margin >= 0).all(axis=1)
    if not feasible.any():
        raise SizingError("no candidate meets the gain, bandwidth, current and RF pin targets "
                          "together")
    return summary.loc[feasible, "lo_line_uw"].idxmin()


CHUNK = 250_000


def summarise(model, corners, frame):
    """Worst figures over the sizing corners, the LO drive over the binding corners and the
    matching figures at tt, one row a candidate, in chunks to bound the memory."""
    parts = []
    for start in range(0, len(frame), CHUNK):
        parts.append(summarise_part(model, corners, frame.iloc[start:start + CHUNK]))
    return pd.concat(parts)


def summarise_part(model, corners, frame):
    target_pole = TARGETS["bandwidth_mhz"] * 1e6 * BANDWIDTH_MARGIN
    sides = []
    for corner in corners:
        figures = evaluate(model, corner, frame, 0.0)
        passive = model["passives"][corner.name]
        allowed = (1 / (2 * np.pi * figures["effective_ohms"].to_numpy() * target_pole)
                   - figures["node_ff"].to_numpy() * 1e-15) / 2
        sides.append(passive.cmim_side(np.nan_to_num(allowed)))
    frame = frame.assign(if_side=np.min(sides, axis=0))

    columns = {name: {} for name in WORST}
    for corner in corners:
        matching = corner.name == corners[0].name
        figures = evaluate(model, corner, frame, frame["if_side"].to_numpy(), matching=matching)
        figures.index = frame.index
        if matching:
            typical = figures
        for name in WORST:
            columns[name][corner.name] = figures[name]
    summary = frame.copy()
    for name, sense in WORST.items():
        worst, where = worst_corner(pd.DataFrame(columns[name]), sense)
        summary[name] = worst
        summary[f"{name}_corner"] = where
    binding = pd.DataFrame({corner.name: columns["lo_drive_uw"][corner.name]
                            for corner in corners[:BINDING]})
    summary["lo_line_uw"], summary["lo_line_uw_corner"] = worst_corner(binding, "max")
    for name in typical.columns:
        if name.startswith("offset") or name.startswith("feedthrough"):
            summary[name] = typical[name]
    for name in ("gain_db", "supply_ua", "lo_drive_uw", "vb_v", "if_v", "pole_mhz"):
        summary[f"tt_{name}"] = typical[name]
    return summary


# thesis trends
def if_curve(table, length, amplitude, bias):
    angle = phases()[None, :]
    levels = np.asarray(IF_GRID)[:, None]
    return switch_cycle(table, length, amplitude, bias, levels, angle)


def solved(values, position):
    return np.interp(position, np.arange(len(IF_GRID)), values)


LOAD_SWEEP = (5e3, 400e3)
LOAD_SWEEP_LIMIT = 100e6
LOADS_PER_DECADE = 24


def gain_against_load(model, corner, point, widths_fingers=(4, 8, 16), loads=None):
    """Gain against RL at a fixed VB for three switch widths (thesis Figure 5.7). Without given
    loads the sweep is doubled at its top until every curve has an interior peak."""
    if loads is not None:
        return load_curves(model, corner, point, widths_fingers, np.asarray(loads))
    low, high = LOAD_SWEEP
    while True:
        count = int(np.ceil(LOADS_PER_DECADE * np.log10(high / low))) + 1
        curves = load_curves(model, corner, point, widths_fingers, np.geomspace(low, high, count))
        if high >= LOAD_SWEEP_LIMIT or all(
                optimum(group) is not None for _, group in curves.groupby("width_um")):
            return curves
        high *= 2


def optimum(curve):
    """The row of an interior gain peak, with a lower point on the grid at each side, or None."""
    gains = curve["gain_db"].to_numpy()
    finite = np.isfinite(gains)
    if not finite.any():
        return None
    best = int(np.nanargmax(np.where(finite, gains, -np.inf)))
    if best == 0 or best == len(gains) - 1 or not (finite[best - 1] and finite[best + 1]):
        return None
    return curve.iloc[best]


def load_curves(model, corner, point, widths_fingers, loads):
    table = model["tables"][corner.table]
    passive = model["passives"][corner.name]
    cycle = if_curve(table, point["length"], point["amplitude"], point["vb_v"])
    coupling = passive.cmim(point["coupling_width"], COUPLING_LENGTH)
    rows = []
    for fingers in widths_fingers:
        count = np.full(len(loads), float(fingers))
        position = if_level(np.broadcast_to(cycle["current"], (len(loads), len(IF_GRID))),
                            corner.vdd, loads, count)
        g1, gds, cgg = (solved(cycle[name], position) for name in ("g1", "gds", "cgg"))
        effective = 1 / (1 / loads + 2 * fingers * gds)
        gain = fingers * g1 * effective * coupling / (coupling + 2 * fingers * cgg)
        gain = np.where(np.isfinite(position), gain, np.nan)
        rows.append(pd.DataFrame({"width_um": fingers * FINGER_WIDTH, "load_ohms": loads,
                                  "gain_db": 20 * np.log10(gain)}))
    return pd.concat(rows, ignore_index=True)


def gain_against_amplitude(model, corner, point, amplitudes=None):
    """Gain against LO amplitude with the switch's average gm held (thesis Figure 5.9)."""
    table = model["tables"][corner.table]
    passive = model["passives"][corner.name]
    amplitudes = np.round(np.arange(0.02, 0.301, 0.01), 3) if amplitudes is None else amplitudes
    fingers = point["switch_fingers"]
    level = point["if_v"]
    angle = phases()[None, :]
    bias = np.asarray(VB_GRID)[:, None]
    reference = switch_cycle(table, point["length"], point["amplitude"],
                             np.asarray([[point["vb_v"]]]), level, angle)
    target = float(reference["g0"][0])
    coupling = passive.cmim(point["coupling_width"], COUPLING_LENGTH)
    effective = point["effective_ohms"]
    rows = []
    for amplitude in amplitudes:
        if level - 2 * amplitude - TROUGH < -0.6:
            continue
        cycle = switch_cycle(table, point["length"], amplitude, bias, level, angle)
        g0 = cycle["g0"]
        if not g0[0] <= target <= g0[-1]:
            continue
        vb = np.interp(np.log(target), np.log(g0), VB_GRID)
        g1 = np.interp(vb, VB_GRID, cycle["g1"])
        cgg = np.interp(vb, VB_GRID, cycle["cgg"])
        gain = fingers * g1 * effective * coupling / (coupling + 2 * fingers * cgg)
        rows.append({"amplitude_v": amplitude, "vb_v": vb, "g1_over_g0": g1 / target,
                     "gain_db": 20 * np.log10(gain)})
    return pd.DataFrame(rows)


# chosen point
def point_figures(model, corners, frame, index):
    """Figures of one candidate at every sizing corner, a row a corner."""
    row = frame.loc[[index]].reset_index(drop=True)
    rows = {}
    for corner in corners:
        figures = evaluate(model, corner, row, row["if_side"].to_numpy(),
                           matching=corner.name == corners[0].name)
        rows[corner.name] = figures.iloc[0]
    return pd.DataFrame(rows).T


def sizing_text(point, settle_ns, command, reference_ohms=None):
    """The sizing file of the chosen point."""
    lines = [f"# Generated by {command} from the device tables; rerun it rather than edit this file",
             "",
             "[quad]",
             f"length_um = {point['length']:g}",
             f"fingers_per_unit = {int(point['fingers'])}",
             f"units_per_switch = {int(point['units'])}",
             "",
             "[replica]",
             f"fingers_per_unit = {int(point['replica_fingers'])}",
             "units_per_side = 1",
             "",
             "[load]",
             f"width_um = {point['load_width']:g}",
             f"segment_length_um = {point['segment_length']:g}",
             f"segments = {int(point['segments'])}",
             "",
             "[gate_bias]",
             f"width_um = {GATE_BIAS['width_um']:g}",
             f"segment_length_um = {GATE_BIAS['segment_length_um']:g}",
             f"segments = {GATE_BIAS['segments']}",
             "",
             "[coupling]",
             f"width_um = {point['coupling_width']:g}",
             f"length_um = {COUPLING_LENGTH:g}",
             "",
             "[decoupling]",
             f"side_um = {DECOUPLING_SIDE:g}"]
    if point["if_side"] > 0:
        lines += ["", "[if_capacitor]", f"side_um = {point['if_side']:g}"]
    lines += ["",
              "[bias]",
              f"ibias_ua = {point['ibias_ua']:g}",
              f"lo_common_mode_v = {point['amplitude'] + TROUGH:g}",
              f"lo_amplitude_v = {point['amplitude']:g}",
              f"ibias_law = \"{point['law']}\"",
              f"settle_ns = {settle_ns:g}"]
    if point["law"] == "t_over_r":
        if reference_ohms is None:
            raise SizingError("the T/R law needs the reference resistor's value")
        lines += ["",
                  "[reference_resistor]",
                  f"width_um = {REFERENCE_RESISTOR['width_um']:g}",
                  f"length_um = {REFERENCE_RESISTOR['length_um']:g}",
                  f"ohms = {reference_ohms:.6g}"]
    return "\n".join(lines) + "\n"


def settle_time(tau):
    """Six VB time constants, rounded up to 50 ns."""
    return float(math.ceil(6 * tau / 50e-9) * 50)


class Counted:
    """A table that counts the operating points looked up through channel()."""

    def __init__(self, table):
        self.table = table
        self.points = 0

    def channel(self, *arguments, **keywords):
        values = self.table.channel(*arguments, **keywords)
        self.points += values["id"].size
        return values

    def __getattr__(self, name):
        return getattr(self.table, name)


# charts
def chart_trends(by_load, by_amplitude, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    from ..tables.charts import save

    figure = Figure(figsize=(9, 3.6))
    FigureCanvasAgg(figure)
    left, right = figure.subplots(1, 2)
    for width, group in by_load.groupby("width_um"):
        left.semilogx(group["load_ohms"] / 1e3, group["gain_db"], label=f"W = {width:g} um")
        best = group.loc[group["gain_db"].idxmax()]
        left.plot(best["load_ohms"] / 1e3, best["gain_db"], "o", color="black", markersize=3)
    left.set_xlabel("RL (kOhm)")
    left.set_ylabel("conversion gain (dB)")
    left.set_title("gain against RL at a fixed VB", fontsize=10)
    left.legend(fontsize=8, frameon=False)
    left.grid(True, alpha=0.3)
    right.plot(by_amplitude["amplitude_v"] * 1e3, by_amplitude["gain_db"])
    right.set_xlabel("LO amplitude (mV peak)")
    right.set_ylabel("conversion gain (dB)")
    right.set_title("gain against LO amplitude at equal average gm", fontsize=10)
    right.grid(True, alpha=0.3)
    figure.tight_layout()
    return save(figure, path, "chart", SizingError)


def drive_front(summary, targets=TARGETS):
    """Least offset at or under each LO line figure, in 0.5 uW steps, of the candidates that meet
    the hard targets other than the LO line."""
    others = {name: targets[name] for name in HARD if name != "lo_line_uw"}
    margin = margins(summary, others)
    shown = summary[margin.notna().all(axis=1) & (margin >= 0).all(axis=1)]
    bins = np.floor(shown["lo_line_uw"] * 2) / 2
    return shown.groupby(bins)["offset_mv"].min().cummin()


def chart_candidates(summary, chosen, path):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    from ..tables.charts import save

    figure = Figure(figsize=(6.4, 4.2))
    FigureCanvasAgg(figure)
    axes = figure.subplots()
    for law in LAWS:
        front = drive_front(summary[summary["law"] == law])
        front = front[front.index <= 2 * TARGETS["lo_line_uw"]]
        if len(front):
            axes.step(front.index, front.to_numpy(), where="post", label=LAW_NAMES[law])
    axes.plot(summary.loc[chosen, "lo_line_uw"], summary.loc[chosen, "offset_mv"], "*",
              color="black", markersize=10, label="chosen")
    axes.axvline(TARGETS["lo_line_uw"], color="grey", linewidth=0.8)
    axes.axhline(TARGETS["offset_mv"], color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("LO drive with wiring, worst binding corner (uW)")
    axes.set_ylabel("offset sigma at tt (mV)")
    axes.set_title("least offset with the other hard targets met", fontsize=10)
    axes.legend(fontsize=8, frameon=False)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return save(figure, path, "chart", SizingError)


# report
def table_lines(frame, columns, formats):
    lines = ["| " + " | ".join(columns.values()) + " |",
             "|" + "|".join("---" for _ in columns) + "|"]
    for name, row in frame.iterrows():
        cells = []
        for column in columns:
            value = name if column == "index" else row[column]
            cells.append(formats.get(column, "{}").format(value))
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def report(study):
    point = study["point"]
    corners = study["corners"]
    lines = [
        "# Mixer sizing",
        "",
        f"Made by `{study['command']}` on {study['revision']}, reading the device tables in "
        f"{study['tables']} ({study['kit_version']}).",
        "",
        "## Method",
        "",
        "The model samples one LO cycle at "
        f"{PHASES} phases. Each switch is looked up at its own VGS, VDS and VSB against its own "
        "source on the LO, and the replica likewise with its gate and drain at VB, reversed where "
        "its VDS turns negative. VB is the level where the replica's cycle-average current "
        "equals IBIAS, and the IF level is where the load's drop equals that of the two switches "
        "on the node. The gain is the fundamental of gm times the IF node impedance at the IF, "
        "the IF pole comes from RL, the switches' output conductance and the node capacitance "
        "(cif, the drains' Cdd, twice the IF capacitor and half the loads' substrate capacitance), "
        "and the LO drive from the charge of the LO terminal's capacitance over a cycle. The LO "
        "is on the shared middle diffusion of each unit, so that terminal carries the tables' "
        "drain junction at the LO's own voltage in place of the source junction. To that each "
        f"LO pin adds {LO_WIRING * 1e15:g} fF of wiring, read off the RC extraction of the drawn "
        "quad of 4 units a switch and scaled with the length of the row, so the LO drive targets "
        "hold on the extracted block. The VB time constant is the VB node's capacitance, both "
        "coupling capacitors included, over the replica's d IBIAS / d VB, and every bench "
        "settles for six of them.",
        "",
        f"The candidate grid has {study['candidates']:,} points: quad L, LO amplitude (the LO "
        "trough at 0 V), switch layout, replica fingers, IBIAS at 27 C, the reference's law "
        f"(fixed, PTAT, or T/R of an rppd of {REFERENCE_RESISTOR['width_um']:g} by "
        f"{REFERENCE_RESISTOR['length_um']:g} um), the coupling capacitors' width at "
        f"{COUPLING_LENGTH:g} um length, RL and load width, at {len(corners)} sizing corners. "
        "The IF capacitor of each candidate is the largest that keeps the IF pole at "
        f"{BANDWIDTH_MARGIN:g} times the bandwidth target at its worst corner. The LO line is "
        f"the LO drive at the {BINDING} binding corners at 1.2 V. "
        f"{study['feasible']:,} candidates meet every target.",
        "",
        "## Trends",
        "",
        "![gain against RL and LO amplitude](mixer_sizing_trends.png)",
        "",
        "The left chart is the thesis's Figure 5.7 on SG13G2 at tt: at a fixed VB the gain "
        "optimum in RL falls as the switch width grows, because a wider switch draws more current "
        f"and the load's drop eats the headroom sooner. Optima: {study['optima']}. The right "
        "chart is its Figure 5.9: with the average gm held, the gain rises with LO amplitude and "
        "flattens above about four thermal voltages, where the switching is nearly complete.",
        "",
        "![candidates](mixer_sizing_candidates.png)",
        "",
        "## Chosen point",
        "",
    ]
    lines += table_lines(study["chosen_table"], {"index": "quantity", "value": "value"}, {})
    lines += ["", "## Attempts", "", f"The study's choice: {study['selection']}.", "",
              "| attempt | outcome | offset (mV) | feedthrough (dBc) | LO line (uW) "
              "| gain at tt (dB) | worst gain (dB) |",
              "|---|---|---|---|---|---|---|"]
    summary = study["summary"]
    for name, outcome, index in study["attempts"]:
        if index is None:
            lines.append(f"| {name} | {outcome} | | | | | |")
            continue
        row = summary.loc[index]
        lines.append(f"| {name} | {outcome} | {row['offset_mv']:.2f} | {row['feedthrough_dbc']:.1f} | "
                     f"{row['lo_line_uw']:.1f} | {row['tt_gain_db']:.2f} | "
                     f"{row['gain_db']:.2f} |")
    lines += ["", "## Levers", "",
              "Least offset as each lever of the plan is added to the first sizing's grid, with "
              "the hard targets and the LO line target held throughout.", "",
              "| grid and targets | offset (mV) | LO line (uW) | gain at tt (dB) | worst gain (dB) "
              "| switch | coupling width (um) |",
              "|---|---|---|---|---|---|---|"]
    for name, index in study["levers"]:
        if index is None:
            lines.append(f"| {name} | | | | | | |")
            continue
        row = summary.loc[index]
        lines.append(f"| {name} | {row['offset_mv']:.2f} | {row['lo_line_uw']:.1f} | "
                     f"{row['tt_gain_db']:.2f} | {row['gain_db']:.2f} | "
                     f"{int(row['units'])} x {int(row['fingers'])} at L = {row['length']:g} | "
                     f"{row['coupling_width']:g} |")
    lines += ["", "## Figures at the sizing corners", ""]
    figures = study["figures"]
    lines += table_lines(figures, {"index": "corner", "gain_db": "gain (dB)",
                                   "bandwidth_mhz": "bandwidth (MHz)", "supply_ua": "IDD (uA)",
                                   "lo_drive_devices_uw": "LO drive, devices (uW)",
                                   "lo_drive_uw": "LO drive with wiring (uW)", "vb_v": "VB (V)",
                                   "if_v": "IF level (V)"},
                         {"gain_db": "{:.2f}", "bandwidth_mhz": "{:.1f}", "supply_ua": "{:.2f}",
                          "lo_drive_devices_uw": "{:.1f}", "lo_drive_uw": "{:.1f}",
                          "vb_v": "{:.3f}", "if_v": "{:.3f}"})
    lines += ["", "## Targets", ""]
    lines += table_lines(study["targets_table"], {"index": "target", "limit": "limit",
                                                  "value": "model", "corner": "corner",
                                                  "margin": "margin (dB)"},
                         {"limit": "{:g}", "value": "{:.2f}", "margin": "{:.2f}"})
    lines += ["", "## Offset estimate at tt", ""]
    lines += table_lines(study["offset_table"], {"index": "term", "value": "sigma (mV)"},
                         {"value": "{:.3f}"})
    lines += ["", "## Cost", ""]
    lines += table_lines(study["cost_table"], {"index": "item", "value": "value"}, {})
    lines += [""]
    return "\n".join(lines)


# brute-force timing
TIMING_SEED = 1


def candidate_sizing(row, settle_ns, reference_ohms):
    """The sizing file of one candidate row of the study's summary, as a dict."""
    return tomllib.loads(sizing_text(row, settle_ns, "sizing study", reference_ohms))


def time_transients(study, runs, folder):
    """Mean wall time of one schematic conversion transient at tt, over candidates drawn from
    the study with a fixed seed."""
    from .. import netlist, spice
    from ..devices import DescriptionError
    from . import bench_runs, description

    if runs < 1:
        raise SizingError(f"{runs} transient runs time nothing")
    summary = study["summary"]
    usable = summary[np.isfinite(summary["tt_gain_db"])]
    if len(usable) < runs:
        raise SizingError(f"the study has {len(usable)} candidates on its grids, fewer than {runs}")
    picks = np.random.default_rng(TIMING_SEED).choice(len(usable), size=runs, replace=False)
    corners = {corner["name"]: corner for corner in kit.corners()}
    bench = bench_runs.Run("conversion", "conversion")
    seconds = []
    for count, pick in enumerate(picks, 1):
        row = usable.iloc[int(pick)].to_dict()
        run = Path(folder).resolve() / "transients" / f"candidate_{count}"
        run.mkdir(parents=True, exist_ok=True)
        try:
            data = candidate_sizing(row, study["settle_ns"], study["model"]["reference_ohms"])
            block = description.block(data)
            (run / "mixer.spice").write_text(netlist.subcircuit(block, header="sizing study"))
            (run / "bias.spice").write_text(spice.bias_deck(data, "sizing study"))
            text = bench.deck(corners, netlist=run / "mixer.spice", bias=run / "bias.spice")
            seconds.append(bench_runs.simulate(text, run / "conversion"))
        except (DescriptionError, spice.BiasError, bench_runs.CheckError) as error:
            raise SizingError(f"candidate {count}: {error}") from None
    return {"seconds": float(np.mean(seconds)), "runs": runs}


# study
COMMAND = "make size"
REPORT = Path("runs/mixer_sizing.md")


FIRST_LAYOUTS = ((4, 2), (4, 4))
FIRST_GAIN_DB = 6.0


def lever_steps(summary, targets=TARGETS):
    """Least offset as the levers are added one by one to the first sizing's grid and targets,
    under the LO line target throughout."""
    layouts = list(zip(summary["units"], summary["fingers"]))
    first_layout = np.asarray([layout in FIRST_LAYOUTS for layout in layouts])
    first = dict(targets, gain_db=FIRST_GAIN_DB)
    steps = (
        ("first grid: PTAT, 16 by 16 um coupling, 16 and 32 um switches, 6 dB gain target",
         (summary["law"] == "ptat") & (summary["coupling_width"] == COUPLING_WIDTHS[0])
         & first_layout, first),
        ("T/R law in place of PTAT",
         (summary["law"] == "t_over_r") & (summary["coupling_width"] == COUPLING_WIDTHS[0])
         & first_layout, first),
        (f"coupling capacitors up to {COUPLING_WIDTHS[-1]:g} by {COUPLING_LENGTH:g} um",
         (summary["law"] == "t_over_r") & first_layout, first),
        (f"gain target {targets['gain_db']:g} dB from the extraction loss",
         (summary["law"] == "t_over_r") & first_layout, targets),
        ("switches of 6 and 8 units of 2 fingers (24 and 32 um)",
         summary["law"] == "t_over_r", targets),
    )
    rows = []
    for name, mask, goals in steps:
        try:
            rows.append((name, least_offset(summary[mask.to_numpy()], goals)))
        except SizingError as refusal:
            rows.append((f"{name} (refused: {refusal})", None))
    return rows


def optima_text(by_load):
    """Interior gain peaks of the Figure 5.7 curves, and where a curve has none."""
    parts = []
    for width, group in by_load.groupby("width_um"):
        peak = optimum(group.reset_index(drop=True))
        if peak is None:
            top = group["load_ohms"].max() / 1e3
            parts.append(f"{width:g} um has no interior peak up to {top:.0f} kOhm")
        else:
            parts.append(f"{width:g} um at {peak['load_ohms'] / 1e3:.0f} kOhm")
    return ", ".join(parts)


def run_study(tables_folder, runs_folder, command=COMMAND):
    import time

    from ..tables.build import kit_version

    started = time.perf_counter()
    corners = sizing_corners()
    counted = []

    def counter(table):
        counted.append(Counted(table))
        return counted[-1]

    model = build_model(corners, runs_folder, tables_folder, counter)
    frame = candidates(model["passives"][corners[0].name])
    summary = summarise(model, corners, frame)
    attempts = []
    for law in LAWS:
        name = f"least offset, {LAW_NAMES[law]}"
        try:
            attempts.append((name, "found", least_offset(summary[summary["law"] == law])))
        except SizingError as refusal:
            attempts.append((name, f"refused: {refusal}", None))
    try:
        chosen, _ = choose(summary)
        selection = "every target is met, and the candidate whose smallest margin is largest is chosen"
        attempts.append(("every target", "met", chosen))
    except SizingError as error:
        attempts.append(("every target", f"refused: {error}", None))
        found = [index for _, _, index in attempts if index is not None]
        if found:
            chosen = summary.loc[found].sort_values(["offset_mv", "feedthrough_dbc"]).index[0]
            selection = (f"the targets cannot all be met, so the point of least offset over the "
                         f"three laws that meets the hard targets, with the LO drive and the RF "
                         f"pin {LO_DRIVE_MARGIN - 1:.0%} under theirs, is chosen")
        else:
            chosen = least_drive(summary)
            attempts.append(("least LO drive at the binding corners", "found", chosen))
            selection = ("no candidate meets the LO drive targets with the other hard targets, "
                         "so the point of least LO drive at the binding corners that meets the "
                         "others is chosen")
    levers = lever_steps(summary)
    figures = point_figures(model, corners, summary, chosen)
    point = summary.loc[chosen].to_dict()
    tt = figures.loc[corners[0].name]
    point.update({"vb_v": tt["vb_v"], "if_v": tt["if_v"], "effective_ohms": tt["effective_ohms"]})
    for corner in corners:
        point[f"vb_{corner.name}"] = figures.loc[corner.name, "vb_v"]
    tau = float(figures["settle_ns"].max()) / 6 * 1e-9
    settle_ns = settle_time(tau)

    by_load = gain_against_load(model, corners[0], point)
    by_amplitude = gain_against_amplitude(model, corners[0], point)
    optima = optima_text(by_load)
    elapsed = time.perf_counter() - started
    points = sum(table.points for table in counted)
    return {"model": model, "corners": corners, "summary": summary, "chosen": chosen,
            "selection": selection, "attempts": attempts, "levers": levers,
            "figures": figures, "point": point, "tau": tau,
            "settle_ns": settle_ns, "by_load": by_load, "by_amplitude": by_amplitude,
            "optima": optima, "seconds": elapsed, "points": points,
            "ngspice_runs": len({(c.res, c.cap, c.temp) for c in corners}),
            "candidates": len(summary),
            "feasible": int(margins(summary).ge(0).all(axis=1).sum()),
            "command": command, "tables": tables_folder, "kit_version": kit_version()}


def tables_for_report(study):
    point = study["point"]
    corners = study["corners"]
    figures = study["figures"]
    chosen = {
        "quad L": f"{point['length']:g} um",
        "switch": f"{int(point['units'])} units of {int(point['fingers'])} fingers of "
                  f"{FINGER_WIDTH:g} um ({point['switch_fingers'] * FINGER_WIDTH:g} um)",
        "replica": f"1 unit of {int(point['replica_fingers'])} fingers a side",
        "load": f"{point['load_ohms'] / 1e3:.2f} kOhm nominal, {int(point['segments'])} segments "
                f"of {point['load_width']:g} by {point['segment_length']:g} um",
        "IF capacitor": (f"two of {point['if_side']:g} um side, anti-parallel"
                         if point["if_side"] > 0 else "none"),
        "LO": f"{point['amplitude'] + TROUGH:g} V common mode, {point['amplitude']:g} V amplitude",
        "IBIAS": f"{point['ibias_ua']:g} uA at 27 C and tt, {LAW_NAMES[point['law']]}",
        "coupling": f"{point['coupling_width']:g} by {COUPLING_LENGTH:g} um a side",
        "decoupling": f"{DECOUPLING_SIDE:g} um side",
        "slowest VB time constant": f"{study['tau'] * 1e9:.1f} ns, settling {study['settle_ns']:g} ns",
    }
    chosen_table = pd.DataFrame({"value": chosen})
    typical = figures.loc[corners[0].name]
    rows = {}
    for name, sense in WORST.items():
        if name not in TARGETS:
            continue
        values = figures[name].astype(float)
        where = values.idxmin() if sense == "min" else values.idxmax()
        rows[name] = {"limit": TARGETS[name], "value": values[where], "corner": where}
    binding = figures["lo_drive_uw"].astype(float).iloc[:BINDING]
    rows["lo_line_uw"] = {"limit": TARGETS["lo_line_uw"], "value": binding.max(),
                          "corner": binding.idxmax()}
    for name in MATCHED:
        rows[name] = {"limit": TARGETS[name], "value": float(typical[name]), "corner": corners[0].name}
    targets_table = pd.DataFrame(rows).T.loc[list(TARGETS)]
    worst = pd.DataFrame({name: [row["value"]] for name, row in rows.items()})
    targets_table["margin"] = margins(worst).iloc[0]
    offset_table = pd.DataFrame({"value": {
        name.removeprefix("offset_").removesuffix("_mv"): float(typical[name])
        for name in typical.index if name.startswith("offset_") and name != "offset_mv"}})
    offset_table.loc["total"] = float(typical["offset_mv"])
    cost = {
        "ngspice runs of the study (passives)": f"{study['ngspice_runs']}",
        "table operating points looked up": f"{study['points']:,}",
        "time of the study": f"{study['seconds']:.1f} s",
        "candidates times sizing corners": f"{study['candidates'] * len(corners):,}",
    }
    brute = study.get("brute")
    if brute:
        total = brute["seconds"] * study["candidates"] * len(corners)
        cost["one schematic conversion transient, mean of the sample"] = (
            f"{brute['seconds']:.1f} s over {brute['runs']} runs")
        cost["brute-force transient sweep of the same grid, scaled"] = (
            f"{total:.3g} s of one core ({total / 86400 / 365:.0f} core-years)")
        cost["ratio of brute force to the study"] = f"{total / study['seconds']:.3g}"
    cost_table = pd.DataFrame({"value": cost})
    return chosen_table, targets_table, offset_table, cost_table


def main(arguments=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.mixer.sizing")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--runs", default="build/runs/sizing")
    parser.add_argument("--sizing", type=Path, default=kit.ROOT / "designs/mixer/sizing.toml")
    parser.add_argument("--report", type=Path, default=kit.ROOT / REPORT)
    parser.add_argument("--brute-runs", type=int, default=2,
                        help="schematic transients timed to scale the brute-force sweep")
    options = parser.parse_args(arguments)
    try:
        study = run_study(options.tables, options.runs)
        if options.brute_runs:
            study["brute"] = time_transients(study, options.brute_runs, Path(options.runs))
        study["revision"] = kit.revision(["ninversionsizer", "designs", "signoff"])
        (study["chosen_table"], study["targets_table"], study["offset_table"],
         study["cost_table"]) = tables_for_report(study)
        folder = options.report.parent
        chart_trends(study["by_load"], study["by_amplitude"], folder / "mixer_sizing_trends.png")
        chart_candidates(study["summary"], study["chosen"], folder / "mixer_sizing_candidates.png")
        kit.write_atomically(options.sizing, sizing_text(
            study["point"], study["settle_ns"], f"{COMMAND} (python -m ninversionsizer.mixer.sizing)",
            study["model"]["reference_ohms"]))
        kit.write_atomically(options.report, report(study))
    except (SizingError, kit.KitError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"sizing: wrote {options.sizing} and {options.report}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
