import json
import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from . import pdk, pvt
from .sweep import FINGER_WIDTH, LENGTHS

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "specs" / "column.toml"
LIMITS = ROOT / "signoff" / "column.limits.toml"

# unit: (dimension, power of ten against the SI unit, or against um for lengths as in the tables)
UNITS = {
    "fF": ("capacitance", -15),
    "pF": ("capacitance", -12),
    "uV": ("voltage", -6),
    "mV": ("voltage", -3),
    "V": ("voltage", 0),
    "ns": ("time", -9),
    "us": ("time", -6),
    "ms": ("time", -3),
    "nm": ("length", -3),
    "um": ("length", 0),
    "dB": ("gain", 0),
    "deg": ("angle", 0),
}
QUANTITY = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S+)\s*")

# section: {key: kind}, where a kind is "number", "count", "points" or a dimension of UNITS
KEYS = {
    "column": {
        "gain": "number",
        "load": "capacitance",
        "wiring": "capacitance",
        "step": "voltage",
        "pedestal": "voltage",
        "unit_capacitor": "capacitance",
        "cf_units": "count",
    },
    "timing": {
        "row": "time",
        "autozero": "time",
        "non_overlap": "time",
        "amplify": "time",
        "step_delay": "time",
        "refresh_cycles": "count",
        "refresh_phase": "time",
    },
    "devices": {"nfet_finger": "length", "pfet_finger": "length", "margin": "voltage"},
    "cmfb": {"cc": "capacitance", "refresh": "capacitance", "start": "voltage", "residual": "voltage",
             "speed": "number"},
    "targets": {"gain": "gain", "settling": "time", "offset": "voltage", "phase_margin_autozero": "angle"},
    "search": {
        "ic_low": "number",
        "ic_high": "number",
        "ic_points": "count",
        "pair_shortest": "length",
        "shortest": "length",
        "survivors": "count",
        "solve_limit": "count",
        "passes": "count",
        "gain_allowance": "gain",
        "grid": "points",
    },
}
MAY_BE_ZERO = {"column.wiring", "search.gain_allowance"}  # a pre-layout run leaves the wiring out
FINGERS = {"nfet_finger": "nfet_01v8", "pfet_finger": "pfet_01v8"}
REQUIRED_ROWS = ("gain", "settling", "offset", "supply_current", "phase_margin_autozero")
PEDESTAL_ERROR = 1e-6  # V
COUNT_LIMIT = 2**53  # largest count that a float holds exactly
WHOLE_GRID = "all"  # search.grid of a run at every point of the locked grid


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None


@dataclass(frozen=True)
class Design:
    gain: float
    load: float  # F
    wiring: float  # F
    step: float  # V
    pedestal: float  # V
    unit_capacitor: float  # F
    cf_units: int
    row: float  # s
    autozero: float  # s
    non_overlap: float  # s
    amplify: float  # s
    step_delay: float  # s
    refresh_cycles: int
    refresh_phase: float  # s, each of phi1 and phi2 in a preamble cycle
    fingers: dict  # device: um
    margin: float  # V
    cc: float  # F
    refresh: float  # F
    cmfb_start: float  # V, output common mode off vcm before the preamble
    cmfb_residual: float  # V, after it
    cmfb_speed: float  # common-mode loop crossover against the differential loop's
    targets: dict  # gain in dB, settling in s, offset in V, phase_margin_autozero in deg
    ic_low: float
    ic_high: float
    ic_points: int
    pair_shortest: float  # um
    shortest: float  # um
    survivors: int
    solve_limit: int
    passes: int
    gain_allowance: float  # dB the predicted gain must clear the target by
    limits: dict  # name: Limit
    grid: tuple  # of pvt.Corner, each on the lines of cgm_bias
    path: Path
    partial_grid: bool = False  # search.grid lists some points of the locked grid

    @property
    def cf(self):
        return self.unit_capacitor * self.cf_units

    @property
    def cs(self):
        return self.gain * self.cf

    @property
    def swing(self):
        return self.step / 4


# READING

def _shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _table(path):
    name = _shown(path)
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SpecError(f"{name}: the file is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{name}: the file cannot be read ({error})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{name}: not valid TOML ({error})") from None


def _written(value):
    """A value as TOML would show it"""
    return json.dumps(value, default=str)


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return False
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def _quantity(fail, key, value, dimension):
    """(magnitude in SI or um, as an exact Decimal, and the text as written)"""
    if not isinstance(value, str):
        fail(f"{key} = {_written(value)} must be a string with its unit, as in \"{_example(dimension)}\"")
    match = QUANTITY.fullmatch(value)
    if not match:
        fail(f"{key} = {_written(value)} is not a number followed by a unit")
    number, unit = match.groups()
    choices = [name for name, (kind, _) in UNITS.items() if kind == dimension]
    if unit not in choices:
        fail(f"{key}: unit \"{unit}\" is not one of {', '.join(choices)}")
    try:
        magnitude = Decimal(number).scaleb(UNITS[unit][1])
    except ArithmeticError:
        magnitude = Decimal("Infinity")
    if not math.isfinite(float(magnitude)) or (magnitude and not float(magnitude)):
        fail(f"{key} = {_written(value)} is out of range")
    return magnitude, value.strip()


def _points(fail, key, value):
    """WHOLE_GRID, or the point names of a list as written; each is matched against the grid later."""
    if value == WHOLE_GRID:
        return value
    example = f'"{WHOLE_GRID}" or a list of grid points, as in ["ss 125 C 1.62 V"]'
    if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
        fail(f"{key} = {_written(value)} must be {example}")
    for item in value:
        if value.count(item) > 1:
            fail(f"{key} names \"{item}\" twice")
    return tuple(value)


def _select(grid, names, fail):
    """The points of the grid that search.grid names, in the grid's order."""
    if names == WHOLE_GRID:
        return grid
    known = {str(point) for point in grid}
    for name in names:
        if name not in known:
            fail(f"search.grid: \"{name}\" is not a point of the grid, which has {len(grid)} points from "
                 f"\"{grid[0]}\" to \"{grid[-1]}\"")
    return tuple(point for point in grid if str(point) in names)


def _example(dimension):
    return {"capacitance": "100 fF", "voltage": "1 V", "time": "1 us", "length": "1 um", "gain": "70 dB",
            "angle": "60 deg"}[dimension]


def _design_values(table, fail):
    for section, content in table.items():
        if section not in KEYS:
            fail(f"{section} is not a section of the design file")
        if not isinstance(content, dict):
            fail(f"{section} must be a section, as in [{section}]")
    for section, keys in KEYS.items():
        if section not in table:
            fail(f"section [{section}] is missing")
        for key in table[section]:
            if key not in keys:
                fail(f"{section}.{key} is not a key of the design file")

    values, written = {}, {}
    for section, keys in KEYS.items():
        for key, kind in keys.items():
            name = f"{section}.{key}"
            if key not in table[section]:
                fail(f"{name} is missing")
            value = table[section][key]
            if kind == "count":
                if isinstance(value, bool) or not isinstance(value, int):
                    fail(f"{name} = {_written(value)} is not a whole number")
                if value > COUNT_LIMIT:
                    fail(f"{name} = {value} is out of range")
            elif kind == "number":
                if not _number(value):
                    fail(f"{name} = {_written(value)} is not a finite number")
            elif kind == "points":
                values[name] = _points(fail, name, value)
                continue
            else:
                value, written[name] = _quantity(fail, name, value, kind)
            if value < 0 or (value == 0 and name not in MAY_BE_ZERO):
                fail(f"{name} = {_written(table[section][key])} must be above zero")
            values[name] = value
    return values, written


def _limit_rows(table, fail):
    rows = table.get("spec")
    if not isinstance(rows, list) or not rows:
        fail("no [[spec]] rows")
    limits, at = {}, {}
    for index, row in enumerate(rows, 1):
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            fail(f"spec row {index} has no name")
        name = row["name"]
        if name in limits:
            fail(f"the {name} row appears twice")
        for key in ("figure", "unit"):
            if not isinstance(row.get(key), str):
                fail(f"the {name} row has no {key}")
        for key in ("min", "max"):
            if key in row and not _number(row[key]):
                fail(f"the {name} row's {key} = {_written(row[key])} is not a finite number")
        low, high = (float(row[key]) if key in row else None for key in ("min", "max"))
        limits[name] = Limit(name, row["figure"], row["unit"], low, high)
        at[name] = row.get("at")
    for name in REQUIRED_ROWS:
        if name not in limits:
            fail(f"the {name} row is missing")
    return limits, at["gain"]


def _corners(table, fail):
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        fail("no [[corner]] entries")
    corners = []
    for index, entry in enumerate(entries, 1):
        if not isinstance(entry, dict):
            fail(f"corner {index} is not a table")
        process, res, cap = entry.get("process"), entry.get("res", "nom"), entry.get("cap", "nom")
        if process not in pdk.PROCESS_CORNERS:
            fail(f"corner {index}: process {_written(process)} is not one of {', '.join(pdk.PROCESS_CORNERS)}")
        for key, value in (("res", res), ("cap", cap)):
            if value not in pdk.RES_CAP_CORNERS:
                fail(f"corner {index}: {key} {_written(value)} is not one of {', '.join(pdk.RES_CAP_CORNERS)}")
        corners.append((process, res, cap))
    return corners


def _conditions(at, fail):
    if not isinstance(at, dict):
        fail("the gain row has no at")
    axes = []
    for key in ("temp", "vdd"):
        values = at.get(key)
        values = values if isinstance(values, list) else [values]
        if not values or not all(_number(value) for value in values):
            fail(f"the gain row's at.{key} = {_written(at.get(key))} is not a number or a list of numbers")
        if key == "vdd" and min(values) <= 0:
            fail(f"the gain row's at.vdd = {_written(at[key])} must be above zero")
        axes.append([float(value) for value in values])
    return axes


# CHECKS

def _check_targets(values, written, limits, fail, fail_limits):
    for key in KEYS["targets"]:
        name = f"targets.{key}"
        limit = limits[key]
        dimension = KEYS["targets"][key]
        if UNITS.get(limit.unit, (None,))[0] != dimension:
            fail_limits(f"the {key} row's unit \"{limit.unit}\" is not one of "
                        f"{', '.join(unit for unit, (kind, _) in UNITS.items() if kind == dimension)}")
        target = values[name].scaleb(-UNITS[limit.unit][1])
        if limit.low is not None and target < Decimal(str(limit.low)):
            fail(f"{name} = {written[name]} is looser than the {key} row's min of {limit.low:g} {limit.unit}")
        if limit.high is not None and target > Decimal(str(limit.high)):
            fail(f"{name} = {written[name]} is looser than the {key} row's max of {limit.high:g} {limit.unit}")


def _check_design(values, written, fail):
    gain, cf_units = values["column.gain"], values["column.cf_units"]
    units = gain * cf_units
    if abs(units - round(units)) > 1e-9:
        fail(f"column.gain: Cs of {gain:g} times {cf_units} units is not a whole number of unit capacitors")

    pedestal, step = float(values["column.pedestal"]), float(values["column.step"])
    if abs(pedestal * gain - step / 2) > PEDESTAL_ERROR:
        fail(f"column.pedestal: {written['column.pedestal']} times the gain of {gain:g} is "
             f"{pedestal * gain:g} V, not half the step of {written['column.step']}")

    for key, device in FINGERS.items():
        name = f"devices.{key}"
        if values[name] != Decimal(str(FINGER_WIDTH[device])):
            fail(f"{name} = {written[name]} differs from the {FINGER_WIDTH[device]:g} um finger "
                 f"that the {device} tables are swept at")

    if values["cmfb.residual"] >= values["cmfb.start"]:
        fail(f"cmfb.residual = {written['cmfb.residual']} is not below cmfb.start = {written['cmfb.start']}")

    # the phases of one row, and the step with its settling target inside the amplify phase
    phases = values["timing.autozero"] + 2 * values["timing.non_overlap"] + values["timing.amplify"]
    if phases > values["timing.row"]:
        fail(f"timing.row = {written['timing.row']} is shorter than autozero, two non-overlaps and amplify "
             f"({float(phases) * 1e6:g} us)")
    settled = values["timing.step_delay"] + values["targets.settling"]
    if settled > values["timing.amplify"]:
        fail(f"timing.amplify = {written['timing.amplify']} ends before the step settles "
             f"(step_delay {written['timing.step_delay']} plus the settling target {written['targets.settling']})")

    if values["search.ic_low"] >= values["search.ic_high"]:
        fail(f"search.ic_low = {values['search.ic_low']:g} must lie below search.ic_high = {values['search.ic_high']:g}")
    if values["search.ic_points"] < 2:
        fail(f"search.ic_points = {values['search.ic_points']} must be at least 2")
    for key in ("pair_shortest", "shortest"):
        name = f"search.{key}"
        if not Decimal(str(LENGTHS[0])) <= values[name] <= Decimal(str(LENGTHS[-1])):
            fail(f"{name} = {written[name]} lies outside the tables' L of {LENGTHS[0]:g} to {LENGTHS[-1]:g} um")


# LOADING

def load(path=DEFAULT, limits=LIMITS):
    def fail(message):
        raise SpecError(f"{_shown(path)}: {message}")

    def fail_limits(message):
        raise SpecError(f"{_shown(limits)}: {message}")

    locked = _table(limits)
    rows, at = _limit_rows(locked, fail_limits)
    corners = _corners(locked, fail_limits)
    temps, vdds = _conditions(at, fail_limits)

    values, written = _design_values(_table(path), fail)
    _check_targets(values, written, rows, fail, fail_limits)
    _check_design(values, written, fail)

    value = {name: float(number) if isinstance(number, Decimal) else number for name, number in values.items()}
    grid = tuple(pvt.block_corner(process, temp, vdd, res, cap)
                 for process, res, cap in corners for temp in temps for vdd in vdds)
    chosen = _select(grid, values["search.grid"], fail)
    return Design(
        gain=float(value["column.gain"]),
        load=value["column.load"],
        wiring=value["column.wiring"],
        step=value["column.step"],
        pedestal=value["column.pedestal"],
        unit_capacitor=value["column.unit_capacitor"],
        cf_units=value["column.cf_units"],
        row=value["timing.row"],
        autozero=value["timing.autozero"],
        non_overlap=value["timing.non_overlap"],
        amplify=value["timing.amplify"],
        step_delay=value["timing.step_delay"],
        refresh_cycles=value["timing.refresh_cycles"],
        refresh_phase=value["timing.refresh_phase"],
        fingers={device: value[f"devices.{key}"] for key, device in FINGERS.items()},
        margin=value["devices.margin"],
        cc=value["cmfb.cc"],
        refresh=value["cmfb.refresh"],
        cmfb_start=value["cmfb.start"],
        cmfb_residual=value["cmfb.residual"],
        cmfb_speed=float(value["cmfb.speed"]),
        targets={key: value[f"targets.{key}"] for key in KEYS["targets"]},
        ic_low=float(value["search.ic_low"]),
        ic_high=float(value["search.ic_high"]),
        ic_points=value["search.ic_points"],
        pair_shortest=value["search.pair_shortest"],
        shortest=value["search.shortest"],
        survivors=value["search.survivors"],
        solve_limit=value["search.solve_limit"],
        passes=value["search.passes"],
        gain_allowance=value["search.gain_allowance"],
        limits=rows,
        grid=chosen,
        path=Path(path),
        partial_grid=len(chosen) < len(grid),
    )
