"""Lookup in the gm/ID tables: interpolated device quantities and inverse lookups."""

from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from .tables import AXIS_NAMES, QUANTITIES, TableError, file_name, read_table

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15
TOLERANCE = 1e-9

# Quantities that scale with the finger count
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cdd")

# gm and gmb turn zero or negative at leakage-level currents (VGS under about 0.15 V, mostly PMOS
# and cold corners), so no log of them. A linear gm goes wrong by tens of percent across a VSB
# cell in weak inversion, where gm/ID hardly moves.
CONDUCTANCES = ("gm", "gds", "gmb")

# EKV: the point on the weak-inversion side where gm/ID has fallen to this share of its maximum
# fixes the specific current of each curve.
WEAK_SHARE = 0.9

AXIS_LABELS = {"length_um": "L", "vgs_v": "VGS", "vds_v": "VDS", "vsb_v": "VSB"}
AXIS_UNITS = {"length_um": "um", "vgs_v": "V", "vds_v": "V", "vsb_v": "V"}


def ic_from_share(share):
    """EKV inversion coefficient at which gm/ID is share times its weak-inversion limit."""
    return ((2 / share - 1) ** 2 - 1) / 4


class Table:
    def __init__(self, info, arrays, path=None):
        self.info = info
        self.path = path
        self.device = info["device"]
        self.corner = info["corner"]
        self.temperature = info["temperature_c"]
        self.finger_width = info["finger_width_um"]
        self.fingers = info["fingers"]
        self.axes = {name: np.asarray(info["axes"][name], dtype=float) for name in AXIS_NAMES}
        self.thermal_voltage = BOLTZMANN_OVER_CHARGE * (self.temperature + ZERO_CELSIUS)

        # ID and capacitances go as their log, conductances as their ratio to ID, all in log L
        grid = (np.log(self.axes["length_um"]),) + tuple(self.axes[name] for name in AXIS_NAMES[1:])
        stacked = np.stack([self.stored(quantity, arrays) for quantity in QUANTITIES], axis=-1)
        self.interpolator = RegularGridInterpolator(grid, stacked)
        self.slope, log_specific = self.ekv(arrays)
        curve_grid = (grid[0], grid[2], grid[3])
        self.slope_interpolator = RegularGridInterpolator(curve_grid, self.slope)
        self.specific_interpolator = RegularGridInterpolator(curve_grid, log_specific)

    def stored(self, quantity, arrays):
        if quantity in CONDUCTANCES:
            return arrays[quantity] / arrays["id"]
        if quantity in EXTENSIVE:
            if not np.all(arrays[quantity] > 0):
                raise TableError(f"table {self.path}: {quantity} is not positive everywhere")
            return np.log(arrays[quantity])
        return arrays[quantity]

    def ekv(self, arrays):
        """Slope factor n and log specific current of each (L, VDS, VSB) curve."""
        current = arrays["id"]
        gm_id = arrays["gm"] / current
        peak = gm_id.max(axis=1)
        slope = 1 / (self.thermal_voltage * peak)
        log_specific = np.empty_like(peak)
        for index in np.ndindex(peak.shape):
            length, vds, vsb = index
            curve = gm_id[length, :, vds, vsb] / peak[index]
            start = int(np.argmax(curve))
            falling = np.nonzero(curve[start:] <= WEAK_SHARE)[0]
            if falling.size == 0:
                raise TableError(f"table {self.path}: gm/ID never falls to {WEAK_SHARE} of its "
                                 f"peak at L index {length}, VDS index {vds}, VSB index {vsb}")
            upper = start + int(falling[0])
            lower = upper - 1
            fraction = (curve[lower] - WEAK_SHARE) / (curve[lower] - curve[upper])
            log_current = np.log(current[length, lower, vds, vsb]) + fraction * (
                np.log(current[length, upper, vds, vsb]) - np.log(current[length, lower, vds, vsb]))
            log_specific[index] = log_current - np.log(ic_from_share(WEAK_SHARE))
        return slope, log_specific

    # inputs
    def check_axis(self, name, values):
        axis = self.axes[name]
        low, high = axis[0], axis[-1]
        outside = (values < low - TOLERANCE) | (values > high + TOLERANCE) | ~np.isfinite(values)
        if np.any(outside):
            value = values[outside].flat[0]
            raise TableError(f"{AXIS_LABELS[name]} = {value:g} {AXIS_UNITS[name]} is outside the "
                             f"table's {name} axis, {low:g} to {high:g} {AXIS_UNITS[name]} "
                             f"({self.device}, {self.corner}, {self.temperature} C)")
        return np.clip(values, low, high)

    def check_fingers(self, fingers, finger_width):
        if abs(finger_width - self.finger_width) > TOLERANCE:
            raise TableError(f"finger width {finger_width} um is not the table's "
                             f"{self.finger_width} um")
        fingers = np.asarray(fingers)
        if fingers.dtype.kind not in "iu" or np.any(fingers < 1):
            raise TableError(f"fingers must be whole numbers of 1 or more, not {fingers}")
        return fingers

    def points(self, length, vgs, vds, vsb):
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                       for value in (length, vgs, vds, vsb)))
        checked = [self.check_axis(name, value) for name, value in zip(AXIS_NAMES, arrays)]
        checked[0] = np.log(checked[0])
        return np.stack(checked, axis=-1).reshape(-1, len(AXIS_NAMES)), arrays[0].shape

    # lookup
    def at(self, length, vgs, vds, vsb=0.0, fingers=4, finger_width=2.0):
        """Quantities of a device of that many fingers, in SI units; ID/W in A/um."""
        fingers = self.check_fingers(fingers, finger_width)
        points, shape = self.points(length, vgs, vds, vsb)
        scale = np.broadcast_to(fingers / self.fingers, shape).reshape(-1)
        values = {}
        interpolated = self.interpolator(points)
        for column, quantity in enumerate(QUANTITIES):
            value = interpolated[:, column]
            if quantity in CONDUCTANCES:
                values[quantity] = value
            elif quantity in EXTENSIVE:
                values[quantity] = np.exp(value) * scale
            else:
                values[quantity] = value
        for quantity in CONDUCTANCES:
            values[quantity] = values[quantity] * values["id"]

        # derived
        curve = points[:, [0, 2, 3]]
        values["n"] = self.slope_interpolator(curve)
        specific = np.exp(self.specific_interpolator(curve)) * scale
        values["gm_id"] = values["gm"] / values["id"]
        values["gm_gds"] = values["gm"] / values["gds"]
        values["ft"] = values["gm"] / (2 * np.pi * values["cgg"])
        values["id_w"] = values["id"] / (scale * self.fingers * finger_width)
        values["ic"] = values["id"] / specific
        return {name: value.reshape(shape) for name, value in values.items()}

    def sweep(self, length, vds, vsb):
        """gm/ID and IC along the VGS axis at one (L, VDS, VSB)."""
        vgs = self.axes["vgs_v"]
        values = self.at(np.full_like(vgs, length), vgs, vds, vsb)
        return vgs, values

    def vgs_for_gm_id(self, gm_id, length, vds, vsb=0.0):
        """VGS on the strong-inversion side of the gm/ID peak."""
        vgs, values = self.sweep(length, vds, vsb)
        start = int(np.argmax(values["gm_id"]))
        branch = values["gm_id"][start:]
        if not np.all(np.diff(branch) < 0):
            raise TableError(f"gm/ID is not monotonic above its peak at L = {length:g} um")
        if not branch[-1] <= gm_id <= branch[0]:
            raise TableError(f"gm/ID = {gm_id:g} /V is outside {branch[-1]:.3g} to {branch[0]:.3g} /V "
                             f"at L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        return float(np.interp(gm_id, branch[::-1], vgs[start:][::-1]))

    def vgs_for_ic(self, ic, length, vds, vsb=0.0):
        vgs, values = self.sweep(length, vds, vsb)
        log_ic = np.log(values["ic"])
        if not np.all(np.diff(log_ic) > 0):
            raise TableError(f"IC is not monotonic in VGS at L = {length:g} um")
        if not values["ic"][0] <= ic <= values["ic"][-1]:
            raise TableError(f"IC = {ic:g} is outside {values['ic'][0]:.3g} to "
                             f"{values['ic'][-1]:.3g} at L = {length:g} um, VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V")
        return float(np.interp(np.log(ic), log_ic, vgs))


def load(device, corner="mos_tt", temperature=27, folder="build/tables"):
    path = Path(folder) / file_name(device, corner, temperature)
    info, arrays = read_table(path, device, corner, temperature)
    return Table(info, arrays, path)
