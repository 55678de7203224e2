import math
import time
from pathlib import Path

import numpy as np
import pandas as pd

from . import sweep

DEFAULT_FOLDER = Path("build/tables")
DEFAULT_RUNS = Path("build/sweep")
I0_FILE = "i0.parquet"
I0_KEYS = ["device", "corner", "temp", "l", "vsb"]
STORED = [name for name in sweep.COLUMNS if name not in sweep.AXES]
DERIVED = ("gm_id", "id_w", "gm_gds", "va", "ft", "ic")


class TableError(RuntimeError):
    pass


# TECHNOLOGY CURRENT

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# In the EKV interpolation gm/ID falls to 1 / (0.5 + sqrt(0.25 + IC)) of its weak-inversion value,
# which is 0.618 at IC = 1.
IC_ONE_RATIO = 1 / (0.5 + math.sqrt(1.25))

# Drain voltage of the extraction, in saturation up to IC of about 10 at every swept L
EXTRACTION_VDS = 0.5

# Followed down from strong inversion, gm/ID has reached its plateau where it rises by less than
# PLATEAU_RISE per 10 mV step, or where its rise per step stops falling below SHOULDER_RISE
PLATEAU_RISE = 1e-3
SHOULDER_RISE = 1e-2


class ExtractionError(ValueError):
    pass


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def plateau_index(ratio):
    """Index of the weak-inversion plateau of a gm/ID curve over rising VGS.

    The curve is followed from its highest VGS downwards, past the step where gm/ID rises fastest
    (moderate inversion), to the first step that rises by less than PLATEAU_RISE, or by less than
    SHOULDER_RISE and no less than the step after it. The kit's pfet_01v8 has a second, higher plateau far below moderate inversion
    (30.7 /V against 17.4 /V at L = 1 um, tt, 27 C), and its global peak would put IC = 1 about
    two decades of current too low.
    """
    ratio = np.asarray(ratio, dtype=float)
    rises = (ratio[:-1] / ratio[1:] - 1)[::-1]  # step j goes from index n-1-j to n-2-j
    last = len(ratio) - 1
    for step in range(int(np.argmax(rises)), len(rises)):
        shoulder = step + 1 < len(rises) and rises[step + 1] >= rises[step] and rises[step] < SHOULDER_RISE
        if rises[step] < PLATEAU_RISE or shoulder:
            return last - step
    return 0


def technology_current(vgs, current, gm, width, length, temp):
    """n0 and I0 = 2 n0 mu0 Cox' UT^2 from one gm/ID curve in saturation.

    n0 comes from the weak-inversion plateau of gm/ID next to moderate inversion, and I0 is the current
    per square at which gm/ID has fallen to 0.618 of the plateau.
    """
    vgs, current, gm = (np.asarray(values, dtype=float) for values in (vgs, current, gm))
    if not (len(vgs) == len(current) == len(gm)) or len(vgs) < 3:
        raise ExtractionError("the gm/ID curve needs at least three points of equal length")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(gm))):
        raise ExtractionError("the gm/ID curve holds a value that is not finite")
    if np.any(current <= 0) or np.any(np.diff(vgs) <= 0):
        raise ExtractionError("the curve needs a positive current and rising VGS")
    if width <= 0 or length <= 0:
        raise ExtractionError(f"W = {width} and L = {length} must be positive")

    ratio = gm / current
    peak_index = plateau_index(ratio)
    peak = ratio[peak_index]
    target = IC_ONE_RATIO * peak
    below = np.nonzero(ratio[peak_index:] < target)[0]
    if len(below) == 0:
        raise ExtractionError("gm/ID has no plateau below 0.618 of which it falls, so the curve does not reach IC = 1")

    # log ID is interpolated linearly in gm/ID between the two points around the crossing
    after = peak_index + below[0]
    before = after - 1
    fraction = (ratio[before] - target) / (ratio[before] - ratio[after])
    log_current = math.log(current[before]) + fraction * (math.log(current[after]) - math.log(current[before]))

    n0 = 1 / (thermal_voltage(temp) * peak)
    i0 = math.exp(log_current) / (width / length)
    return n0, i0


def extract(points, finger_width):
    """n0 and I0 per device, corner, temperature, L and VSB of a device table at EXTRACTION_VDS."""
    rows = []
    saturated = points[np.isclose(points["vds"], EXTRACTION_VDS)]
    if saturated.empty:
        raise ExtractionError(f"the table has no points at VDS = {EXTRACTION_VDS} V")
    for key, curve in saturated.groupby(["device", "corner", "temp", "l", "vsb"], sort=True):
        device, corner, temp, length, vsb = key
        curve = curve.sort_values("vgs")
        try:
            n0, i0 = technology_current(curve["vgs"], curve["id"], curve["gm"],
                                        finger_width[device], length, temp)
        except ExtractionError as error:
            raise ExtractionError(f"{device} {corner} {temp:g} C L={length:g} VSB={vsb:g}: {error}") from None
        rows.append({"device": device, "corner": corner, "temp": temp, "l": length, "vsb": vsb,
                     "n0": n0, "i0": i0})
    return pd.DataFrame(rows)


def inversion_coefficient(current, i0, width, length):
    return current / (i0 * width / length)


def table_file(folder, device):
    return Path(folder) / f"{device}.parquet"


# BUILD

def build(folder=DEFAULT_FOLDER, runs=DEFAULT_RUNS, devices=sweep.DEVICES, corners=sweep.CORNERS,
          temps=sweep.TEMPERATURES, lengths=sweep.LENGTHS, jobs=None, kit=None, progress=True):
    """Sweep, extract I0 and store one file per device and one of I0; returns the seconds taken."""
    start = time.monotonic()
    decks = sweep.plan(devices, corners, temps, lengths)
    points = sweep.run(decks, runs, jobs=jobs, kit=kit, progress=progress)
    technology = extract(points, sweep.FINGER_WIDTH)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for device, frame in points.groupby("device", sort=False):
        frame.to_parquet(table_file(folder, device), index=False, compression="zstd")
    technology.to_parquet(folder / I0_FILE, index=False, compression="zstd")
    return len(decks), time.monotonic() - start


# LOAD

def read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing (run make tables)")
    try:
        return pd.read_parquet(path)
    except Exception as error:
        raise TableError(f"table {path} cannot be read: {error}") from None


def check_numbers(frame, names, path):
    for name in names:
        if name not in frame.columns:
            raise TableError(f"{path}: column {name} is missing")
        if not pd.api.types.is_numeric_dtype(frame[name]):
            raise TableError(f"{path}: column {name} is not numeric")
        if not np.all(np.isfinite(frame[name].to_numpy(dtype=float))):
            raise TableError(f"{path}: column {name} holds a value that is not finite")


def check_points(frame, device, path):
    """Every stored corner, temperature and L must hold the whole VDS, VSB and VGS grid."""
    missing = [name for name in sweep.COLUMNS if name not in frame.columns]
    if missing:
        raise TableError(f"{path}: columns {' '.join(missing)} are missing")
    check_numbers(frame, ["temp", "l", "vds", "vsb", "vgs", *STORED], path)
    if frame.empty:
        raise TableError(f"{path}: the table is empty")
    devices = list(frame["device"].unique())
    if devices != [device]:
        raise TableError(f"{path}: holds devices {devices}, expected {device}")

    for name, grid in (("vds", sweep.VDS), ("vsb", sweep.VSB), ("vgs", sweep.VGS)):
        values = np.unique(frame[name].to_numpy())
        if len(values) != len(grid) or not np.allclose(values, grid, rtol=0, atol=1e-9):
            raise TableError(f"{path}: the {name} points are not the swept grid")
    if frame.duplicated(subset=list(sweep.AXES)).any():
        raise TableError(f"{path}: a point is stored twice")

    size = len(sweep.VDS) * len(sweep.VSB) * len(sweep.VGS)
    counts = frame.groupby(["corner", "temp", "l"]).size()
    short = counts[counts != size]
    if len(short):
        corner, temp, length = short.index[0]
        raise TableError(f"{path}: {corner} {temp:g} C L={length:g} holds {short.iloc[0]} points of {size}")

    lengths = frame.groupby(["corner", "temp"])["l"].unique().map(lambda values: tuple(sorted(values)))
    if lengths.nunique() != 1:
        raise TableError(f"{path}: the corners and temperatures hold different sets of L")


def derive(frame, technology, device):
    width = sweep.FINGER_WIDTH[device]
    frame = frame.merge(technology[I0_KEYS + ["n0", "i0"]], on=I0_KEYS, how="left", validate="many_to_one")
    if frame["i0"].isna().any():
        row = frame[frame["i0"].isna()].iloc[0]
        raise TableError(f"no I0 for {device} {row['corner']} {row['temp']:g} C L={row['l']:g} VSB={row['vsb']:g}")

    frame["gm_id"] = frame["gm"] / frame["id"]
    frame["id_w"] = frame["id"] / width  # A/um
    frame["gm_gds"] = frame["gm"] / frame["gds"]
    frame["va"] = frame["id"] / frame["gds"]
    frame["ft"] = frame["gm"] / (2 * math.pi * frame["cgg"])
    frame["ic"] = inversion_coefficient(frame["id"], frame["i0"], width, frame["l"])
    return frame


def load(device, folder=DEFAULT_FOLDER):
    """One device's points with the derived columns; a missing, short or garbled file fails."""
    if device not in sweep.FINGER_WIDTH:
        raise TableError(f"unknown device {device!r}, the tables hold {', '.join(sweep.DEVICES)}")
    path = table_file(folder, device)
    frame = read(path)
    check_points(frame, device, path)

    return derive(frame, read_technology(folder), device)


def read_technology(folder):
    """The n0 and I0 file of a table folder; a missing, garbled or doubled entry fails."""
    path = Path(folder) / I0_FILE
    technology = read(path)
    missing = [name for name in [*I0_KEYS, "n0", "i0"] if name not in technology.columns]
    if missing:
        raise TableError(f"{path}: columns {' '.join(missing)} are missing")
    check_numbers(technology, ["temp", "l", "vsb", "n0", "i0"], path)
    if technology.empty:
        raise TableError(f"{path}: the table is empty")
    if (technology[["n0", "i0", "l"]] <= 0).any().any():
        raise TableError(f"{path}: n0, I0 and L must be positive")
    if technology.duplicated(subset=I0_KEYS).any():
        raise TableError(f"{path}: a key is stored twice")
    return technology
