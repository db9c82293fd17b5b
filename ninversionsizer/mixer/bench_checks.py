"""Checks of the mixer bench figures on the schematic against hand calculations and second runs."""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from .. import kit
from ..devices import DescriptionError
from ..spectrum import Spectrum, SpectrumError, decibels, engineering, read_data
from ..tables import lookup
from ..tables.build import TableError
from . import post
from .bench_runs import (EXTRACT_COMMAND, NETLIST, CheckError, Run, deck_parameter, fragment,
                         read_columns, read_printed, run_all, run_more)
from .hand_model import geometry, replica_current, solve_bias, supply_current, weak_gain
from .judgement import (Judged, Section, console_table, failed, finite, interval_within,
                        markdown_table, percent, relation, section_lines, share_error,
                        summary_rows, within, within_share, worst)


SOURCES = ("ninversionsizer", "benches", "designs")

RUNS = kit.ROOT / "build" / "runs" / "mixer_checks"
TABLES = kit.ROOT / "build" / "tables"
REPORT = kit.ROOT / "runs" / "mixer_checks.md"
COMMAND = "make bench-checks"

DEVICE = "sg13_lv_nmos"
WORKERS = 3

# limits
GAIN_SHARE = 0.10
GM_SHARE = 0.10
RF_AMP_DB = 0.1
DROP_DB = 0.3
BANDWIDTH_SHARE = 0.10
TONE_SHARE = 0.05
INTERMODULATION_DB = 0.1
CURRENT_SHARE = 0.20
SETTLE_SHARE = 0.01
SETTLE_DB = 20 * math.log10(1 + SETTLE_SHARE)

# A settling shift of the offset is held to 1 % of the 5 mV sigma row it feeds.
OFFSET_MV = 0.05

# A nominal quad cancels the LO at the IF, so its lo_if_dbc is numerical residue whose dB value
# moves freely with the time steps. Under this level, 40 dB below the -40 dBc row, both runs
# must stay there instead of agreeing in dB.
RESIDUE_DBC = -80.0

# weak-inversion point
WEAK_IBIAS = "0.2u"
WEAK_LO_AMP = "10m"

# The replica is slower at 0.2 uA than at the bench's IBIAS, so the weak run settles four times
# as long as the bench.
WEAK_SETTLE = 4

# The AC pin load is taken at one DC point, with VB far from where the running LO holds it, and
# the bench averages the charge over the whole swing, so the two agree only this closely.
LO_DRIVE_SHARE = 0.25

# Where the two frozen-LO figures of an RF pin lie within this share of their mean, the transient
# figure may lie within the same share of that mean instead of between them.
RF_INPUT_SHARE = 0.20

# A frozen point must sit this close to the LO level and VB that it was given.
FROZEN_VOLTS = 1e-4

# second-run conditions
SMALL_RF_AMP = "5m"
SETTLE_LONG = 2
SEED = 1

GATES = ("v(xmixer.gp)", "v(xmixer.gn)")
BIAS = "v(ibias)"
OPERATING_POINT = ("v(ibias)", "v(ifp)", "v(ifn)", "id_unit", "gm_unit")


def settle_rule(name):
    if name == "if_offset_mv":
        return "offset"
    if name == "lo_if_dbc":
        return "spur"
    if name.endswith(("_db", "_dbm", "_dbc")):
        return "db"
    return "share"


def settle_judgement(name, short, long):
    """Change of one figure when the settling time is doubled, its limit and the verdict."""
    rule = settle_rule(name)
    if not finite(short, long):
        return math.nan, "-", False
    change = long - short
    if rule == "offset":
        return change, f"{OFFSET_MV:g} mV", abs(change) <= OFFSET_MV
    if rule == "spur":
        if short <= RESIDUE_DBC and long <= RESIDUE_DBC:
            return change, f"both under {RESIDUE_DBC:g} dBc", True
        return change, f"{SETTLE_DB:.3f} dB", abs(change) <= SETTLE_DB
    if rule == "db":
        return change, f"{SETTLE_DB:.3f} dB", abs(change) <= SETTLE_DB
    error = share_error(long, short)
    return change, f"{100 * SETTLE_SHARE:g} %", math.isfinite(error) and abs(error) <= SETTLE_SHARE


def settle_changes(short, long):
    """Every figure of the first run against the second; a figure that either lacks misses."""
    results = {}
    for name in dict.fromkeys(list(short) + list(long)):
        if name not in short or name not in long:
            results[name] = (math.nan, "-", False)
        else:
            results[name] = settle_judgement(name, short[name], long[name])
    return results


# IF node response
def level_db(frequencies, magnitudes, frequency):
    """Magnitude in dB at one frequency, interpolated on a log frequency axis."""
    frequencies = np.asarray(frequencies, dtype=float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise CheckError(f"{frequency:g} Hz is outside the sweep, {frequencies[0]:g} to "
                         f"{frequencies[-1]:g} Hz")
    return float(np.interp(math.log(frequency), np.log(frequencies),
                           20 * np.log10(np.asarray(magnitudes, dtype=float))))


def response_drops(frequencies, magnitudes, reference, tones):
    start = level_db(frequencies, magnitudes, reference)
    return {tone: start - level_db(frequencies, magnitudes, tone) for tone in tones}


def corner_frequency(frequencies, magnitudes, reference):
    """First frequency above the reference where the response is 3 dB under it, or None."""
    frequencies = np.asarray(frequencies, dtype=float)
    levels = 20 * np.log10(np.asarray(magnitudes, dtype=float))
    target = level_db(frequencies, magnitudes, reference) - 3.0
    above = np.nonzero((frequencies > reference) & (levels <= target))[0]
    if above.size == 0:
        return None
    index = int(above[0])
    low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
    share = (levels[index - 1] - target) / (levels[index - 1] - levels[index])
    return math.exp(low + share * (high - low))


WEAK = (("ibias", WEAK_IBIAS), ("lo_amp", WEAK_LO_AMP))
WEAK_SCALED = (("settle", WEAK_SETTLE),)
LONG = (("settle", SETTLE_LONG),)
PROBED = (BIAS,)
TONES = len(post.BANDWIDTH_TONES)

# longest runs first
RUN_LIST = (
    Run("iip3_ss_hot_long", "iip3", "ss_hot", scaled=LONG),
    Run("iip3_ss_hot", "iip3", "ss_hot"),
    Run("weak_gain", "conversion", params=WEAK, scaled=WEAK_SCALED, probes=PROBED + GATES),
    Run("conversion_ss_hot_long", "conversion", "ss_hot", scaled=LONG, probes=PROBED),
    Run("bandwidth_ss_hot_long", "bandwidth", "ss_hot", scaled=LONG),
    Run("matching_ss_hot_mc_long", "matching", "ss_hot", scaled=LONG, seed=SEED),
    Run("if_node_tones", "bandwidth", rf_amp="0", insert="if_node_tones.sp"),
    Run("conversion_tt", "conversion", probes=PROBED),
    Run("conversion_tt_small", "conversion", rf_amp=SMALL_RF_AMP, probes=PROBED),
    Run("bandwidth_tt", "bandwidth"),
    Run("conversion_ss_hot", "conversion", "ss_hot", probes=PROBED),
    Run("bandwidth_ss_hot", "bandwidth", "ss_hot"),
    Run("conversion_ff_cold", "conversion", "ff_cold", probes=PROBED),
    Run("matching_ss_hot_mc", "matching", "ss_hot", seed=SEED),
    Run("weak_op", "conversion", params=WEAK, scaled=WEAK_SCALED, analysis="switch_op.sp"),
    Run("if_node_ac", "bandwidth", rf_amp="0", params=(("lo_amp", "0"),),
        analysis="if_node_ac.sp"),
    Run("lo_load_ss_hot_long", "lo_load", "ss_hot", scaled=LONG),
    Run("lo_load_ss_hot", "lo_load", "ss_hot"),
    Run("lo_load_tt", "lo_load", probes=PROBED),
    Run("lo_pin_ac", "lo_load", analysis="lo_pin_ac.sp"),
) + tuple(Run(f"bandwidth_tt_tone_{index}", "bandwidth", alone=index)
          for index in range(1, TONES + 1))

# RF input: the conversion run of each netlist, then the .ac runs at its running VB
RF_INPUT = (("schematic", "conversion_tt", "rf_pin_ac"),
            ("extracted", "conversion_tt_extracted", "rf_pin_ac_extracted"))
EXTRACTED_RUNS = (Run("conversion_tt_extracted", "conversion", probes=PROBED, extracted=True),)
RF_POINTS = ("trough", "crest")
RF_PRINTED = tuple(f"{point}_{name}" for point in RF_POINTS
                   for name in ("vb", "lop", "lon") + post.RF_PINS)


# check 1
def check_weak_gain(results, tables):
    title = "1 Gain in weak inversion"
    section = Section(title)
    try:
        shape = geometry()
        run = results.run("weak_gain")
        corner = results.corners[run.corner]
        vdd = float(corner["vdd"])
        rf_amp = engineering(str(corner["params"]["rf_amp"]))
        ibias = results.reference("weak_gain")
        lo_cm = results.deck_value("weak_gain", "lo_cm")
        lo_amp = results.deck_value("weak_gain", "lo_amp")
        environment = run.environment(results.corners)
        f_rf = post.condition("f_lo", environment, "Hz") + post.condition("f_if", environment, "Hz")
        figures = results.figures("weak_gain")
        simulated = 10 ** (figures["cg_db"] / 20)
        levels = results.levels("weak_gain", (BIAS,) + GATES)
        time_axis, columns = results.waves("weak_gain", GATES)
        gate = Spectrum(time_axis, columns[GATES[0]] - columns[GATES[1]], "gate").peak(f_rf)
        gate_share = gate / rf_amp
        vb, vif = levels[BIAS], levels["vif"]
        supply = -levels["i(vdd)"]
        load = (vdd - vif) / ((supply - ibias) / 2)
        table = lookup.load(DEVICE, f"mos_{corner['process']}", corner["temp"], tables)
        expected = weak_gain(table, shape, vb, vif, lo_cm, lo_amp, load, gate_share)

        log = (results.path("weak_op") / "ngspice.log").read_text(errors="replace")
        printed = read_printed(log, OPERATING_POINT, "weak_op")
        units = shape.switch_units
        op_vb, op_vif = printed["v(ibias)"], (printed["v(ifp)"] + printed["v(ifn)"]) / 2
        op_table = table.at(shape.length, op_vb - lo_cm, op_vif - lo_cm, lo_cm,
                            fingers=shape.switch_fingers)
        op_gm, op_id = units * printed["gm_unit"], units * printed["id_unit"]
        table_gm, table_id = float(op_table["gm"]), float(op_table["id"])
    except (CheckError, SpectrumError, TableError, DescriptionError, post.BenchError, KeyError,
            OSError) as error:
        judged, message = failed(title, error)
        section.judged.append(judged)
        section.body.append(f"The check could not be judged: {message}")
        return section

    ratio = simulated / expected["expected"]
    gm_error = share_error(table_gm, op_gm)
    id_error = share_error(table_id, op_id)
    section.judged += [
        Judged(title, "CG over table derivation", f"{ratio:.3f}", "1",
               f"{100 * GAIN_SHARE:g} %",
               within_share(simulated, expected["expected"], GAIN_SHARE)),
        Judged(title, "switch gm, table over op", f"{table_gm * 1e6:.2f} uS",
               f"{op_gm * 1e6:.2f} uS", f"{100 * GM_SHARE:g} %",
               within_share(table_gm, op_gm, GM_SHARE))]

    thermal = expected["thermal"]
    section.body.append(
        f"The conversion bench runs at the typical corner with IBIAS = {ibias * 1e6:g} uA and "
        f"a = {lo_amp * 1e3:g} mV of LO on each side, settled for "
        f"{results.deck_value('weak_gain', 'settle') * 1e9:g} ns. VB settles at {vb:.4f} V, so "
        f"each switch sits at VGS = {vb - lo_cm:.3f} V, VDS = {vif - lo_cm:.3f} V and "
        f"VSB = {lo_cm:g} V with IC = {expected['ic']:.3f}, which is weak inversion. The load "
        f"RL = {load / 1e3:.2f} kOhm is (VDD - VIF) over the branch current of the run.")
    section.body.append(
        "With the LO on the sources, each switch carries id = ID exp(vg / (n UT) - vs / UT) "
        "about its point, because the source enters the exponent with 1 / UT. The cross term of "
        "the second-order expansion is -gm vg vs / UT. With vg = +-vRF / 2 and vs = +-a sin, the "
        "four switches give CG = gm RL a / UT, where a is the LO amplitude on each side. "
        "Eq. 5.23 of the thesis, CG = gm RL A_LO / (2 eta UT) with A_LO = 2a, gives 1 / n of it, "
        "because it puts the source in the exponent with 1 / (eta UT).")
    section.body.append((
        ("quantity", "value", "source"),
        ("VB, VIF", f"{vb:.4f} V, {vif:.4f} V", "run"),
        ("ID, gm of one switch", f"{expected['id'] * 1e6:.3f} uA, {expected['gm'] * 1e6:.2f} uS",
         "tables"),
        ("n", f"{expected['n']:.3f}", "tables"),
        ("UT gms / ID, with gms = gm + gmb + gds", f"{thermal * expected['source']:.3f}",
         "tables"),
        ("gate share, v(GP - GN) over v(RFP - RFN) at f_rf", f"{gate_share:.4f}", "run"),
        ("load share, 1 / (1 + 2 gds RL)", f"{expected['load_share']:.4f}", "tables"),
        ("large-LO factor, 2 I1(x) / x at x = a gms / ID", f"{expected['large_lo']:.4f}",
         "tables"),
    ))
    section.body.append((
        ("expression", "CG / (V/V)", "simulated over it"),
        ("simulated, cg_db " + f"{figures['cg_db']:.3f} dB", f"{simulated:.4f}", "1"),
        ("gm RL a / UT", f"{expected['ekv']:.4f}", f"{simulated / expected['ekv']:.3f}"),
        ("eq. 5.23, A_LO = 2a", f"{expected['thesis']:.4f}",
         f"{simulated / expected['thesis']:.3f}"),
        ("eq. 5.23, A_LO taken per side", f"{expected['thesis_per_side']:.4f}",
         f"{simulated / expected['thesis_per_side']:.3f}"),
        ("gm RL a / UT with gate, load and large-LO factors", f"{expected['ekv_corrected']:.4f}",
         f"{simulated / expected['ekv_corrected']:.3f}"),
        ("eq. 5.23 with the same factors", f"{expected['thesis_corrected']:.4f}",
         f"{simulated / expected['thesis_corrected']:.3f}"),
        ("gm (gms / ID) RL a with the same factors, gated", f"{expected['expected']:.4f}",
         f"{ratio:.3f}"),
    ))
    bare = {"gm RL a / UT": share_error(simulated, expected["ekv"]),
            "eq. 5.23": share_error(simulated, expected["thesis"])}
    corrected = {"gm RL a / UT": share_error(simulated, expected["ekv_corrected"]),
                 "eq. 5.23 as written": share_error(simulated, expected["thesis_corrected"])}
    follows = min(corrected, key=lambda name: abs(corrected[name]))
    rivals = {"eq. 5.23 with the same factors": expected["thesis_corrected"],
              "eq. 5.23 with A_LO taken per side": expected["thesis_per_side"]}
    caught = [name for name, value in rivals.items()
              if not within_share(simulated, value, GAIN_SHARE)]
    loose = 2 * GAIN_SHARE
    section.body.append(
        f"Taken bare, the simulated gain is {relation(bare['eq. 5.23'])} eq. 5.23 and "
        f"{relation(bare['gm RL a / UT'])} gm RL a / UT. The gate share, the switches' output "
        "conductance and the large-LO factor act on both alike. With them counted, it is "
        f"{relation(corrected['gm RL a / UT'])} gm RL a / UT and "
        f"{relation(corrected['eq. 5.23 as written'])} eq. 5.23, so the simulation follows "
        f"{follows}. Taking the source sensitivity gms / ID from the tables instead of 1 / UT "
        f"leaves {percent(ratio - 1)}, and this derivation is gated at {100 * GAIN_SHARE:g} %. "
        + (f"At that tolerance {' and '.join(caught)} would miss." if caught
           else "At that tolerance no rival expression would miss.")
        + (f" At {100 * loose:g} % eq. 5.23 with the same factors would pass as well, which is "
           "why the tolerance is tighter."
           if within_share(simulated, expected["thesis_corrected"], loose) else ""))
    section.body.append(
        f"The operating point of the same deck with the LO at its common mode gives "
        f"VB = {op_vb:.4f} V and, for the {units} units of MA1, ID = {op_id * 1e6:.3f} uA and "
        f"gm = {op_gm * 1e6:.2f} uS. The tables at those voltages give "
        f"{percent(id_error)} in ID and {percent(gm_error)} in gm.")
    return section


# check 2
def check_rf_amp(results):
    title = "2 Gain against rf_amp"
    section = Section(title)
    try:
        large = results.figures("conversion_tt")["cg_db"]
        small = results.figures("conversion_tt_small")["cg_db"]
        corner = results.corners["tt"]
    except (CheckError, SpectrumError, post.BenchError, KeyError, OSError) as error:
        judged, message = failed(title, error)
        section.judged.append(judged)
        section.body.append(f"The check could not be judged: {message}")
        return section
    section.judged.append(Judged(title, f"cg_db at {SMALL_RF_AMP}V", f"{small:.4f} dB",
                                 f"{large:.4f} dB", f"{RF_AMP_DB:g} dB",
                                 within(small, large, RF_AMP_DB)))
    section.body.append(
        f"The conversion bench at the typical corner gives {large:.4f} dB at the corner's "
        f"rf_amp = {corner['params']['rf_amp']}V and {small:.4f} dB at {SMALL_RF_AMP}V, "
        f"{small - large:+.4f} dB apart, so the gain is read in the linear range.")
    return section


# check 3
def check_bandwidth(results):
    title = "3 IF bandwidth"
    section = Section(title)
    try:
        gains = results.tone_gains("bandwidth_tt")
        bench_mhz = results.figures("bandwidth_tt")["if_bw_mhz"]
        frequencies = sorted(gains)
        reference, tones = frequencies[0], frequencies[1:]
        measured = {tone: gains[reference] - gains[tone] for tone in tones}

        frequency, columns = read_columns(results.path("if_node_ac") / "if_node.dat", ("zdiff",))
        ac = response_drops(frequency, columns["zdiff"], reference, tones)
        ac_corner = corner_frequency(frequency, columns["zdiff"], reference)
        if ac_corner is None:
            raise CheckError("the AC response of the IF node falls less than 3 dB up to 1 GHz")
        ac_resistance = 10 ** (level_db(frequency, columns["zdiff"], reference) / 20)
        printed = read_printed((results.path("if_node_ac") / "ngspice.log").read_text(
            errors="replace"), ("v(ibias)", "v(ifp)", "v(ifn)"), "if_node_ac")
        ac_vif = (printed["v(ifp)"] + printed["v(ifn)"]) / 2
        bench = results.levels("conversion_tt", (BIAS,))

        run = results.run("if_node_tones")
        environment = run.environment(results.corners)
        time_axis, output, _, path = post.differential(results.path("if_node_tones"), run.bench)
        carriers = post.tone_carriers(Spectrum(time_axis, output, str(path)),
                                      post.condition("f_lo", environment, "Hz"),
                                      post.condition("f_if", environment, "Hz"))
        injected = {tone: decibels(carriers[reference], carriers[tone]) for tone in tones}
        injected_mhz = post.bandwidth_frequency(
            frequencies, [decibels(carriers[tone], 1.0) for tone in frequencies]) / 1e6
        tone_current = deck_parameter(fragment("if_node_tones.sp"), "i_tone")
        tone_resistance = carriers[reference] / (2 * tone_current)
    except (CheckError, SpectrumError, post.BenchError, KeyError, OSError) as error:
        judged, message = failed(title, error)
        section.judged.append(judged)
        section.body.append(f"The check could not be judged: {message}")
        return section

    tone_key, tone_worst = worst({tone: injected[tone] - measured[tone] for tone in tones})
    ac_key, _ = worst({tone: ac[tone] - measured[tone] for tone in tones})
    scaled_mhz = ac_corner * ac_resistance / tone_resistance / 1e6
    section.judged += [
        Judged(title, f"drop, IF tones, worst at {tone_key / 1e6:g} MHz",
               f"{injected[tone_key]:.3f} dB", f"{measured[tone_key]:.3f} dB", f"{DROP_DB:g} dB",
               abs(tone_worst) <= DROP_DB),
        Judged(title, "if_bw_mhz against the IF tones", f"{bench_mhz:.2f} MHz",
               f"{injected_mhz:.2f} MHz", f"{100 * TONE_SHARE:g} %",
               within_share(bench_mhz, injected_mhz, TONE_SHARE)),
        Judged(title, "if_bw_mhz against the AC corner at the running IF resistance",
               f"{bench_mhz:.2f} MHz", f"{scaled_mhz:.2f} MHz", f"{100 * BANDWIDTH_SHARE:g} %",
               within_share(bench_mhz, scaled_mhz, BANDWIDTH_SHARE)),
    ]
    section.body.append(
        "The mixing current is made at the switches from tones near 2.4 GHz, so its IF content "
        "is flat, and the bandwidth bench's roll-off is the IF node's own. We drive IFP and IFN "
        "with equal and opposite AC currents, with the RF sources at zero and the LO at its "
        f"common mode, and take the drop of the IF impedance from {reference / 1e6:g} MHz. At "
        f"that DC point VB sits at {printed['v(ibias)']:.3f} V and the IF at {ac_vif:.3f} V, "
        f"against {bench[BIAS]:.3f} V and {bench['vif']:.3f} V in the conversion bench with "
        "the LO running, because the replica needs a higher VB without the LO swing. A second "
        f"run injects the same differential currents as tones at the bench's {len(frequencies)} "
        "IF frequencies while the LO runs and the RF is off, which sees the switches as the "
        "bench does.")
    rows = [("IF tone", "bench gain", "bench drop", "AC drop", "IF-tone drop")]
    rows.append((f"{reference / 1e6:g} MHz", f"{gains[reference]:.3f} dB", "0", "0", "0"))
    for tone in tones:
        rows.append((f"{tone / 1e6:g} MHz", f"{gains[tone]:.3f} dB", f"{measured[tone]:.3f} dB",
                     f"{ac[tone]:.3f} dB", f"{injected[tone]:.3f} dB"))
    section.body.append(tuple(rows))
    section.body.append(
        f"The bench prints if_bw_mhz = {bench_mhz:.2f}, and the injected tones cross 3 dB at "
        f"{injected_mhz:.2f} MHz with the same interpolation. For a differential drive each IF "
        f"pin shows {ac_resistance / 1e3:.2f} kOhm at {reference / 1e6:g} MHz in the AC run and "
        f"{tone_resistance / 1e3:.2f} kOhm under the running LO. The AC response falls 3 dB at "
        f"{ac_corner / 1e6:.1f} MHz, and at the running resistance the same RC pole would sit "
        f"at {scaled_mhz:.1f} MHz. The AC drops are shown but not judged, because they differ "
        f"from the bench's by the resistance ratio, most at {ac_key / 1e6:g} MHz.")
    return section


# check 4
SUPPLY_CORNERS = (("tt", "conversion_tt"), ("ss_hot", "conversion_ss_hot"),
                  ("ff_cold", "conversion_ff_cold"))


def check_supply(results, tables):
    title = "4 Supply current"
    section = Section(title)
    rows = [("corner", "VB run", "VB solved", "VIF run", "replica at VB run", "idd_ua",
             "table at VB run", "table at VB solved", "drains at VB", "bound off table")]
    for name, run_name in SUPPLY_CORNERS:
        check = f"{title}, {name}"
        try:
            shape = geometry()
            corner = results.corners[name]
            ibias = results.reference(run_name)
            lo_cm = results.deck_value(run_name, "lo_cm")
            lo_amp = results.deck_value(run_name, "lo_amp")
            measured = results.figures(run_name)["idd_ua"] * 1e-6
            levels = results.levels(run_name, (BIAS,))
            vb, vif = levels[BIAS], levels["vif"]
            table = lookup.load(DEVICE, f"mos_{corner['process']}", corner["temp"], tables)
            at_run = supply_current(table, shape, vb, vif, lo_cm, lo_amp, ibias)
            replica = replica_current(table, shape, vb, lo_cm, lo_amp)
            solved_vb = solve_bias(table, shape, ibias, lo_cm, lo_amp)
            at_solved = supply_current(table, shape, solved_vb, vif, lo_cm, lo_amp, ibias)
            width_ratio = supply_current(table, shape, vb, vb, lo_cm, lo_amp, ibias)
        except (CheckError, SpectrumError, TableError, DescriptionError, post.BenchError,
                KeyError, ValueError, OSError) as error:
            judged, message = failed(check, error)
            section.judged.append(judged)
            section.body.append(f"{name} could not be judged: {message}")
            continue
        for label, prediction in (("VB run", at_run), ("VB solved", at_solved)):
            low = prediction["supply"] - prediction["bound"]
            high = prediction["supply"] + prediction["bound"]
            section.judged.append(Judged(
                check, f"idd_ua, table at {label}", f"{prediction['supply'] * 1e6:.2f} uA",
                f"{measured * 1e6:.2f} uA", f"{100 * CURRENT_SHARE:g} %",
                interval_within(low, high, measured, CURRENT_SHARE)))
        rows.append((name, f"{vb:.4f} V", f"{solved_vb:.4f} V", f"{vif:.4f} V",
                     f"{replica['average'] * 1e6:.3f} uA",
                     f"{measured * 1e6:.2f} uA",
                     f"{at_run['supply'] * 1e6:.2f} uA "
                     f"({percent(share_error(at_run['supply'], measured))})",
                     f"{at_solved['supply'] * 1e6:.2f} uA "
                     f"({percent(share_error(at_solved['supply'], measured))})",
                     f"{width_ratio['supply'] * 1e6:.2f} uA "
                     f"({percent(share_error(width_ratio['supply'], measured))})",
                     f"{max(at_run['bound'], replica['bound']) * 1e9:.3g} nA, "
                     f"{100 * at_run['outside']:.0f} % of the cycle"))
    section.body.insert(0, (
        "Each switch and replica is looked up at its own terminal voltages over one LO cycle, "
        "VGS = VB - vLO, VDS = V_drain - vLO and VSB = vLO with the bulk at VSS, and averaged. The "
        "switch drains sit at the IF level of the run and the replica drain at VB, which carries "
        "the DIBL difference of design review finding 1. Where VB - vLO turns negative, vLO "
        "rises past 0.6 V or the replica's VDS falls under 0.05 V, a phase leaves the table. "
        "Those phases are left out of the average and their current is bounded by the table "
        "edge in the direction of more current. The "
        "prediction is IBIAS plus the four switches, once at the run's VB and once at the VB "
        f"where the replica's average equals IBIAS, each within {100 * CURRENT_SHARE:g} % of "
        "idd_ua with the bound added. The column with the switch drains at VB is what a "
        "width-ratio estimate assumes, and is shown for comparison only."))
    section.body.append(tuple(rows))
    return section


# check 5
SETTLE_PAIRS = (("conversion", "conversion_ss_hot", "conversion_ss_hot_long"),
                ("bandwidth", "bandwidth_ss_hot", "bandwidth_ss_hot_long"),
                ("matching, mismatch sample", "matching_ss_hot_mc", "matching_ss_hot_mc_long"),
                ("lo_load", "lo_load_ss_hot", "lo_load_ss_hot_long"),
                ("iip3", "iip3_ss_hot", "iip3_ss_hot_long"))

# The iip3 deck settles for its own multiple of settle and writes two records.
RECORDS = {"iip3": tuple(f"iip3_{name}.dat" for name in post.IIP3_RUNS)}


def settled_time(results, name):
    """Start of the recorded window, the settling time that ngspice ran; every record agrees."""
    bench = results.run(name).bench
    starts = {}
    for record in RECORDS.get(bench, (f"{bench}.dat",)):
        time_axis, _ = read_data(results.path(name) / record, (), error=CheckError)
        starts[record] = float(time_axis[0])
    first = next(iter(starts.values()))
    if not all(math.isclose(start, first, rel_tol=1e-9) for start in starts.values()):
        raise CheckError(f"the records of {name} start at different times: "
                         + ", ".join(f"{record} {start * 1e9:g} ns"
                                     for record, start in starts.items()))
    return first


def settle_figures(results, name):
    run = results.run(name)
    figures = dict(results.figures(name))
    if run.bench == "bandwidth":
        for frequency, gain in results.tone_gains(name).items():
            figures[f"gain_{frequency / 1e6:g}mhz_db"] = gain
    return figures


def check_settling(results):
    title = "5 Settling"
    section = Section(title)
    rows = [("bench", "figure", "bench settle", "doubled", "change", "limit", "result")]
    times = [("bench", "bench settle", "doubled")]
    for bench, short_name, long_name in SETTLE_PAIRS:
        check = f"{title}, {bench}"
        try:
            short = settle_figures(results, short_name)
            long = settle_figures(results, long_name)
            short_settle = settled_time(results, short_name)
            long_settle = settled_time(results, long_name)
        except (CheckError, SpectrumError, post.BenchError, KeyError, OSError) as error:
            judged, message = failed(check, error)
            section.judged.append(judged)
            section.body.append(f"{bench} could not be judged: {message}")
            continue
        times.append((bench, f"{short_settle * 1e9:g} ns", f"{long_settle * 1e9:g} ns"))
        if not math.isclose(long_settle, 2 * short_settle, rel_tol=1e-9):
            section.judged.append(Judged(check, "settle", f"{long_settle * 1e9:g} ns",
                                         f"2 x {short_settle * 1e9:g} ns", "-", False))
        for name, (change, limit, passed) in settle_changes(short, long).items():
            section.judged.append(Judged(check, f"{name} change", f"{change:+.4g}", "0", limit,
                                         passed))
            rows.append((bench, name, f"{short.get(name, math.nan):.5g}",
                         f"{long.get(name, math.nan):.5g}", f"{change:+.3g}", limit,
                         "pass" if passed else "miss"))
    section.body.insert(0, (
        "Every bench runs at ss_hot, the slowest corner, with its own settling time and with it "
        "doubled, and every figure that its post script prints is compared. The settling time "
        "is read from the start of each recorded window, so it is the time that ngspice ran. "
        "The iip3 deck settles for twice the sizing's settle, which the doubled run doubles "
        f"again. A dB figure of an amplitude may move {SETTLE_DB:.3f} dB, which is 1 % of the "
        "linear quantity. For iip3_dbm that is 1 % of the intercept's tone amplitude, and for "
        "im3_dbc 1 % of the ratio of IM3 to its tone. Plain numbers (idd_ua, if_bw_mhz, "
        "lo_drive_uw and the iip3 slopes) may move 1 %. The nominal quad's lo_if_dbc is "
        f"numerical residue, so under {RESIDUE_DBC:g} dBc both runs need only stay there. The "
        "matching bench runs one mismatch sample (the kit's _mismatch corner sections with "
        f".option seed={SEED}), whose offset may move {OFFSET_MV:g} mV, 1 % of the 5 mV sigma "
        "row. The noise bench is left out, because its trnoise sources draw anew in every run, "
        "so a second run differs by the noise itself and not by the settling."))
    section.body.append(tuple(times))
    section.body.append(tuple(rows))
    return section


# check 6
def check_intermodulation(results):
    title = "6 Intermodulation of the bandwidth tones"
    section = Section(title)
    rows = [("IF tone", "gain, all tones", "gain, alone", "difference")]
    try:
        together = results.tone_gains("bandwidth_tt")
        alone = {}
        for index, frequency in enumerate(sorted(together), 1):
            name = f"bandwidth_tt_tone_{index}"
            alone[frequency] = results.tone_gains(name, present=(frequency,))[frequency]
    except (CheckError, SpectrumError, post.BenchError, KeyError, OSError) as error:
        judged, message = failed(title, error)
        section.judged.append(judged)
        section.body.append(f"The check could not be judged: {message}")
        return section
    key, difference = worst({frequency: together[frequency] - alone[frequency]
                             for frequency in together})
    section.judged.append(Judged(title, f"gain change, worst at {key / 1e6:g} MHz",
                                 f"{together[key]:.4f} dB", f"{alone[key]:.4f} dB",
                                 f"{INTERMODULATION_DB:g} dB",
                                 within(together[key], alone[key], INTERMODULATION_DB)))
    for frequency in sorted(together):
        rows.append((f"{frequency / 1e6:g} MHz", f"{together[frequency]:.4f} dB",
                     f"{alone[frequency]:.4f} dB",
                     f"{together[frequency] - alone[frequency]:+.4f} dB"))
    section.body.append(
        f"The bandwidth bench at the typical corner runs once with all {len(together)} tones, "
        "each at rf_amp over the number of tones, and once for each tone with the others set "
        "to zero. On the grid of f_if the difference products of two tones fall on other tones, "
        f"so the gain of each tone must stay within {INTERMODULATION_DB:g} dB of its gain "
        f"alone. The largest difference is {difference:+.4f} dB at {key / 1e6:g} MHz.")
    section.body.append(tuple(rows))
    return section


# check 7
def pin_drive(vdd, f_lo, capacitances, lo_amp):
    """LO drive in uW of the pin capacitances, each swung over twice the amplitude."""
    return vdd * f_lo * sum(capacitances) * 2 * lo_amp * 1e6


def check_lo_drive(results):
    title = "7 LO drive power"
    section = Section(title)
    try:
        run = results.run("lo_load_tt")
        corner = results.corners[run.corner]
        vdd = float(corner["vdd"])
        f_lo = post.condition("f_lo", run.environment(results.corners), "Hz")
        lo_amp = results.deck_value("lo_load_tt", "lo_amp")
        drive = results.figures("lo_load_tt")["lo_drive_uw"]
        _, columns = read_data(results.path("lo_load_tt") / "lo_load.dat", (BIAS,),
                               error=CheckError)
        running_vb = float(np.mean(columns[BIAS]))
        printed = read_printed((results.path("lo_pin_ac") / "ngspice.log").read_text(
            errors="replace"), ("v(ibias)", "c_lop", "c_lon"), "lo_pin_ac")
    except (CheckError, SpectrumError, post.BenchError, KeyError, OSError) as error:
        judged, message = failed(title, error)
        section.judged.append(judged)
        section.body.append(f"The check could not be judged: {message}")
        return section
    expected = pin_drive(vdd, f_lo, (printed["c_lop"], printed["c_lon"]), lo_amp)
    error = share_error(drive, expected)
    section.judged.append(Judged(title, "lo_drive_uw against the AC pin load",
                                 f"{drive:.2f} uW", f"{expected:.2f} uW",
                                 f"{100 * LO_DRIVE_SHARE:g} %",
                                 within_share(drive, expected, LO_DRIVE_SHARE)))
    section.body.append(
        "The lo_load bench at the typical corner gives lo_drive_uw, VDD x f_lo x the sum over "
        "LOP and LON of (Q_rise - Q_fall) / 2 over its whole LO cycles. The hand figure is "
        "VDD x f_lo x the sum of the two pins' AC capacitance times twice the LO amplitude, "
        "with the pins driven in antiphase at f_lo at the DC point with the LO at its common "
        "mode.")
    section.body.append((
        ("quantity", "value"),
        ("C(LOP), C(LON), AC at the common mode", f"{printed['c_lop'] * 1e15:.2f} fF, "
                                                  f"{printed['c_lon'] * 1e15:.2f} fF"),
        ("LO amplitude per side", f"{lo_amp:g} V"),
        ("VB at the AC point, with the LO running", f"{printed['v(ibias)']:.3f} V, "
                                                    f"{running_vb:.3f} V"),
        ("VDD x f_lo x C x 2a", f"{expected:.2f} uW"),
        ("lo_drive_uw", f"{drive:.2f} uW"),
    ))
    section.body.append(
        f"The bench reads {relation(error)} the AC figure. The AC load is taken at one DC "
        f"point, with VB at {printed['v(ibias)']:.3f} V against {running_vb:.3f} V with the LO "
        "running, while the bench averages the pins' charge over a swing of twice the "
        "amplitude, in which the switches' capacitances change with their gate and source "
        f"voltages. The two are therefore held only within {100 * LO_DRIVE_SHARE:g} %.")
    return section


# check 8
def pin_ac_runs(results):
    """The .ac runs of the RF pins at the running VB of each netlist, and those that cannot run."""
    runs, failures = [], {}
    for netlist, transient, name in RF_INPUT:
        try:
            running = results.levels(transient, (BIAS,))[BIAS]
        except (CheckError, SpectrumError, KeyError, OSError) as error:
            failures[name] = f"no running VB from {transient}: {error}"
            continue
        runs.append(Run(name, "conversion", analysis="rf_pin_ac.sp",
                        extracted=netlist == "extracted",
                        defines=(("vb_running", f"{running:.6g}"),)))
    return runs, failures


def bracket(transient, first, second, share=RF_INPUT_SHARE):
    """Whether the transient figure lies between the two .ac figures, and how it was judged.

    Where the two lie within share of their mean, the transient may lie within share of that mean.
    """
    if not finite(transient, first, second) or min(transient, first, second) <= 0:
        return False, "not comparable"
    low, high = sorted((first, second))
    mean = (low + high) / 2
    if low <= transient <= high:
        return True, "between"
    if high - low > share * mean:
        return False, "outside the pair"
    if abs(transient - mean) <= share * mean:
        return True, f"within {100 * share:g} % of the mean of a close pair"
    return False, f"past {100 * share:g} % of the mean of a close pair"


def frozen_points(results, name):
    """The pins' capacitances in F at each frozen point, after checking the point's levels."""
    printed = read_printed((results.path(name) / "ngspice.log").read_text(errors="replace"),
                           RF_PRINTED, name)
    lo_cm = results.deck_value(name, "lo_cm")
    lo_amp = results.deck_value(name, "lo_amp")
    running = results.deck_value(name, "vb_running")
    points = {}
    for point, level in zip(RF_POINTS, (lo_cm - lo_amp, lo_cm + lo_amp)):
        expected = {"vb": running, "lop": level, "lon": level}
        for node, value in expected.items():
            if abs(printed[f"{point}_{node}"] - value) > FROZEN_VOLTS:
                raise CheckError(f"{name}: {node.upper()} sits at "
                                 f"{printed[f'{point}_{node}']:.4f} V at the {point}, not "
                                 f"{value:.4f} V")
        points[point] = {pin: printed[f"{point}_{pin}"] for pin in post.RF_PINS}
    return points


def check_rf_input(results):
    title = "8 RF input capacitance"
    section = Section(title)
    rows = [("netlist", "running VB", "transient RFP, RFN", "LO trough RFP, RFN",
             "LO crest RFP, RFN", "rf_cin_ff", "trough, crest", "judged")]
    for netlist, transient, name in RF_INPUT:
        check = f"{title}, {netlist}"
        try:
            environment = results.run(transient).environment(results.corners)
            f_lo = post.condition("f_lo", environment, "Hz")
            f_rf = f_lo + post.condition("f_if", environment, "Hz")
            time_axis, columns = results.waves(transient, post.RF_WAVES)
            pins = post.rf_capacitances(time_axis, columns, f_lo, f_rf, transient)
            points = frozen_points(results, name)
            running = results.deck_value(name, "vb_running")
        except (CheckError, SpectrumError, post.BenchError, KeyError, OSError) as error:
            judged, message = failed(check, error)
            section.judged.append(judged)
            section.body.append(f"The {netlist} could not be judged: {message}")
            continue
        figure = max(pins.values()) * 1e15
        trough, crest = (max(points[point].values()) * 1e15 for point in RF_POINTS)
        passed, how = bracket(figure, trough, crest)
        section.judged.append(Judged(check, "rf_cin_ff against the frozen LO",
                                     f"{figure:.2f} fF",
                                     f"trough {trough:.2f}, crest {crest:.2f} fF",
                                     f"between, or {100 * RF_INPUT_SHARE:g} % of a close pair",
                                     passed))
        rows.append((netlist, f"{running:.4f} V",
                     ", ".join(f"{pins[pin] * 1e15:.2f}" for pin in post.RF_PINS) + " fF",
                     *(", ".join(f"{points[point][pin] * 1e15:.2f}" for pin in post.RF_PINS)
                       + " fF" for point in RF_POINTS),
                     f"{figure:.2f} fF", f"{trough:.2f} fF, {crest:.2f} fF", how))
    section.body.insert(0, (
        "The conversion bench at the typical corner gives rf_cin_ff, the larger of the two RF "
        "pins' Re(Q / V) at f_rf over its coherent window with the LO running, where Q is the "
        "charge into the pin that the deck integrates on ngspice's own time points. The "
        "second method is an .ac analysis at f_rf with both RF pins driven in antiphase and the "
        "LO frozen as DC, once at its trough (lo_cm - lo_amp) and once at its crest "
        "(lo_cm + lo_amp), with LON at the same level as LOP at both points, so that all four "
        "switches sit at the gate voltage of one LO extreme. VB is held at its mean in the "
        "conversion run on the same netlist, because the replica would otherwise follow the "
        "frozen LO and give the switches their common-mode gate voltage. The larger pin at "
        "each point is compared. The transient figure must lie between the two, or, where "
        f"these lie within {100 * RF_INPUT_SHARE:g} % of their mean, within "
        f"{100 * RF_INPUT_SHARE:g} % of that mean. The extracted netlist is the one that "
        f"`{EXTRACT_COMMAND}` writes, which is the netlist that sign-off simulates."))
    section.body.append(tuple(rows))
    return section


def verdict(sections, failures):
    misses = [judged for section in sections for judged in section.judged if not judged.passed]
    if not misses and not failures:
        return "bench checks: pass"
    parts = []
    if misses:
        parts.append(f"{len(misses)} missed: " + "; ".join(f"{judged.check} {judged.figure}"
                                                         for judged in misses))
    if failures:
        parts.append(f"{len(failures)} runs failed: " + ", ".join(sorted(failures)))
    return "bench checks: " + ", ".join(parts)


def report(sections, results, seconds, revision, workers):
    lines = [f"Generated by {COMMAND} on commit {revision}", "", "# Mixer bench checks", "",
             "The bench figures of the mixer schematic are held against hand calculations from "
             "the device tables and against second simulations built from the same bench decks. "
             "Every figure here comes from `" + COMMAND + "` "
             "(`python -m ninversionsizer.mixer.bench_checks`) on the commit in the first line, "
             "with each deck and log in build/runs/mixer_checks.", "",
             markdown_table(summary_rows(sections)), ""]
    lines += section_lines(sections)
    lines += ["## Runs", "",
              f"{len(results.runs)} ngspice runs on {workers} workers took {seconds:.0f} s of "
              "wall time, one thread a run.", ""]
    rows = [("run", "bench", "corner", "changed", "time")]
    for run in results.runs.values():
        changes = [f"{name} = {value}" for name, value in run.params]
        changes += [f"{name} = {factor:g} x bias file" for name, factor in run.scaled]
        if run.rf_amp is not None:
            changes.append(f"rf_amp = {run.rf_amp}")
        changes += [f"{name} = {value}" for name, value in run.defines]
        if run.seed is not None:
            changes.append(f"mismatch, seed {run.seed}")
        if run.extracted:
            changes.append("extracted netlist")
        if run.alone is not None:
            changes.append(f"tone {run.alone} alone")
        for part in (run.insert, run.analysis):
            if part:
                changes.append(f"benches/mixer/checks/{part}")
        if run.name in results.failures:
            spent = "failed"
        else:
            spent = f"{results.seconds.get(run.name, math.nan):.0f} s"
        rows.append((run.name, run.bench, run.corner, ", ".join(changes) or "-", spent))
    lines += [markdown_table(rows), "", verdict(sections, results.failures), ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m ninversionsizer.mixer.bench_checks")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--tables", type=Path, default=TABLES)
    parser.add_argument("--report", type=Path, default=REPORT)
    options = parser.parse_args(arguments)
    started = time.perf_counter()

    try:
        if not NETLIST.is_file():
            raise CheckError(f"{NETLIST} is missing; make views builds it")
        corners = {corner["name"]: corner for corner in kit.corners()}
        missing = [name for name, _ in SUPPLY_CORNERS if name not in corners]
        if missing:
            raise CheckError(f"the limits file has no corner {', '.join(missing)}")
        workers = min(WORKERS, kit.cores())
        revision = kit.revision(SOURCES)
    except (CheckError, kit.KitError) as error:
        print(f"bench checks: {error}", file=sys.stderr)
        return 1

    results = run_all(RUN_LIST + EXTRACTED_RUNS, corners, options.runs, workers)
    pin_runs, pin_failures = pin_ac_runs(results)
    run_more(results, pin_runs, workers)
    results.failures.update(pin_failures)
    sections = [check_weak_gain(results, options.tables), check_rf_amp(results),
                check_bandwidth(results), check_supply(results, options.tables),
                check_settling(results), check_intermodulation(results),
                check_lo_drive(results), check_rf_input(results)]
    seconds = time.perf_counter() - started

    print(console_table(summary_rows(sections)))
    for name, problem in sorted(results.failures.items()):
        print(f"bench checks: run {name} failed: {problem}", file=sys.stderr)
    print(f"bench checks: {len(results.runs)} runs on {workers} workers in {seconds:.0f} s")
    print(verdict(sections, results.failures))
    options.report.parent.mkdir(parents=True, exist_ok=True)
    options.report.write_text(report(sections, results, seconds, revision, workers))
    failed_any = results.failures or any(not judged.passed for section in sections
                                          for judged in section.judged)
    return 1 if failed_any else 0


if __name__ == "__main__":
    sys.exit(main())
