"""Lookup in the gm/ID tables: interpolated device quantities and inverse lookups."""

import itertools
from pathlib import Path

import numpy as np

from .build import AXIS_NAMES, QUANTITIES, TableError, file_name, read_table

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
ZERO_CELSIUS = 273.15
TOLERANCE = 1e-9

# Quantities that scale with the finger count
EXTENSIVE = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cdd", "css", "cjd", "cjs")

# Slope factor and log specific current, held along VGS as two more columns of the grid
CURVE = ("n", "log_specific")
CHANNEL = ("id", "gm", "gds", "gmb", "cgg", "css", "cdd", "cjs", "cjd")

# ID goes nearly as VDS in the cells under 50 mV, so they are interpolated in log VDS. A linear
# step from 10 to 25 mV reads ID about 10 % low in the middle of the cell.
LOG_VDS_UP_TO = 0.05

# Points per block of the interpolation, so that its corner rows stay in the cache
BLOCK = 4096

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


class Grid:
    """Multilinear interpolation on a rectangular grid of rows of values.

    Every cell corner is a fixed offset from the cell's first row in the flat array, so a block of
    points costs one gather of its corner rows and one product with the corner weights.
    """

    def __init__(self, axes, values):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.spacing = [np.diff(axis) for axis in self.axes]
        shape = values.shape[:len(self.axes)]
        self.values = np.ascontiguousarray(values.reshape(int(np.prod(shape)), -1))
        self.strides = [int(np.prod(shape[index + 1:])) for index in range(len(shape))]
        corners = np.array(list(itertools.product((0, 1), repeat=len(shape))))
        self.offsets = corners @ np.array(self.strides)

    def __call__(self, points):
        """Values at points given as one flat array per axis, each inside its axis."""
        count = len(points[0])
        result = np.empty((count, self.values.shape[1]))
        for start in range(0, count, BLOCK):
            part = slice(start, start + BLOCK)
            base = 0
            weights = np.ones((len(points[0][part]), 1))
            for axis, spacing, stride, values in zip(self.axes, self.spacing, self.strides, points):
                value = values[part]
                index = np.searchsorted(axis, value) - 1
                np.clip(index, 0, len(axis) - 2, out=index)
                fraction = (value - axis[index]) / spacing[index]
                base = base + index * stride
                pair = np.stack((1 - fraction, fraction), axis=1)
                weights = (weights[:, :, None] * pair[:, None, :]).reshape(len(value), -1)
            corners = np.take(self.values, base[:, None] + self.offsets, axis=0)
            result[part] = np.matmul(weights[:, None, :], corners)[:, 0, :]
        return result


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
        vds = self.axes["vds_v"]
        self.log_vds = vds[vds <= LOG_VDS_UP_TO + TOLERANCE]

        # ID and capacitances go as their log, conductances as their ratio to ID, all in log L
        grid = (np.log(self.axes["length_um"]),) + tuple(self.axes[name] for name in AXIS_NAMES[1:])
        self.slope, log_specific = self.ekv(arrays)
        columns = [self.stored(quantity, arrays) for quantity in QUANTITIES]
        columns += [np.broadcast_to(curve[:, None], arrays["id"].shape)
                    for curve in (self.slope, log_specific)]
        self.columns = QUANTITIES + CURVE
        self.grid = Grid(grid, np.stack(columns, axis=-1))
        self.channel_grid = Grid(grid, np.stack([columns[QUANTITIES.index(quantity)]
                                                 for quantity in CHANNEL], axis=-1))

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
    def outside(self, name, values, low=None):
        axis = self.axes[name]
        low = axis[0] if low is None else low
        return (values < low - TOLERANCE) | (values > axis[-1] + TOLERANCE) | ~np.isfinite(values)

    def refuse(self, name, label, value, note=""):
        axis, unit = self.axes[name], AXIS_UNITS[name]
        raise TableError(f"{label} = {value:g} {unit}{note} is outside the table's {name} axis, "
                         f"{axis[0]:g} to {axis[-1]:g} {unit} "
                         f"({self.device}, {self.corner}, {self.temperature} C)")

    def check_axis(self, name, values):
        outside = self.outside(name, values)
        if np.any(outside):
            self.refuse(name, AXIS_LABELS[name], values[outside].flat[0])
        return np.clip(values, self.axes[name][0], self.axes[name][-1])

    def check_fingers(self, fingers, finger_width):
        if abs(finger_width - self.finger_width) > TOLERANCE:
            raise TableError(f"finger width {finger_width} um is not the table's "
                             f"{self.finger_width} um")
        fingers = np.asarray(fingers)
        if fingers.dtype.kind not in "iu" or np.any(fingers < 1):
            raise TableError(f"fingers must be whole numbers of 1 or more, not {fingers}")
        return fingers

    def vds_coordinate(self, vds):
        """VDS on the table's axis, warped so that the cells under 50 mV are linear in log VDS."""
        if len(self.log_vds) < 2:
            return vds
        low = vds < self.log_vds[-1]
        if not np.any(low):
            return vds
        warped = vds.copy()
        warped[low] = np.interp(np.log(vds[low]), np.log(self.log_vds), self.log_vds)
        return warped

    def points(self, length, vgs, vds, vsb):
        """Flat checked axis values with log L, and the broadcast shape."""
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                       for value in (length, vgs, vds, vsb)))
        checked = [self.check_axis(name, value).reshape(-1)
                   for name, value in zip(AXIS_NAMES, arrays)]
        checked[0] = np.log(checked[0])
        checked[2] = self.vds_coordinate(checked[2])
        return checked, arrays[0].shape

    def decode(self, interpolated, columns, scale):
        """Interpolated columns back to SI values of the scaled device."""
        values = {}
        for column, quantity in enumerate(columns):
            value = interpolated[:, column]
            if quantity in CONDUCTANCES:
                values[quantity] = value
            elif quantity in EXTENSIVE:
                values[quantity] = np.exp(value) * scale
            else:
                values[quantity] = value
        for quantity in CONDUCTANCES:
            values[quantity] = values[quantity] * values["id"]
        return values

    # lookup
    def at(self, length, vgs, vds, vsb=0.0, fingers=4, finger_width=2.0):
        """Quantities of a device of that many fingers, in SI units; ID/W in A/um."""
        fingers = self.check_fingers(fingers, finger_width)
        points, shape = self.points(length, vgs, vds, vsb)
        scale = np.broadcast_to(fingers / self.fingers, shape).reshape(-1)
        values = self.decode(self.grid(points), self.columns, scale)

        # derived
        specific = np.exp(values.pop("log_specific")) * scale
        values["gm_id"] = values["gm"] / values["id"]
        values["gm_gds"] = values["gm"] / values["gds"]
        values["ft"] = values["gm"] / (2 * np.pi * values["cgg"])
        values["id_w"] = values["id"] / (scale * self.fingers * finger_width)
        values["ic"] = values["id"] / specific
        return {name: value.reshape(shape) for name, value in values.items()}

    def channel(self, length, vgs, vds, vsb=0.0, fingers=4, finger_width=2.0):
        """ID, conductances and node capacitances for VDS of either sign.

        The terminals are taken as given, so ID flows into the drain and is negative for a
        negative VDS, gm, gds and gmb are dID/dVG, dID/dVD and dID/dVB, and css and cdd are the
        total capacitances of the source and drain nodes, of which cjs and cjd are the junctions.
        """
        fingers = self.check_fingers(fingers, finger_width)
        arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                       for value in (length, vgs, vds, vsb)))
        shape = arrays[0].shape
        length, vgs, vds, vsb = (value.reshape(-1) for value in arrays)
        scale = np.broadcast_to(fingers / self.fingers, shape).reshape(-1)

        # drain and source swapped where VDS is negative
        negative = vds < 0
        gate = np.where(negative, vgs - vds, vgs)
        magnitude = np.abs(vds)
        bulk = np.where(negative, vsb + vds, vsb)
        checks = (("length_um", length, "L", "L", None), ("vds_v", magnitude, "VDS", "VDS", 0.0),
                  ("vgs_v", gate, "VGS", "VGD", None), ("vsb_v", bulk, "VSB", "VDB", None))
        for name, values, label, swapped, low in checks:
            outside = self.outside(name, values, low)
            if np.any(outside):
                first = int(np.flatnonzero(outside)[0])
                note = ""
                if negative[first] and label != swapped:
                    label, note = swapped, f" of a device reversed at VDS = {vds[first]:g} V"
                shown = vds[first] if name == "vds_v" else values[first]
                self.refuse(name, label, shown, note)
        lowest = self.axes["vds_v"][0]
        points = [np.log(np.clip(length, *self.axes["length_um"][[0, -1]])),
                  np.clip(gate, *self.axes["vgs_v"][[0, -1]]),
                  self.vds_coordinate(np.clip(magnitude, lowest, self.axes["vds_v"][-1])),
                  np.clip(bulk, *self.axes["vsb_v"][[0, -1]])]
        own = self.decode(self.channel_grid(points), CHANNEL, scale)

        # Under the first VDS point the current follows the weak-inversion law
        # ID(VDS) = ID(lowest) (1 - exp(-VDS/UT)) / (1 - exp(-lowest/UT)), which goes through zero
        # at VDS = 0 and meets the table at the first point. gm and gmb scale with it, and gds is
        # its derivative, so that both sides of VDS = 0 give the same gds.
        thermal = self.thermal_voltage
        below = magnitude < lowest
        norm = -np.expm1(-lowest / thermal)
        share = np.where(below, -np.expm1(-magnitude / thermal) / norm, 1.0)
        slope = np.exp(-magnitude / thermal) / (thermal * norm)
        current = own["id"] * share
        gm, gmb = own["gm"] * share, own["gmb"] * share
        gds = np.where(below, own["id"] * slope, own["gds"])

        # back to the terminals as given
        sign = np.where(negative, -1.0, 1.0)
        values = {"id": sign * current, "gm": sign * gm,
                  "gds": np.where(negative, gm + gds + gmb, gds), "gmb": sign * gmb,
                  "cgg": own["cgg"],
                  "css": np.where(negative, own["cdd"], own["css"]),
                  "cdd": np.where(negative, own["css"], own["cdd"]),
                  "cjs": np.where(negative, own["cjd"], own["cjs"]),
                  "cjd": np.where(negative, own["cjs"], own["cjd"])}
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
