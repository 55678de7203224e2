import math
import time
from pathlib import Path

import numpy as np
import pandas as pd

from . import ic, sweep

DEFAULT_FOLDER = Path("build/tables")
DEFAULT_RUNS = Path("build/sweep")
I0_FILE = "i0.parquet"
I0_KEYS = ["device", "corner", "temp", "l", "vsb"]
STORED = [name for name in sweep.COLUMNS if name not in sweep.AXES]
DERIVED = ("gm_id", "id_w", "gm_gds", "va", "ft", "ic")


class TableError(RuntimeError):
    pass


def table_file(folder, device):
    return Path(folder) / f"{device}.parquet"


# BUILD

def build(folder=DEFAULT_FOLDER, runs=DEFAULT_RUNS, devices=sweep.DEVICES, corners=sweep.CORNERS,
          temps=sweep.TEMPERATURES, lengths=sweep.LENGTHS, jobs=None, kit=None, progress=True):
    """Sweep, extract I0 and store one file per device and one of I0; returns the seconds taken."""
    start = time.monotonic()
    decks = sweep.plan(devices, corners, temps, lengths)
    points = sweep.run(decks, runs, jobs=jobs, kit=kit, progress=progress)
    technology = ic.extract(points, sweep.FINGER_WIDTH)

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
    frame["ic"] = ic.inversion_coefficient(frame["id"], frame["i0"], width, frame["l"])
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
