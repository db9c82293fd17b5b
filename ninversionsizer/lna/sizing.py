"""LNA sizing: devices from the tables, bias and matching network from ngspice."""

import argparse
import copy
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, netlist
from ..tables import lookup
from . import description

LIMITS = "signoff/lna.limits.toml"
CONFIG = "signoff/lna.toml"
SIZING = kit.ROOT / "designs" / "lna" / "sizing.toml"
REPORT = kit.ROOT / "runs" / "lna_sizing.md"

# Current: the supply row is 40 uA at every corner, and the sizing holds its worst corner here
# target, from the 20-sample spread of the degenerated mirror (2.7 % sigma at tt)
SUPPLY_TARGET_UA = 37.5
SUPPLY_LIMIT_UA = 40.0
CORE_ESTIMATE_UA = 32.0
LOW_CURRENT_UA = 29.0

# Device candidates, looked up at the slow hot corner where the gain is decided
TABLE_CORNER = ("mos_ss", 85)
LENGTHS = (0.13,)
NMOS_ICS = (0.15, 0.25, 0.35)
PMOS_ICS = (0.25, 0.4, 0.6)
OUTPUT_VDS = 0.6

# Passive candidates; the damping leg's capacitor only blocks DC
FEEDBACK_OHMS = (6500.0, 7500.0, 8500.0)
DAMPING_OHMS = (4000.0, 5000.0)

# Margins over the rows, for the extraction and the network's tolerance
K_TARGET = 1.05
B1_TARGET = 0.02
S11_TARGET_DB = -10.2
GAIN_TARGET_DB = 14.5

# Fixed parts, um
RPPD_WIDTH = 0.5
RPPD_SEGMENT_MAX = 40.0
RPPD_SHEET_OHMS = 260.0
GATE_SPLIT_SIDE = 36.0
MATCH_SIDE = 30.0
DAMPING_CAP_SIDE = 24.0
DECOUPLING_SIDE = 24.0
GATE_BIAS_OHMS = 100e3
REFERENCE_RATIO = 8
REFERENCE_PMOS_FINGER = 2.0
DEGENERATION_OHMS = 4000.0
DEGENERATION_CAP_SIDE = 30.0
REFERENCE_NMOS = {"finger_width_um": 2.0, "length_um": 1.0, "fingers": 2}
STARTUP = {"startup_nmos_finger_width_um": 0.3, "startup_nmos_length_um": 4.0}
FINE_STEP = 0.01

# Frequencies: the two-port from 0.1 to 10 GHz, the band in 21 points
SWEEP = (0.1e9, 10e9, 100)
BAND_POINTS = 21
BOLTZMANN = 1.380649e-23
SOURCE_KELVIN = 290.0
PORT_OHMS = 50.0
RUN_TIMEOUT = 120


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
    params: dict

    def value(self, name):
        return engineering(self.params[name])


def engineering(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9,
             "meg": 1e6}
    text = str(text).strip().lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if text.endswith(suffix):
            return float(text[:-len(suffix)]) * scale[suffix]
    return float(text)


def corners(crossings=False):
    """Binding corners, tt first, and with crossings those that sign-off adds."""
    try:
        found = kit.all_corners(LIMITS, CONFIG) if crossings else kit.corners(LIMITS)
    except kit.KitError as error:
        raise SizingError(str(error)) from None
    return [Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                   entry["res"], entry["cap"], entry["params"]) for entry in found]


# devices from the tables
def table_device(table, current, length, ic):
    """Fingers of 2 um for a drain current at an inversion coefficient, and the device's figures."""
    vgs = table.vgs_for_ic(ic, length, OUTPUT_VDS)
    one = table.at(length, vgs, OUTPUT_VDS, fingers=1)
    fingers = max(1, round(current / float(one["id"])))
    return {"length_um": length, "fingers": fingers, "ic": ic, "vgs_v": vgs,
            "gm_id": float(one["gm_id"]), "gm_ms": float(one["gm_id"]) * current * 1e3,
            "ft_ghz": float(one["ft"]) / 1e9, "cgg_ff": float(one["cgg"]) * fingers * 1e15}


def device_candidates(tables_folder, current):
    try:
        nmos = lookup.load("sg13_lv_nmos", *TABLE_CORNER, folder=tables_folder)
        pmos = lookup.load("sg13_lv_pmos", *TABLE_CORNER, folder=tables_folder)
    except lookup.TableError as error:
        raise SizingError(str(error)) from None
    found = []
    for length in LENGTHS:
        for ic_n in NMOS_ICS:
            for ic_p in PMOS_ICS:
                try:
                    found.append((table_device(nmos, current, length, ic_n),
                                  table_device(pmos, current, length, ic_p)))
                except lookup.TableError as error:
                    raise SizingError(f"tables: {error}") from None
    return found


# resistors and the sizing dictionary
def rppd_segments(ohms):
    """Equal rppd segments of at most RPPD_SEGMENT_MAX um for a resistance, from the sheet value."""
    length = ohms / RPPD_SHEET_OHMS * RPPD_WIDTH
    segments = max(1, math.ceil(length / RPPD_SEGMENT_MAX))
    segment = max(0.5, round(length / segments / 0.005) * 0.005)
    return segments, round(segment, 3)


def make_sizing(nmos, pmos, feedback_ohms, damping_ohms, reference_ohms, network=None):
    feedback = rppd_segments(feedback_ohms)
    gate_bias = rppd_segments(GATE_BIAS_OHMS)
    reference = rppd_segments(reference_ohms)
    degeneration = rppd_segments(DEGENERATION_OHMS)
    mirror = rppd_segments(DEGENERATION_OHMS * 2.0 * pmos["fingers"] / REFERENCE_PMOS_FINGER)
    sizing = {
        "core_nmos": {"finger_width_um": 2.0, "length_um": nmos["length_um"],
                      "fingers": nmos["fingers"]},
        "core_pmos": {"finger_width_um": 2.0, "length_um": pmos["length_um"],
                      "fingers": pmos["fingers"]},
        "feedback": {"width_um": RPPD_WIDTH, "segment_length_um": feedback[1],
                     "segments": feedback[0]},
        "gate_split": {"width_um": GATE_SPLIT_SIDE, "length_um": GATE_SPLIT_SIDE},
        "match": {"width_um": MATCH_SIDE, "length_um": MATCH_SIDE},
        "degeneration": {"width_um": RPPD_WIDTH, "segment_length_um": degeneration[1],
                         "segments": degeneration[0], "capacitor_side_um": DEGENERATION_CAP_SIDE},
        "gate_bias": {"width_um": RPPD_WIDTH, "segment_length_um": gate_bias[1],
                      "segments": gate_bias[0]},
        "reference": {"nmos_finger_width_um": REFERENCE_NMOS["finger_width_um"],
                      "nmos_length_um": REFERENCE_NMOS["length_um"],
                      "nmos_fingers": REFERENCE_NMOS["fingers"], "ratio": REFERENCE_RATIO,
                      "pmos_finger_width_um": REFERENCE_PMOS_FINGER, "pmos_fingers": 1,
                      "mirror_segment_length_um": mirror[1], "mirror_segments": mirror[0],
                      "resistor_width_um": RPPD_WIDTH,
                      "resistor_segment_length_um": reference[1],
                      "resistor_segments": reference[0], **STARTUP,
                      "decoupling_side_um": DECOUPLING_SIDE},
    }
    if damping_ohms:
        damping = rppd_segments(damping_ohms)
        sizing["damping"] = {"resistor_width_um": RPPD_WIDTH,
                             "resistor_segment_length_um": damping[1],
                             "resistor_segments": damping[0],
                             "capacitor_width_um": DAMPING_CAP_SIDE,
                             "capacitor_length_um": DAMPING_CAP_SIDE}
    if network:
        sizing["network"] = {"c_match1_pf": round(network[0] * 1e12, 4),
                             "l_match_nh": round(network[1] * 1e9, 4)}
    return sizing


# ngspice
def header(corner):
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".lib cornerRES.lib res_{corner.res}",
            f".lib cornerCAP.lib cap_{corner.cap}", f".temp {corner.temp:g}"]


def run(deck, outputs):
    """One ngspice run in a scratch folder; the wrdata files it names, as arrays."""
    with tempfile.TemporaryDirectory(prefix="lna-") as scratch:
        folder = Path(scratch)
        (folder / "run.sp").write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=kit.environment(),
                                    capture_output=True, text=True, timeout=RUN_TIMEOUT)
        except FileNotFoundError:
            raise SizingError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SizingError(f"ngspice ran longer than {RUN_TIMEOUT} s") from None
        text = result.stdout + result.stderr
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if result.returncode or errors:
            raise SizingError(f"ngspice failed: {(errors or ['exit ' + str(result.returncode)])[0]}")
        arrays = {}
        for name in outputs:
            path = folder / f"{name}.dat"
            if not path.exists():
                raise SizingError(f"ngspice wrote no {name}.dat")
            arrays[name] = np.loadtxt(path, ndmin=2)
        return arrays


def two_port_deck(cell, corner):
    """Block between ports at RFIN and OUT, cload on OUT; the OUT port is AC coupled."""
    start, stop, points = SWEEP
    low, high = corner.value("f_low"), corner.value("f_high")
    return "\n".join([
        "LNA two-port", *header(corner), cell,
        "xlna rfin out vdd 0 lna", f"vdd vdd 0 {corner.vdd}", f"cload out 0 {corner.params['cload']}",
        f"v1 rfin 0 dc 0 ac 1 portnum 1 z0 {PORT_OHMS}", "cblock out port2 1",
        f"v2 port2 0 dc 0 ac 0 portnum 2 z0 {PORT_OHMS}",
        ".control", "set num_threads = 1", "op", "wrdata op.dat i(vdd)",
        f"sp lin {points} {start:g} {stop:g}", "wrdata sweep.dat s_1_1 s_1_2 s_2_1 s_2_2",
        f"sp lin {BAND_POINTS} {low:g} {high:g}", "wrdata band.dat s_1_1 s_1_2 s_2_1 s_2_2",
        f"sp lin 1 {corner.value('f_rf'):g} {corner.value('f_rf'):g}",
        "wrdata centre.dat s_1_1 s_1_2 s_2_1 s_2_2", ".endc", ".end", ""])


def s_matrices(array):
    s = np.empty((len(array), 2, 2), complex)
    for index, (row, column) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
        s[:, row, column] = array[:, 3 * index + 1] + 1j * array[:, 3 * index + 2]
    return array[:, 0], s


def two_port(cell, corner):
    arrays = run(two_port_deck(cell, corner), ("op", "sweep", "band", "centre"))
    frequency, s = s_matrices(np.vstack([arrays["sweep"], arrays["band"], arrays["centre"]]))
    current = -float(arrays["op"][0, 1]) * 1e6
    return {"frequency": frequency, "abcd": abcd_from_s(s), "idd_ua": current,
            "band": slice(SWEEP[2], SWEEP[2] + BAND_POINTS)}


# two-port algebra
def abcd_from_s(s, z0=PORT_OHMS):
    identity = np.eye(2)
    y = np.array([(identity - item) @ np.linalg.inv(identity + item) / z0 for item in s])
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    return np.stack([np.stack([-y22 / y21, -1 / y21], -1),
                     np.stack([-(y11 * y22 - y12 * y21) / y21, -y11 / y21], -1)], -2)


def series(impedance):
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([zero, one], -1)], -2)


def shunt(admittance):
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.stack([np.stack([one, zero], -1), np.stack([admittance, one], -1)], -2)


def network_abcd(frequency, c_match1, l_match, corner):
    """Off-chip Reversed-Pad L-section, bond wire and pad; Q losses fixed at f_rf."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=complex)
    omega_rf = 2 * np.pi * corner.value("f_rf")
    capacitor = 1 / (1 / (1j * omega * c_match1) + 1 / (omega_rf * c_match1 * corner.value("q_cap")))
    inductor = 1j * omega * l_match + omega_rf * l_match / corner.value("q_match")
    bond = corner.value("l_bond")
    wire = 1j * omega * bond + omega_rf * bond / corner.value("q_bond")
    return shunt(capacitor) @ series(inductor) @ series(wire) @ shunt(1j * omega * corner.value("c_pad"))


def s_from_abcd(t, z0=PORT_OHMS):
    a, b, c, d = t[:, 0, 0], t[:, 0, 1], t[:, 1, 0], t[:, 1, 1]
    denominator = a + b / z0 + c * z0 + d
    return ((a + b / z0 - c * z0 - d) / denominator, 2 * (a * d - b * c) / denominator,
            2 / denominator, (-a + b / z0 - c * z0 + d) / denominator)


def stability(t):
    s11, s12, s21, s22 = s_from_abcd(t)
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    b1 = 1 + abs(s11) ** 2 - abs(s22) ** 2 - abs(delta) ** 2
    return k, b1


def figures(port, c_match1, l_match, corner):
    """S11 over the band, gain at f_rf (the last point), least K and B1 from 0.1 to 10 GHz."""
    t = network_abcd(port["frequency"], c_match1, l_match, corner) @ port["abcd"]
    a, c = t[:, 0, 0], t[:, 1, 0]
    impedance = a / c
    s11 = 20 * np.log10(np.abs((impedance - PORT_OHMS) / (impedance + PORT_OHMS)))
    gain = 20 * np.log10(np.abs(2 / (a + PORT_OHMS * c)))
    band = port["band"]
    k, b1 = stability(t[:band.start])
    return {"s11_db": float(s11[band].max()), "gain_db": float(gain[-1]),
            "k_min": float(k.min()), "b1_min": float(b1.min()), "idd_ua": port["idd_ua"]}


def match(port, corner):
    """Shunt C at the source and series L to the pad, matching 50 Ohm at f_rf."""
    omega = 2 * np.pi * port["frequency"][-1]
    a, c = port["abcd"][-1, 0, 0], port["abcd"][-1, 1, 0]
    pad = 1 / (c / a + 1j * omega * corner.value("c_pad"))
    bond = corner.value("l_bond")
    inductor = 5e-9
    for _ in range(60):
        resistance = (pad.real + omega * inductor / corner.value("q_match")
                      + omega * bond / corner.value("q_bond"))
        if not 0 < resistance < PORT_OHMS:
            return None
        reactance = math.sqrt(PORT_OHMS * resistance - resistance ** 2)
        capacitor = reactance / (resistance ** 2 + reactance ** 2) / omega
        following = (reactance - pad.imag) / omega - bond
        if following <= 0:
            return None
        if abs(following - inductor) < 1e-15:
            break
        inductor = following
    return capacitor, inductor


def best_network(ports, corner_list):
    """Network near the tt match that gives the most gain at the worst corner within S11."""
    typical = match(ports[corner_list[0].name], corner_list[0])
    if typical is None:
        return None
    best = None
    for capacitor in typical[0] * np.linspace(0.8, 1.2, 11):
        for inductor in typical[1] * np.linspace(0.85, 1.15, 11):
            found = {corner.name: figures(ports[corner.name], capacitor, inductor, corner)
                     for corner in corner_list}
            s11 = max(item["s11_db"] for item in found.values())
            gain = min(item["gain_db"] for item in found.values())
            score = gain - 5 * max(0.0, s11 - S11_TARGET_DB)
            if best is None or score > best[0]:
                best = (score, float(capacitor), float(inductor), found)
    return best


# bias
def reference_ohms(sizing, corner_list, start, target=SUPPLY_TARGET_UA):
    """Reference rppd that holds the worst corner's supply current at the target.

    The current goes nearly as 1/R, and a secant in log R and log I takes the rest.
    """
    ohms, previous = start, None
    for _ in range(8):
        sizing = copy.deepcopy(sizing)
        segments, segment = rppd_segments(ohms)
        sizing["reference"].update(resistor_segments=segments, resistor_segment_length_um=segment)
        currents = supply_currents(sizing, corner_list)
        worst = max(currents.values())
        if abs(worst - target) < 0.1:
            return ohms, currents
        slope = -1.0
        if previous and previous[0] != ohms and previous[1] != worst:
            slope = math.log(worst / previous[1]) / math.log(ohms / previous[0])
        previous = (ohms, worst)
        ohms *= (target / worst) ** (1 / slope)
    raise SizingError(f"the reference resistor did not bring the supply current to {target} uA")


def supply_currents(sizing, corner_list):
    cell = netlist.subcircuit(description.block(sizing))
    found = {}
    for corner in corner_list:
        deck = "\n".join(["LNA supply", *header(corner), cell, "xlna rfin out vdd 0 lna",
                          f"vdd vdd 0 {corner.vdd}", ".control", "set num_threads = 1", "op",
                          "wrdata op.dat i(vdd)", ".endc", ".end", ""])
        found[corner.name] = -float(run(deck, ("op",))["op"][0, 1]) * 1e6
    return found


# noise
def noise_deck(cell, corner, c_match1, l_match):
    omega = 2 * math.pi * corner.value("f_rf")
    return "\n".join([
        "LNA noise", *header(corner), cell,
        "xlna rfin out vdd 0 lna", f"vdd vdd 0 {corner.vdd}", f"cload out 0 {corner.params['cload']}",
        f"vs source 0 dc 0 ac 1", f"rs source board {PORT_OHMS} noisy=0",
        f"cmatch1 board c1 {c_match1:g}", f"rcmatch1 c1 0 {1 / (omega * c_match1 * corner.value('q_cap')):g}",
        f"lmatch board l1 {l_match:g}", f"rlmatch l1 wire {omega * l_match / corner.value('q_match'):g}",
        f"lbond wire bond {corner.value('l_bond'):g}",
        f"rbond bond rfin {omega * corner.value('l_bond') / corner.value('q_bond'):g}",
        f"cpad rfin 0 {corner.value('c_pad'):g}",
        ".control", "set num_threads = 1", f"ac lin 1 {corner.value('f_rf'):g} {corner.value('f_rf'):g}",
        "wrdata gain.dat v(out)",
        f"noise v(out) vs lin 1 {corner.value('f_rf'):g} {corner.value('f_rf'):g} 1",
        "setplot noise1", "wrdata noise.dat onoise_spectrum", ".endc", ".end", ""])


def noise_figure(sizing, corner):
    cell = netlist.subcircuit(description.block(sizing))
    network = sizing["network"]
    arrays = run(noise_deck(cell, corner, network["c_match1_pf"] * 1e-12,
                            network["l_match_nh"] * 1e-9, ), ("gain", "noise"))
    gain = abs(arrays["gain"][0, 1] + 1j * arrays["gain"][0, 2])
    density = arrays["noise"][0, 1]
    source = 4 * BOLTZMANN * SOURCE_KELVIN * PORT_OHMS * gain ** 2
    return 10 * math.log10(1 + density ** 2 / source)


# candidates
def evaluate(arguments):
    sizing, corner_list = arguments
    cell = netlist.subcircuit(description.block(sizing))
    ports = {corner.name: two_port(cell, corner) for corner in corner_list}
    best = best_network(ports, corner_list)
    if best is None:
        return None
    _, capacitor, inductor, found = best
    return {"network": (capacitor, inductor), "figures": found}


def worst(found):
    return {"gain_db": min(item["gain_db"] for item in found.values()),
            "s11_db": max(item["s11_db"] for item in found.values()),
            "k_min": min(item["k_min"] for item in found.values()),
            "b1_min": min(item["b1_min"] for item in found.values()),
            "idd_ua": max(item["idd_ua"] for item in found.values())}


def feasible(row):
    return (row["k_min"] >= K_TARGET and row["b1_min"] >= B1_TARGET
            and row["s11_db"] <= S11_TARGET_DB and row["idd_ua"] <= SUPPLY_LIMIT_UA)


def choose(rows):
    """Least noise among the feasible rows with the gain target, else the most gain."""
    usable = [row for row in rows if row["worst"] is not None and feasible(row["worst"])]
    if not usable:
        raise SizingError("no candidate holds K, B1, S11 and the supply current together")
    with_gain = [row for row in usable if row["worst"]["gain_db"] >= GAIN_TARGET_DB
                 and row.get("nf_db") is not None]
    if with_gain:
        return min(with_gain, key=lambda row: max(row["nf_db"].values()))
    return max(usable, key=lambda row: row["worst"]["gain_db"])


def study(tables_folder, workers):
    corner_list = corners()
    devices = device_candidates(tables_folder, CORE_ESTIMATE_UA * 1e-6)

    # bias for each PMOS, whose narrow reference finger sets the mirror ratio
    start = 30e3
    references = {}
    for nmos, pmos in devices:
        key = (pmos["length_um"], pmos["fingers"])
        if key not in references:
            sizing = make_sizing(nmos, pmos, FEEDBACK_OHMS[0], DAMPING_OHMS[0], start)
            references[key] = reference_ohms(sizing, corner_list, start)[0]

    jobs, rows = [], []
    for nmos, pmos in devices:
        ohms = references[(pmos["length_um"], pmos["fingers"])]
        for feedback in FEEDBACK_OHMS:
            for damping in DAMPING_OHMS:
                sizing = make_sizing(nmos, pmos, feedback, damping, ohms)
                rows.append({"nmos": nmos, "pmos": pmos, "feedback": feedback,
                             "damping": damping, "sizing": sizing, "reference_ohms": ohms})
                jobs.append((sizing, corner_list))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for row, result in zip(rows, pool.map(evaluate, jobs)):
            row["result"] = result
            row["worst"] = worst(result["figures"]) if result else None

    # noise of the best by gain among the feasible
    usable = sorted((row for row in rows if row["worst"] and feasible(row["worst"])),
                    key=lambda row: -row["worst"]["gain_db"])
    for row in usable[:8]:
        row["sizing"]["network"] = {"c_match1_pf": round(row["result"]["network"][0] * 1e12, 4),
                                    "l_match_nh": round(row["result"]["network"][1] * 1e9, 4)}
        row["nf_db"] = {corner.name: noise_figure(row["sizing"], corner) for corner in corner_list}
    return corner_list, rows, choose(rows)


# low-current case of the review's finding 9
def low_current(chosen, corner_list):
    """The chosen devices and passives with the reference set for LOW_CURRENT_UA."""
    sizing = copy.deepcopy(chosen["sizing"])
    sizing.pop("network", None)
    ohms = chosen["reference_ohms"] * SUPPLY_TARGET_UA / LOW_CURRENT_UA
    ohms, _ = reference_ohms(sizing, corner_list, ohms, target=LOW_CURRENT_UA)
    segments, segment = rppd_segments(ohms)
    sizing["reference"].update(resistor_segments=segments, resistor_segment_length_um=segment)
    result = evaluate((sizing, corner_list))
    if result is None:
        return {"ohms": ohms, "figures": None}
    capacitor, inductor = result["network"]
    sizing["network"] = {"c_match1_pf": round(capacitor * 1e12, 4),
                         "l_match_nh": round(inductor * 1e9, 4)}
    noise = {corner.name: noise_figure(sizing, corner) for corner in corner_list}
    return {"ohms": ohms, "figures": result["figures"], "nf_db": noise}


# files
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(round(value, 6))
    return f'"{value}"'


def sizing_text(sizing):
    lines = ["# Generated by make size BLOCK=lna (python -m ninversionsizer.lna.sizing) from the "
             "device tables and ngspice; rerun it rather than edit this file"]
    for section in ("core_nmos", "core_pmos", "feedback", "gate_split", "match", "damping",
                    "degeneration", "gate_bias", "reference", "network"):
        if section not in sizing:
            continue
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in sizing[section].items()]
    return "\n".join(lines) + "\n"


def corner_table(found, noise=None):
    names = list(found)
    lines = ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    rows = (("supply current (uA)", "idd_ua", "{:.2f}"), ("voltage gain (dB)", "gain_db", "{:.2f}"),
            ("largest S11 in the band (dB)", "s11_db", "{:.2f}"), ("least K", "k_min", "{:.3f}"),
            ("least B1", "b1_min", "{:.3f}"))
    for label, key, form in rows:
        lines.append(f"| {label} | " + " | ".join(form.format(found[name][key]) for name in names)
                     + " |")
    if noise:
        lines.append("| noise figure (dB) | " + " | ".join(f"{noise[name]:.2f}" for name in names)
                     + " |")
    return lines


def report(corner_list, rows, chosen, low, currents, revision):
    sizing = chosen["sizing"]
    usable = [row for row in rows if row["worst"] and feasible(row["worst"])]
    lines = ["# LNA sizing", "",
             f"Made by `make size BLOCK=lna` on {revision}, reading the device tables in "
             "build/tables and running ngspice on the block's netlist.", "",
             "## Method", "",
             "Both transconductors carry the core current, about "
             f"{CORE_ESTIMATE_UA:g} uA of the {SUPPLY_TARGET_UA} uA supply target, the rest going "
             "to the two reference branches. For each L and inversion "
             "coefficient the tables at ss and 85 C, where the gain is decided, give the number of "
             f"2 um fingers, gm/ID and fT at VDS = {OUTPUT_VDS} V. Every pair of NMOS and PMOS "
             "candidates is built as the whole block, bias included, and taken with each feedback "
             "and damping resistor. ngspice gives the block's two-port from 0.1 to 10 GHz with "
             "cload on OUT at the three corners, and the off-chip network is cascaded with it in "
             "numpy. The network is first solved for a match at f_rf at tt from the block's input "
             "impedance, then moved within 20 % in C and 15 % in L for the most gain at the worst "
             "corner with S11 held over the band.", "",
             f"A candidate is feasible when its least K is at least {K_TARGET}, its least B1 at "
             f"least {B1_TARGET}, its largest S11 at most {S11_TARGET_DB} dB and its supply current "
             f"at most {SUPPLY_LIMIT_UA} uA at every corner. The eight feasible candidates with the "
             "most gain get a noise figure from .noise at every corner, and the chosen one has the "
             f"least worst-corner noise figure among those with at least {GAIN_TARGET_DB} dB of gain "
             "at every corner, or the most gain if none has it.", "",
             f"Of {len(rows)} candidates, {len(usable)} are feasible.", "",
             "## Bias", "",
             "A beta multiplier sets the current: MB1 and eight units of MB2 in weak inversion "
             "with RS under MB2, mirrored by MB3 and MB4, and the core PMOS mirrors MB4 through RB. "
             f"MP's source sits on {DEGENERATION_OHMS / 1e3:g} kOhm (RSP, bypassed by CSP) and MB3 "
             "and MB4 on the same drop, so the mirror's threshold mismatch moves the current about "
             "half as much as without it. A narrow, undegenerated mirror gave a 16 % current "
             "sigma over 20 samples. Two NMOS diodes from VBP to NB start the loop and are off "
             f"once it runs. The reference rppd is {chosen['reference_ohms'] / 1e3:.1f} kOhm "
             f"nominal, set for {SUPPLY_TARGET_UA} uA at the worst corner.", "",
             "| corner | " + " | ".join(currents) + " |", "|---|" + "---|" * len(currents),
             "| supply current (uA) | " + " | ".join(f"{value:.2f}" for value in currents.values())
             + " |", "",
             "## Best candidates", "",
             "| NMOS L, IC, fingers | PMOS IC, fingers | RF (kOhm) | RD (kOhm) | worst gain (dB) "
             "| worst S11 (dB) | least K | worst NF (dB) |", "|---|---|---|---|---|---|---|---|"]
    for row in sorted(usable, key=lambda row: -row["worst"]["gain_db"])[:12]:
        nmos, pmos, worst_row = row["nmos"], row["pmos"], row["worst"]
        noise = f"{max(row['nf_db'].values()):.2f}" if row.get("nf_db") else "not run"
        lines.append(f"| {nmos['length_um']} um, {nmos['ic']:g}, {nmos['fingers']} | {pmos['ic']:g}, "
                     f"{pmos['fingers']} | {row['feedback'] / 1e3:g} | {row['damping'] / 1e3:g} | "
                     f"{worst_row['gain_db']:.2f} | {worst_row['s11_db']:.2f} | "
                     f"{worst_row['k_min']:.3f} | {noise} |")
    bare = [row for row in rows if row["worst"] and row["worst"]["k_min"] >= 1
            and row["worst"]["b1_min"] >= 0 and row["worst"]["s11_db"] <= -10
            and row["worst"]["idd_ua"] <= SUPPLY_LIMIT_UA]
    if bare:
        top = max(bare, key=lambda row: row["worst"]["gain_db"])
        lines += ["", "Held to the rows' own limits (K at least 1, B1 at least 0, S11 at most "
                  f"-10 dB) in place of the margins, the most gain at the worst corner is "
                  f"{top['worst']['gain_db']:.2f} dB (NMOS IC {top['nmos']['ic']:g}, PMOS IC "
                  f"{top['pmos']['ic']:g}, RF {top['feedback'] / 1e3:g} kOhm, RD "
                  f"{top['damping'] / 1e3:g} kOhm)."]
    nmos, pmos = chosen["nmos"], chosen["pmos"]
    lines += ["", "## Chosen point", "",
              "| part | value |", "|---|---|",
              f"| MN | {nmos['fingers']} fingers of 2 um, L {nmos['length_um']} um, IC {nmos['ic']:g}, "
              f"gm/ID {nmos['gm_id']:.1f} /V, fT {nmos['ft_ghz']:.1f} GHz at ss, 85 C |",
              f"| MP | {pmos['fingers']} fingers of 2 um, L {pmos['length_um']} um, IC {pmos['ic']:g}, "
              f"gm/ID {pmos['gm_id']:.1f} /V, fT {pmos['ft_ghz']:.1f} GHz at ss, 85 C |",
              f"| RF | {chosen['feedback'] / 1e3:g} kOhm nominal |",
              f"| RD and CD | {chosen['damping'] / 1e3:g} kOhm nominal, {DAMPING_CAP_SIDE:g} by "
              f"{DAMPING_CAP_SIDE:g} um |",
              f"| CG | {GATE_SPLIT_SIDE:g} by {GATE_SPLIT_SIDE:g} um |",
              f"| Cmatch2 | {MATCH_SIDE:g} by {MATCH_SIDE:g} um, in series from RFIN to the gate |",
              f"| off-chip C | {sizing['network']['c_match1_pf']:.3f} pF |",
              f"| off-chip L | {sizing['network']['l_match_nh']:.3f} nH |", ""]
    lines += corner_table(chosen["result"]["figures"], chosen.get("nf_db"))
    lines += ["", "## At 30 uA", "",
              "The review's finding 9 gave the LNA 40 uA because the gain row did not close at "
              "30 uA. The chosen devices and passives with the reference set for "
              f"{LOW_CURRENT_UA:g} uA at the worst corner, and the network matched again, give:", ""]
    if low["figures"] is None:
        lines.append("no match of the network at that current.")
    else:
        lines += corner_table(low["figures"], low["nf_db"])
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.lna.sizing")
    parser.add_argument("--tables", default=str(kit.ROOT / "build" / "tables"))
    parser.add_argument("--workers", type=int, default=kit.cores())
    options = parser.parse_args(arguments)
    try:
        corner_list, rows, chosen = study(options.tables, options.workers)
        currents = supply_currents(chosen["sizing"], corner_list)
        low = low_current(chosen, corner_list)
        revision = kit.revision([SIZING.parent, Path(__file__).parent])
    except (SizingError, description.DescriptionError, kit.KitError) as error:
        print(f"lna sizing: {error}", file=sys.stderr)
        return 1
    kit.write_atomically(SIZING, sizing_text(chosen["sizing"]))
    kit.write_atomically(REPORT, report(corner_list, rows, chosen, low, currents, revision))
    print(f"lna sizing: wrote {SIZING.relative_to(kit.ROOT)} and {REPORT.relative_to(kit.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
