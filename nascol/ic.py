import math
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from . import lookup, sweep, tables
from .tables import EXTRACTION_VDS, inversion_coefficient, thermal_voltage

# DESIGN SIDE

WEAK_LIMIT = 0.1  # weak below, moderate from here up to and including STRONG_LIMIT
STRONG_LIMIT = 10.0

# Comparison of the EKV estimates with the tables
COMPARED_DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")
COMPARED_LENGTHS = (1.0, 0.25)
COMPARED_COEFFICIENTS = (0.01, 0.03, 0.1, 0.3, 1, 3, 10, 30)
COMPARED_CORNER = "tt"
COMPARED_TEMP = 27


def positive(name, value):
    values = np.asarray(value, dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError(f"{name} = {value!r} must be positive and finite")
    return value


class Technology:
    """n0 and I0 from the i0 file of a table folder, at any point inside its swept L and VSB.

    Between swept points both are interpolated linearly against log L and against VSB, as the
    lookup does with L, and a swept point returns the stored value.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self._frame = None
        self._grids = {}

    def frame(self):
        if self._frame is None:
            self._frame = tables.read_technology(self.folder)
        return self._frame

    def grid(self, device, corner, temp):
        if device not in sweep.FINGER_WIDTH:
            raise tables.TableError(f"unknown device {device!r}, the tables hold {', '.join(sweep.DEVICES)}")
        frame = self.frame()
        path = self.folder / tables.I0_FILE
        part = frame[frame["device"] == device]
        if part.empty:
            raise lookup.LookupRangeError(f"{path} holds no I0 for {device}")
        corners = sorted(part["corner"].unique())
        if corner not in corners:
            raise lookup.LookupRangeError(f"corner {corner!r} is not in {path} for {device}, which holds {', '.join(corners)}")
        part = part[part["corner"] == corner]
        temps = sorted(part["temp"].unique())
        matches = [value for value in temps if abs(value - temp) < 1e-9]
        if not matches:
            listed = ", ".join(f"{value:g}" for value in temps)
            raise lookup.LookupRangeError(f"temp = {temp:g} C is not a swept temperature of {device} in {path} ({listed} C)")

        key = (device, corner, matches[0])
        if key not in self._grids:
            part = part[part["temp"] == matches[0]].sort_values(["l", "vsb"])
            lengths = np.unique(part["l"].to_numpy())
            biases = np.unique(part["vsb"].to_numpy())
            if len(part) != len(lengths) * len(biases) or len(lengths) < 2 or len(biases) < 2:
                raise tables.TableError(f"{path}: {device} {corner} {temp:g} C does not hold a full grid of L and VSB")
            shape = (len(lengths), len(biases))
            values = np.stack([part["n0"].to_numpy(dtype=float).reshape(shape),
                               part["i0"].to_numpy(dtype=float).reshape(shape)], axis=2)
            interpolator = RegularGridInterpolator((np.log(lengths), biases), values, method="linear", bounds_error=True)
            self._grids[key] = (lengths, biases, interpolator)
        return self._grids[key]

    def at(self, device, corner, temp, l, vsb):
        """(n0, I0) with I0 in A per square; a point outside the swept L or VSB is refused."""
        lengths, biases, interpolator = self.grid(device, corner, temp)
        lookup.check_range("l", l, lengths[0], lengths[-1])
        lookup.check_range("vsb", vsb, biases[0], biases[-1])
        point = (float(np.clip(math.log(l), math.log(lengths[0]), math.log(lengths[-1]))),
                 float(np.clip(vsb, biases[0], biases[-1])))
        n0, i0 = interpolator([point])[0]
        return float(n0), float(i0)


def coefficient_from_current(current, aspect, i0):
    """IC = ID / (I0 W/L)."""
    positive("ID", current)
    positive("W/L", aspect)
    positive("I0", i0)
    return inversion_coefficient(current, i0, aspect, 1.0)


def aspect_from_coefficient(coefficient, current, i0):
    """W/L = ID / (I0 IC)."""
    positive("IC", coefficient)
    positive("ID", current)
    positive("I0", i0)
    return current / (i0 * coefficient)


def region(coefficient):
    """weak below IC 0.1, moderate from 0.1 to 10 with both ends included, strong above 10."""
    positive("IC", coefficient)
    if coefficient < WEAK_LIMIT:
        return "weak"
    if coefficient <= STRONG_LIMIT:
        return "moderate"
    return "strong"


def ekv_gm_id(coefficient, n0, temp):
    """gm/ID = 1 / (n0 UT (0.5 + sqrt(0.25 + IC))), in 1/V."""
    positive("IC", coefficient)
    positive("n0", n0)
    return 1 / (n0 * thermal_voltage(temp) * (0.5 + np.sqrt(0.25 + np.asarray(coefficient, dtype=float))))


def ekv_vdsat(coefficient, temp):
    """VDSsat = 2 UT sqrt(IC + 0.25) + 3 UT, in V: Binkley's moderate-inversion estimate."""
    positive("IC", coefficient)
    thermal = thermal_voltage(temp)
    return 2 * thermal * np.sqrt(np.asarray(coefficient, dtype=float) + 0.25) + 3 * thermal


# ESTIMATES AGAINST THE TABLES

def compare(folder, devices=COMPARED_DEVICES, lengths=COMPARED_LENGTHS, coefficients=COMPARED_COEFFICIENTS,
            corner=COMPARED_CORNER, temp=COMPARED_TEMP, vds=EXTRACTION_VDS, vsb=0.0):
    """Rows of table gm/ID and vdsat against the EKV estimates at each IC.

    An IC off the lookup's branch next to strong inversion gives a row with NaN table values and
    the reason in its note column, rather than being left out.
    """
    table = lookup.Tables(folder)
    technology = Technology(folder)
    rows = []
    for device in devices:
        for length in lengths:
            n0, i0 = technology.at(device, corner, temp, length, vsb)
            for coefficient in coefficients:
                try:
                    gm_id = table.lookup("gm_id", device, corner, temp, length, vds, vsb, ic=coefficient)
                    vdsat = table.lookup("vdsat", device, corner, temp, length, vds, vsb, ic=coefficient)
                    note = ""
                except lookup.LookupRangeError as error:
                    gm_id = vdsat = math.nan
                    note = str(error)
                estimate = float(ekv_gm_id(coefficient, n0, temp))
                saturation = float(ekv_vdsat(coefficient, temp))
                rows.append({"device": device, "l": length, "n0": n0, "i0": i0, "ic": coefficient,
                             "gm_id": gm_id, "ekv_gm_id": estimate, "ratio": estimate / gm_id,
                             "vdsat": vdsat, "ekv_vdsat": saturation, "difference": saturation - vdsat,
                             "note": note})
    return pd.DataFrame(rows)


def markdown(rows):
    lines = [
        "| device | L (um) | IC | gm/ID table (1/V) | gm/ID EKV (1/V) | EKV / table | vdsat table (mV) | VDSsat EKV (mV) | EKV - table (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows.itertuples():
        if row.note:
            lines.append(f"| {row.device} | {row.l:g} | {row.ic:g} | out of range | {row.ekv_gm_id:.2f} | | "
                         f"out of range | {1e3 * row.ekv_vdsat:.0f} | |")
            continue
        lines.append(f"| {row.device} | {row.l:g} | {row.ic:g} | {row.gm_id:.2f} | {row.ekv_gm_id:.2f} | {row.ratio:.2f} | "
                     f"{1e3 * row.vdsat:.0f} | {1e3 * row.ekv_vdsat:.0f} | {1e3 * row.difference:+.0f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="python3 -m nascol.ic",
                                     description="EKV gm/ID and VDSsat against the device tables over IC")
    parser.add_argument("--tables", default=str(tables.DEFAULT_FOLDER))
    parser.add_argument("--devices", type=lambda text: text.split(","), default=list(COMPARED_DEVICES))
    parser.add_argument("--lengths", type=lambda text: [float(value) for value in text.split(",")],
                        default=list(COMPARED_LENGTHS), help="um")
    parser.add_argument("--coefficients", type=lambda text: [float(value) for value in text.split(",")],
                        default=list(COMPARED_COEFFICIENTS))
    args = parser.parse_args(argv)
    try:
        rows = compare(args.tables, args.devices, args.lengths, args.coefficients)
    except (tables.TableError, lookup.LookupRangeError) as error:
        print(f"nascol.ic: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(rows))
    for row in rows[rows["note"] != ""].itertuples():
        print(f"{row.device} L={row.l:g} IC={row.ic:g}: {row.note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
