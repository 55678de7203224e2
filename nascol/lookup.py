import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator, RegularGridInterpolator

from . import sweep, tables

BY = ("vgs", "gm_id", "ic", "id_w")
LINEAR = ("vgs", "vth", "vdsat")  # interpolated as they are; every other quantity by its logarithm
QUANTITIES = ("vgs", *tables.STORED, *tables.DERIVED)
UNITS = {"l": " um", "vds": " V", "vsb": " V", "vgs": " V", "temp": " C", "gm_id": " 1/V", "id_w": " A/um", "ic": ""}
SLACK = 1e-9


class LookupRangeError(ValueError):
    pass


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

    def frame(self, device):
        if device not in self._frames:
            frame = tables.load(device, self.folder)
            self._frames[device] = frame
            self._parts[device] = {key: part.sort_values(["l", "vds", "vsb", "vgs"])
                                   for key, part in frame.groupby(["corner", "temp"], sort=False)}
        return self._frames[device]

    def grid(self, device, corner, temp):
        """Log L, VDS and VSB axes and one interpolator over them for every quantity at once."""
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
            axes = (np.log(lengths), np.array(sweep.VDS), np.array(sweep.VSB))
            interpolator = RegularGridInterpolator(axes, values, method="linear", bounds_error=True)
            self._grids[key] = (lengths, interpolator)
        return self._grids[key]

    def curve(self, device, corner, temp, l, vds, vsb):
        """Every quantity against VGS at one L, VDS and VSB, interpolated between the swept points."""
        lengths, interpolator = self.grid(device, corner, temp)
        check_range("l", l, lengths[0], lengths[-1])
        check_range("vds", vds, sweep.VDS[0], sweep.VDS[-1])
        check_range("vsb", vsb, sweep.VSB[0], sweep.VSB[-1])
        point = (
            float(np.clip(math.log(l), math.log(lengths[0]), math.log(lengths[-1]))),
            float(np.clip(vds, sweep.VDS[0], sweep.VDS[-1])),
            float(np.clip(vsb, sweep.VSB[0], sweep.VSB[-1])),
        )
        values = interpolator([point])[0]
        curve = {}
        for index, name in enumerate(QUANTITIES):
            curve[name] = values[index] if name in LINEAR else np.exp(values[index])
        return curve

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
        curve = self.curve(device, corner, temp, l, vds, vsb)

        # Only the branch next to strong inversion is used, where ID/W and IC rise and gm/ID falls
        # monotonically; the kit's pfet_01v8 has a second gm/ID plateau far below moderate inversion.
        if axis == "vgs":
            start, x = 0, curve["vgs"]
        else:
            along = -curve["gm_id"] if axis == "gm_id" else np.log(curve[axis])
            flat = np.nonzero(np.diff(along) <= 0)[0]
            start = int(flat[-1]) + 1 if len(flat) else 0
            x = curve["gm_id"][start:][::-1] if axis == "gm_id" else along[start:]
        if len(x) < 2 or np.any(np.diff(x) <= 0):
            raise tables.TableError(f"{device} {corner} {temp:g} C: {axis} is not monotonic over the sweep")

        low, high = (math.exp(x[0]), math.exp(x[-1])) if axis in ("ic", "id_w") else (x[0], x[-1])
        check_range(axis, value, low, high)
        position = math.log(value) if axis in ("ic", "id_w") else value
        position = float(np.clip(position, x[0], x[-1]))

        # A PCHIP piece depends only on the two points either side of its interval, so a window of six
        # points gives the same value as the whole curve at a small fraction of the cost.
        index = int(np.clip(np.searchsorted(x, position) - 1, 0, len(x) - 2))
        window = slice(max(0, index - 2), min(len(x), index + 4))
        values = {}
        for quantity in quantities:
            y = curve[quantity][start:]
            if axis == "gm_id":
                y = y[::-1]
            y = y[window]
            if quantity in LINEAR:
                values[quantity] = float(PchipInterpolator(x[window], y)(position))
            else:
                values[quantity] = float(np.exp(PchipInterpolator(x[window], np.log(y))(position)))
        return values

    def worst(self, quantity, device, corners, temps, l, vds, vsb, sense, **by):
        """The least (sense min) or greatest (sense max) value over a set of corners and temperatures."""
        readings = [(corner, temp, self.lookup(quantity, device, corner, temp, l, vds, vsb, **by))
                    for corner in corners for temp in temps]
        return pick_worst(readings, sense)
