import math
from dataclasses import dataclass

import numpy as np

from . import sweep, tables

BY = ("vgs", "gm_id", "ic", "id_w")
LINEAR = ("vgs", "vth", "vdsat")  # interpolated as they are; every other quantity by its logarithm
QUANTITIES = ("vgs", *tables.STORED, *tables.DERIVED)
INDEX = {name: index for index, name in enumerate(QUANTITIES)}
UNITS = {"l": " um", "vds": " V", "vsb": " V", "vgs": " V", "temp": " C", "gm_id": " 1/V", "id_w": " A/um", "ic": ""}
SLACK = 1e-9
VDS_AXIS = np.array(sweep.VDS)
VSB_AXIS = np.array(sweep.VSB)


class LookupRangeError(ValueError):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: np.ndarray
    log_lengths: np.ndarray
    values: np.ndarray  # L, VDS, VSB, quantity, VGS; logarithms but for LINEAR
    slopes: np.ndarray  # PCHIP slope of values along VDS at the swept VDS points


@dataclass(frozen=True)
class Worst:
    value: float
    corner: str
    temp: float


def check_range(axis, value, low, high):
    """Refuse a value outside [low, high]; ID/W and IC are compared by their logarithms."""
    unit = UNITS.get(axis, "")
    if axis in ("ic", "id_w"):
        inside = value > 0 and math.log(low) - SLACK <= math.log(value) <= math.log(high) + SLACK
    else:
        slack = SLACK * max(high - low, 1e-12)
        inside = math.isfinite(value) and low - slack <= value <= high + slack
    if not inside:
        raise LookupRangeError(f"{axis} = {value:g}{unit} is outside the swept range {low:g}{unit} to {high:g}{unit}")


def bracket(axis, value):
    """Index of the interval of a rising axis that holds value, and the fraction of the way across it."""
    index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    fraction = float((value - axis[index]) / (axis[index + 1] - axis[index]))
    return index, min(max(fraction, 0.0), 1.0)


def edge_slope(h0, h1, m0, m1):
    """End slope of a PCHIP: the three-point estimate, kept to the sense of the first secant and to 3 times it."""
    slope = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    slope = np.where(np.sign(slope) != np.sign(m0), 0.0, slope)
    return np.where((np.sign(m0) != np.sign(m1)) & (np.abs(slope) > 3 * np.abs(m0)), 3 * m0, slope)


def pchip_slopes(x, y):
    """PCHIP slopes (Fritsch and Carlson, weighted harmonic mean) of y along its first axis at every x."""
    steps = np.diff(x).reshape((-1,) + (1,) * (y.ndim - 1))
    secants = np.diff(y, axis=0) / steps
    slopes = np.empty_like(y, dtype=float)
    if len(x) == 2:
        slopes[:] = secants[0]
        return slopes
    right, left = 2 * steps[1:] + steps[:-1], steps[1:] + 2 * steps[:-1]
    same = (np.sign(secants[:-1]) == np.sign(secants[1:])) & (secants[:-1] != 0) & (secants[1:] != 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (right + left) / (right / secants[:-1] + left / secants[1:])
    slopes[1:-1] = np.where(same, mean, 0.0)
    slopes[0] = edge_slope(steps[0], steps[1], secants[0], secants[1])
    slopes[-1] = edge_slope(steps[-1], steps[-2], secants[-1], secants[-2])
    return slopes


def hermite(x0, x1, y0, y1, slope0, slope1, position):
    step = x1 - x0
    t = (position - x0) / step
    return ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * step * slope0
            + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * step * slope1)


def slope_at(x, y, point):
    """The PCHIP slope of pchip_slopes(x, y) at one point, from the secants next to it alone."""
    count = len(x)
    if count == 2:
        return (y[1] - y[0]) / (x[1] - x[0])
    if point == 0:
        step0, step1 = x[1] - x[0], x[2] - x[1]
        return edge_slope(step0, step1, (y[1] - y[0]) / step0, (y[2] - y[1]) / step1)
    if point == count - 1:
        step0, step1 = x[-1] - x[-2], x[-2] - x[-3]
        return edge_slope(step0, step1, (y[-1] - y[-2]) / step0, (y[-2] - y[-3]) / step1)
    before, after = x[point] - x[point - 1], x[point + 1] - x[point]
    secant0, secant1 = (y[point] - y[point - 1]) / before, (y[point + 1] - y[point]) / after
    right, left = 2 * after + before, after + 2 * before
    same = (np.sign(secant0) == np.sign(secant1)) & (secant0 != 0) & (secant1 != 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (right + left) / (right / secant0 + left / secant1)
    return np.where(same, mean, 0.0)


def pchip_at(x, y, position):
    """The PCHIP of y (first axis along the rising x) at one position inside x.

    A PCHIP slope depends only on the secants either side of its point, so only the two slopes of the
    interval are worked out, each as pchip_slopes works it out over the whole axis.
    """
    index = min(max(int(np.searchsorted(x, position, side="right")) - 1, 0), len(x) - 2)
    return hermite(x[index], x[index + 1], y[index], y[index + 1], slope_at(x, y, index), slope_at(x, y, index + 1),
                   position)


def pick_worst(readings, sense):
    """The least or greatest of (corner, temp, value) readings."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be min or max, not {sense!r}")
    if not readings:
        raise ValueError("no readings to pick the worst from")
    for corner, temp, value in readings:
        if value is None or not math.isfinite(value):
            raise ValueError(f"reading {value!r} at {corner} {temp} C is not a number")
    choose = min if sense == "min" else max
    corner, temp, value = choose(readings, key=lambda reading: reading[2])
    return Worst(value, corner, temp)


class Tables:
    def __init__(self, folder=tables.DEFAULT_FOLDER):
        self.folder = folder
        self._frames = {}
        self._parts = {}
        self._grids = {}

    def forget_grids(self):
        """Drop every interpolation grid built so far; each is built again when it is next needed."""
        self._grids.clear()

    def frame(self, device):
        if device not in self._frames:
            frame = tables.load(device, self.folder)
            self._frames[device] = frame
            self._parts[device] = {key: part.sort_values(["l", "vds", "vsb", "vgs"])
                                   for key, part in frame.groupby(["corner", "temp"], sort=False)}
        return self._frames[device]

    def grid(self, device, corner, temp):
        """Log L, VDS and VSB axes, every quantity over them, and its PCHIP slope along VDS."""
        key = (device, corner, temp)
        if key in self._grids:
            return self._grids[key]
        self.frame(device)
        keys = self._parts[device]
        corners = sorted({key[0] for key in keys})
        if corner not in corners:
            raise LookupRangeError(f"corner {corner!r} is not in the {device} table, which holds {', '.join(corners)}")
        temps = sorted({key[1] for key in keys})
        matches = [value for value in temps if abs(value - temp) < 1e-9]
        if not matches:
            listed = ", ".join(f"{value:g}" for value in temps)
            raise LookupRangeError(f"temp = {temp:g} C is not a swept temperature of the {device} table ({listed} C)")

        key = (device, corner, matches[0])
        if key not in self._grids:
            part = self._parts[device][(corner, matches[0])]
            lengths = np.unique(part["l"].to_numpy())
            if len(lengths) < 2:
                raise tables.TableError(f"{device} {corner} {temp:g} C: the table holds one L, the lookup needs two")
            shape = (len(lengths), len(sweep.VDS), len(sweep.VSB), len(sweep.VGS))
            stack = []
            for name in QUANTITIES:
                values = part[name].to_numpy(dtype=float)
                if name not in LINEAR:
                    if np.any(values <= 0):
                        raise tables.TableError(f"{device} {corner} {temp:g} C: {name} is not positive everywhere")
                    values = np.log(values)
                stack.append(values.reshape(shape))
            values = np.stack(stack, axis=3)  # L, VDS, VSB, quantity, VGS
            slopes = np.moveaxis(pchip_slopes(VDS_AXIS, np.moveaxis(values, 1, 0)), 0, 1)
            self._grids[key] = Grid(lengths, np.log(lengths), values, slopes)
        self._grids[(device, corner, temp)] = self._grids[key]
        return self._grids[key]

    def stored_curve(self, device, corner, temp, l, vds, vsb, names=QUANTITIES):
        """The named quantities against VGS at one L, VDS and VSB, as stored (logarithms but for LINEAR).

        Along VDS and log L the curve is a monotone cubic (PCHIP), because gds falls by a decade within a
        few tens of millivolts at the onset of saturation and the threshold bends with L at the short end;
        along VSB it is linear.
        """
        grid = self.grid(device, corner, temp)
        check_range("l", l, grid.lengths[0], grid.lengths[-1])
        check_range("vds", vds, sweep.VDS[0], sweep.VDS[-1])
        check_range("vsb", vsb, sweep.VSB[0], sweep.VSB[-1])
        length_index, _ = bracket(grid.log_lengths, math.log(l))
        vsb_index, vsb_weight = bracket(VSB_AXIS, vsb)
        vds_index, _ = bracket(VDS_AXIS, vds)
        position = min(max(float(vds), float(VDS_AXIS[0])), float(VDS_AXIS[-1]))

        lengths = slice(max(0, length_index - 1), min(len(grid.lengths), length_index + 3))
        rows = [INDEX[name] for name in names]
        vsbs = slice(vsb_index, vsb_index + 2)
        near, far = (lengths, vds_index, vsbs), (lengths, vds_index + 1, vsbs)
        along = hermite(VDS_AXIS[vds_index], VDS_AXIS[vds_index + 1], grid.values[near][:, :, rows],
                        grid.values[far][:, :, rows], grid.slopes[near][:, :, rows], grid.slopes[far][:, :, rows],
                        position)  # L, VSB, quantity, VGS
        position = min(max(math.log(l), float(grid.log_lengths[0])), float(grid.log_lengths[-1]))
        along = pchip_at(grid.log_lengths[lengths], along, position)
        return along[0] * (1 - vsb_weight) + along[1] * vsb_weight

    def curve(self, device, corner, temp, l, vds, vsb):
        """Every quantity against VGS at one L, VDS and VSB, interpolated between the swept points."""
        stored = self.stored_curve(device, corner, temp, l, vds, vsb)
        return {name: stored[index] if name in LINEAR else np.exp(stored[index]) for index, name in enumerate(QUANTITIES)}

    def lookup(self, quantity, device, corner, temp, l, vds, vsb, **by):
        """One quantity at a device, corner, temperature, L, VDS and VSB, given one of vgs, gm_id, ic or id_w."""
        if quantity not in QUANTITIES:
            raise ValueError(f"unknown quantity {quantity!r}, expected one of {', '.join(QUANTITIES)}")
        return self.point(device, corner, temp, l, vds, vsb, quantities=(quantity,), **by)[quantity]

    def point(self, device, corner, temp, l, vds, vsb, quantities=QUANTITIES, **by):
        """Several quantities at one bias point, from one interpolated curve."""
        if len(by) != 1 or next(iter(by)) not in BY:
            raise ValueError(f"give exactly one of {', '.join(BY)}")
        axis, value = next(iter(by.items()))
        names = tuple(dict.fromkeys((axis, *quantities)))
        stored = dict(zip(names, self.stored_curve(device, corner, temp, l, vds, vsb, names)))

        # Only the branch next to strong inversion is used, where ID/W and IC rise and gm/ID falls
        # monotonically; the kit's pfet_01v8 has a second gm/ID plateau far below moderate inversion.
        if axis == "vgs":
            start, x = 0, stored["vgs"]
        else:
            along = -stored["gm_id"] if axis == "gm_id" else stored[axis]
            flat = np.nonzero(np.diff(along) <= 0)[0]
            start = int(flat[-1]) + 1 if len(flat) else 0
            x = np.exp(stored["gm_id"][start:][::-1]) if axis == "gm_id" else along[start:]
        if len(x) < 2 or np.any(np.diff(x) <= 0):
            raise tables.TableError(f"{device} {corner} {temp:g} C: {axis} is not monotonic over the sweep")

        low, high = (math.exp(x[0]), math.exp(x[-1])) if axis in ("ic", "id_w") else (x[0], x[-1])
        check_range(axis, value, low, high)
        position = math.log(value) if axis in ("ic", "id_w") else value
        position = min(max(position, float(x[0])), float(x[-1]))

        y = np.stack([stored[quantity][start:] for quantity in quantities], axis=1)
        if axis == "gm_id":
            y = y[::-1]
        found = pchip_at(x, y, position)
        return {quantity: float(found[column]) if quantity in LINEAR else float(np.exp(found[column]))
                for column, quantity in enumerate(quantities)}

    def worst(self, quantity, device, corners, temps, l, vds, vsb, sense, **by):
        """The least (sense min) or greatest (sense max) value over a set of corners and temperatures."""
        readings = [(corner, temp, self.lookup(quantity, device, corner, temp, l, vds, vsb, **by))
                    for corner in corners for temp in temps]
        return pick_worst(readings, sense)
