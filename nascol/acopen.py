import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import acgrid, pvt

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "column" / "spec" / "ac_open"
GRID_RUN = ROOT / "build" / "sizing" / "ac.csv"
BOUND = 0.5  # dB, between the bench and the grid run at any point and swing
FIGURES = ("gain_rest_db", "gain_spread_db", "ugf_hz")
FOLDER = re.compile(r"(tt|ss|ff|sf|fs)_temp_(-?\d+(?:\.\d+)?)_vdd_(\d+(?:\.\d+)?)")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CompareError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    name: str  # grid point, as in ac.csv
    rest_db: float
    spread_db: float
    ugf_hz: float


def number(text, where):
    try:
        return acgrid.number(text, where)
    except acgrid.GridError as error:
        raise CompareError(str(error)) from None


def grid_name(process, temp, vdd):
    return pvt.block_corner(process, temp, vdd).name


# BENCH RUNS

def read_log(path):
    """gain_rest_db, gain_spread_db and ugf_hz of one run log, each printed exactly once."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise CompareError(f"cannot read {path}: {error}") from None
    seen = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match[1] in FIGURES:
            seen.setdefault(match[1], []).append(match[2])
    values = {}
    for name in FIGURES:
        found = seen.get(name, [])
        if len(found) != 1:
            raise CompareError(f"{path}: {name} is printed {len(found)} times, expected once")
        values[name] = number(found[0], f"{path} {name}")
    if values["ugf_hz"] <= 0:
        raise CompareError(f"{path}: UGF of {values['ugf_hz']:g} Hz")
    return values


def read_runs(folder, grid):
    """The bench's figures at every grid point, from the run folders of a signoff run."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CompareError(f"no run folder {folder}")
    found = {}
    for run in sorted(folder.iterdir()):
        match = FOLDER.fullmatch(run.name)
        if not run.is_dir() or not match:
            continue
        name = grid_name(match[1], float(match[2]), float(match[3]))
        if name in found:
            raise CompareError(f"{folder}: two runs at {name}")
        values = read_log(run / "run.log")
        found[name] = Point(name, values["gain_rest_db"], values["gain_spread_db"], values["ugf_hz"])
    wanted = [corner.name for corner in grid]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise CompareError(f"{folder}: no run at {', '.join(missing[:3])}")
    extra = sorted(set(found) - set(wanted))
    if extra:
        raise CompareError(f"{folder}: a run off the grid at {', '.join(extra[:3])}")
    return {name: found[name] for name in wanted}


# GRID RUN

def read_grid_run(path, grid):
    """The gain at rest and spread and the UGF at every grid point of an ac.csv."""
    try:
        found = acgrid.read_points(path, grid, ("gain_db", "ugf_hz"))
    except acgrid.GridError as error:
        raise CompareError(str(error)) from None
    return {corner.name: Point(corner.name, found[(corner.name, "rest")]["gain_db"],
                               found[(corner.name, "spread")]["gain_db"], found[(corner.name, "rest")]["ugf_hz"])
            for corner in grid}


# COMPARISON

@dataclass(frozen=True)
class Difference:
    point: str
    swing: str
    bench_db: float
    grid_db: float

    @property
    def db(self):
        return self.bench_db - self.grid_db

    @property
    def within(self):
        return abs(self.db) <= BOUND


def differences(bench, grid_run, grid):
    found = []
    for corner in grid:
        ours, theirs = bench[corner.name], grid_run[corner.name]
        found.append(Difference(corner.name, "rest", ours.rest_db, theirs.rest_db))
        found.append(Difference(corner.name, "spread", ours.spread_db, theirs.spread_db))
    return found


def worst(found):
    """The difference of largest size; the first one wins a tie."""
    if not found:
        raise CompareError("no difference to take the worst of")
    return max(found, key=lambda difference: abs(difference.db))


def table(bench, grid_run, grid):
    lines = ["| point | gain at rest (dB) | gain spread (dB) | UGF (MHz) |", "|---|---|---|---|"]
    for corner in grid:
        ours, theirs = bench[corner.name], grid_run[corner.name]
        lines.append(f"| {corner} | {ours.rest_db:.2f} / {theirs.rest_db:.2f} | {ours.spread_db:.2f} / "
                     f"{theirs.spread_db:.2f} | {ours.ugf_hz / 1e6:.2f} / {theirs.ugf_hz / 1e6:.2f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nascol.acopen",
                                     description="ac_open figures of a signoff run against the AC grid run")
    parser.add_argument("--runs", default=str(RUNS), help="run folders of the ac_open bench")
    parser.add_argument("--grid-run", default=str(GRID_RUN), help="ac.csv of make ac-grid")
    parser.add_argument("--limits", default=str(pvt.LIMITS), help="locked limits, for the grid")
    arguments = parser.parse_args(argv)
    try:
        grid = pvt.grid(arguments.limits)
        bench = read_runs(arguments.runs, grid)
        grid_run = read_grid_run(arguments.grid_run, grid)
    except (CompareError, pvt.CornerError) as error:
        print(f"ac_open compare: FAIL {error}")
        return 1

    found = differences(bench, grid_run, grid)
    for line in table(bench, grid_run, grid):
        print(line)
    largest = worst(found)
    beyond = [difference for difference in found if not difference.within]
    print(f"ac_open compare: largest difference {largest.db:+.2f} dB (bench less grid run) at {largest.point} "
          f"{largest.swing}; {len(beyond)} of {len(found)} beyond {BOUND:g} dB")
    print(f"ac_open compare: {'PASS' if not beyond else 'FAIL'}")
    return 0 if not beyond else 1


if __name__ == "__main__":
    sys.exit(main())
