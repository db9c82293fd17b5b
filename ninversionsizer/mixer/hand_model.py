"""Table model of the quad and replica over one LO cycle, for the bench checks."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import iv

from ..tables import lookup
from ..tables.build import TableError
from . import description
from .bench_runs import CheckError


PHASES = 720


# device tables
def branch_average(table, length, fingers, gate, drain, source):
    """Cycle average of a device's current and a bound on the phases that leave the table.

    The terminal voltages are arrays over one LO cycle with the bulk at 0 V. The lower of drain
    and source acts as the source, and current from source to drain counts negative. A phase
    outside the table on the low-VGS, low-VDS or high-VSB side is taken at the table edge, which
    bounds its current from above, and is kept apart from the average.
    """
    gate, drain, source = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                                for value in (gate, drain, source)))
    forward = drain >= source
    low = np.minimum(drain, source)
    vgs, vds, vsb = gate - low, np.abs(drain - source), low
    axes = table.axes
    tolerance = lookup.TOLERANCE
    if (vgs.max() > axes["vgs_v"][-1] + tolerance or vds.max() > axes["vds_v"][-1] + tolerance
            or vsb.min() < axes["vsb_v"][0] - tolerance):
        raise TableError(f"a phase lies past the top of the {table.device} table "
                         f"(VGS up to {vgs.max():.3f} V, VDS up to {vds.max():.3f} V, "
                         f"VSB down to {vsb.min():.3f} V), where the edge bounds nothing")
    inside = ((vgs >= axes["vgs_v"][0] - tolerance) & (vds >= axes["vds_v"][0] - tolerance)
              & (vsb <= axes["vsb_v"][-1] + tolerance))
    current = table.at(length, np.clip(vgs, axes["vgs_v"][0], axes["vgs_v"][-1]),
                       np.clip(vds, axes["vds_v"][0], axes["vds_v"][-1]),
                       np.clip(vsb, axes["vsb_v"][0], axes["vsb_v"][-1]),
                       fingers=fingers)["id"]
    signed = np.where(forward, current, -current)
    return {"average": float(np.mean(np.where(inside, signed, 0.0))),
            "bound": float(np.mean(np.where(inside, 0.0, current))),
            "outside": float(1 - np.mean(inside))}


@dataclass(frozen=True)
class Geometry:
    length: float
    switch_units: int
    switch_fingers: int
    replica_fingers: int


def geometry(sizing=None):
    sizing = description.load_sizing() if sizing is None else sizing
    try:
        quad, replica = sizing["quad"], sizing["replica"]
        return Geometry(quad["length_um"], quad["units_per_switch"],
                        quad["units_per_switch"] * quad["fingers_per_unit"],
                        replica["units_per_side"] * replica["fingers_per_unit"])
    except KeyError as error:
        raise CheckError(f"sizing lacks {error}") from None


def lo_waves(lo_cm, lo_amp, phases=PHASES):
    phase = np.linspace(0, 2 * np.pi, phases, endpoint=False)
    return lo_cm + lo_amp * np.sin(phase), lo_cm - lo_amp * np.sin(phase)


def replica_current(table, shape, vb, lo_cm, lo_amp):
    lop, lon = lo_waves(lo_cm, lo_amp)
    parts = [branch_average(table, shape.length, shape.replica_fingers, vb, vb, source)
             for source in (lop, lon)]
    return {key: sum(part[key] for part in parts) for key in ("average", "bound")} | {
        "outside": max(part["outside"] for part in parts)}


def supply_current(table, shape, vb, vif, lo_cm, lo_amp, ibias):
    """Supply current predicted from the tables: IBIAS and the four switches over one LO cycle."""
    lop, lon = lo_waves(lo_cm, lo_amp)
    parts = [branch_average(table, shape.length, shape.switch_fingers, vb, vif, source)
             for source in (lop, lon)]
    return {"supply": ibias + 2 * sum(part["average"] for part in parts),
            "bound": 2 * sum(part["bound"] for part in parts),
            "switch": parts[0]["average"],
            "outside": max(part["outside"] for part in parts)}


def solve_bias(table, shape, ibias, lo_cm, lo_amp, low=0.05, high=1.0):
    """VB at which the replica's cycle average equals IBIAS, phases off the table taken as zero."""
    def excess(vb):
        return replica_current(table, shape, vb, lo_cm, lo_amp)["average"] - ibias
    if not excess(low) < 0 < excess(high):
        raise CheckError(f"the replica average does not cross {ibias * 1e6:g} uA between "
                         f"{low:g} and {high:g} V")
    return brentq(excess, low, high, xtol=1e-6)


def large_lo(x):
    """Fundamental of exp(x sin) against its first-order term, 2 I1(x) / x."""
    return 2 * iv(1, x) / x if x else 1.0


def weak_gain(table, shape, vb, vif, lo_cm, lo_amp, load, gate_share):
    """Conversion gain of a weakly inverted quad with the LO on the sources, several ways.

    Each switch carries id = ID exp(vg / (n UT) - vs / UT) about its point. The cross term of
    the second-order expansion is -gm vg vs / UT, and with vg = +-vRF / 2 at the gates and
    vs = +-a sin at the sources the four switches give CG = gm RL a / UT, a per side. Eq. 5.23
    of the thesis puts the source in the exponent with 1 / (n UT) and reads 1 / n of this.
    """
    values = table.at(shape.length, vb - lo_cm, vif - lo_cm, lo_cm, fingers=shape.switch_fingers)
    quantity = {name: float(values[name]) for name in ("id", "gm", "gmb", "gds", "n", "ic")}
    thermal = table.thermal_voltage
    gm, slope = quantity["gm"], quantity["n"]
    source = (quantity["gm"] + quantity["gmb"] + quantity["gds"]) / quantity["id"]
    load_share = 1 / (1 + 2 * quantity["gds"] * load)
    common = gate_share * load_share
    ekv = gm * load * lo_amp / thermal
    thesis = gm * load * (2 * lo_amp) / (2 * slope * thermal)
    return quantity | {
        "thermal": thermal, "source": source, "load_share": load_share,
        "ekv": ekv, "thesis": thesis, "thesis_per_side": thesis / 2,
        "ekv_corrected": ekv * common * large_lo(lo_amp / thermal),
        "thesis_corrected": thesis * common * large_lo(lo_amp / (slope * thermal)),
        "expected": gm * source * load * lo_amp * common * large_lo(lo_amp * source),
        "large_lo": large_lo(lo_amp * source)}
