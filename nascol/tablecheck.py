import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cgm_bias, design, fc_ota, lookup, pdk, pvt, spice, sweep, tables

ROOT = Path(__file__).resolve().parents[1]
PENDING = ROOT / "signoff" / "pending"
SEED = 1224
POINTS_PER_SET = 2  # for every device, corner and temperature
FIGURES = ("id", "gm_id", "gm_gds")
BOUNDS = {"id": 0.02, "gm_id": 0.02, "gm_gds": 0.05}  # on each point and on the 95th percentile
PERCENTILE = 95

# Below 0.3 V every device but the low-threshold one at 125 C is far below weak inversion. The range still
# holds points at 1e-19 A, which are judged with the rest, and the printed figures over the points above
# CONDUCTING are for information only.
VGS_RANGE = (0.3, sweep.VGS[-1])
CONDUCTING = 1e-9  # A/um
PREFIX = "nascol:tables:"
RECORDED = re.compile(r"error ([-+]?\d+(?:\.\d+)?) %")


class TableCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    index: int
    device: str
    corner: str
    temp: float
    l: float  # um
    vgs: float  # V, magnitudes for the PMOS
    vds: float
    vsb: float
    label: str = ""  # a sized device and its grid point, for the points of the design

    @property
    def name(self):
        return self.label or f"p{self.index:02d}"

    def __str__(self):
        return (f"{self.name} {self.device} {self.corner} {self.temp:g} C L={self.l:.3f} VGS={self.vgs:.3f} "
                f"VDS={self.vds:.3f} VSB={self.vsb:.3f}")


@dataclass(frozen=True)
class Result:
    point: Point
    table: dict
    direct: dict

    def error(self, figure):
        return self.table[figure] / self.direct[figure] - 1

    def key(self, figure):
        return f"{PREFIX}{self.point.name}:{figure}"


# POINTS

def draw(seed=SEED, per_set=POINTS_PER_SET, devices=sweep.DEVICES, corners=sweep.CORNERS,
         temps=sweep.TEMPERATURES, lengths=sweep.LENGTHS):
    """Points between the swept values of every axis, the same for a given seed whatever the tables hold."""
    generator = np.random.default_rng(seed)
    points = []
    for device in devices:
        for corner in corners:
            for temp in temps:
                for _ in range(per_set):
                    log_length = generator.uniform(math.log(lengths[0]), math.log(lengths[-1]))
                    points.append(Point(
                        len(points), device, corner, float(temp), round(math.exp(log_length), 4),
                        round(generator.uniform(*VGS_RANGE), 4),
                        round(generator.uniform(sweep.VDS[0], sweep.VDS[-1]), 4),
                        round(generator.uniform(sweep.VSB[0], sweep.VSB[-1]), 4),
                    ))
    return points


def between_lengths(cells, lengths=sweep.LENGTHS):
    """Transistors of the sized cells whose length lies between swept values, as (cell name, device name, Size)."""
    found = []
    for cell in cells:
        for name, size in cell.devices.items():
            if isinstance(size, design.Size) and not any(math.isclose(size.length, length) for length in lengths):
                found.append((cell.name, name, size))
    return found


def device_bias(cell, name, nodes, vdd):
    """|VGS|, |VDS| and |VSB| of one device from the predicted node voltages of its cell."""
    size = cell.devices[name]
    known = {"vdd": vdd, "vss": 0.0, **nodes}
    missing = [node for node in cell.pins[name] if node not in known]
    if missing:
        raise TableCheckError(f"{cell.name} {name}: no predicted voltage at {missing[0]}")
    drain, gate, source, bulk = (known[node] for node in cell.pins[name])
    sign = -1.0 if size.device.startswith("pfet") else 1.0
    return sign * (gate - source), sign * (drain - source), sign * (source - bulk)


def design_points(table, core_path, bias_path, limits=pvt.LIMITS):
    """The devices between swept lengths at their predicted bias on the lines of cgm_bias, at every grid point."""
    try:
        core_cell = design.read(core_path, "fc_ota")
        bias_cell = design.read(bias_path, "cgm_bias")
    except design.DesignError as error:
        raise TableCheckError(str(error)) from None
    chosen = between_lengths((core_cell, bias_cell))
    if not chosen:
        return []
    core = fc_ota.sizes_from_netlist(core_path)
    sizing = cgm_bias.sizing_from_netlist(bias_path)
    resistance = cgm_bias.kit_resistance(Path(table.folder))
    points = []
    for corner in pvt.grid(limits):
        block = cgm_bias.predict_block(cgm_bias.devices_at(table, corner.process, corner.temp, corner.vdd), core, sizing,
                                       corner.vdd, resistance, corner.res)
        for cell_name, name, size in chosen:
            cell = core_cell if cell_name == "fc_ota" else bias_cell
            vgs, vds, vsb = device_bias(cell, name, block.lines, corner.vdd)
            points.append(Point(len(points), size.device, corner.process, corner.temp, size.length,
                                round(vgs, 4) + 0.0, round(vds, 4) + 0.0, round(vsb, 4) + 0.0, label=f"{name}_{corner.name}"))
    return points


# DIRECT OPERATING POINT

def deck_text(point, kit=None):
    path = f"@m.xdut.msky130_fd_pr__{point.device}"
    return "\n".join([
        f"* table check {point}",
        pdk.model_header(point.corner, point.temp, kit=kit).rstrip(),
        *sweep.device_lines(point.device, point.l, point.vgs, point.vds, point.vsb),
        ".control",
        "op",
        *(f"print {path}[{name}]" for name in ("id", "gm", "gds")),
        ".endc",
        ".end",
        "",
    ])


def direct(point, folder, kit=None):
    model = "sky130_fd_pr__" + point.device
    output = spice.run_deck(deck_text(point, kit=kit), folder)
    values = {}
    for name in ("id", "gm", "gds"):
        match = re.search(rf"^@m\.xdut\.m{model}\[{name}\]\s*=\s*(\S+)\s*$", output, re.MULTILINE | re.IGNORECASE)
        if match is None:
            raise TableCheckError(f"{folder}: {name} is missing from the ngspice output")
        try:
            values[name] = abs(float(match[1]))
        except ValueError:
            raise TableCheckError(f"{folder}: {name} = {match[1]!r} is not a number") from None
    if not all(math.isfinite(value) and value > 0 for value in values.values()):
        raise TableCheckError(f"{folder}: id, gm and gds must be positive, read {values}")
    return {"id": values["id"], "gm_id": values["gm"] / values["id"], "gm_gds": values["gm"] / values["gds"]}


def from_tables(table, point):
    values = table.point(point.device, point.corner, point.temp, point.l, point.vds, point.vsb,
                         quantities=FIGURES, vgs=point.vgs)
    return {figure: values[figure] for figure in FIGURES}


# JUDGEMENT

def percentile(errors, share=PERCENTILE):
    """The share-th percentile of the error magnitudes, taken as the value of a listed point (no interpolation)."""
    magnitudes = sorted(abs(error) for error in errors)
    if not magnitudes or not all(math.isfinite(value) for value in magnitudes):
        raise TableCheckError("no errors, or an error that is not a number")
    rank = max(1, math.ceil(share / 100 * len(magnitudes)))
    return magnitudes[rank - 1]


def statistics(results):
    rows = {}
    for figure in FIGURES:
        errors = [result.error(figure) for result in results]
        rows[figure] = {"median": percentile(errors, 50), "p95": percentile(errors, PERCENTILE),
                        "worst": max(results, key=lambda result: abs(result.error(figure)))}
    return rows


def listed_misses(path=PENDING):
    """The recorded error of every table point on the pending list; a row without its error fails."""
    path = Path(path)
    if not path.is_file():
        raise TableCheckError(f"{path} is missing")
    listed = {}
    for line in path.read_text().splitlines():
        if not line.startswith(PREFIX):
            continue
        key, _, reason = line.partition(" ")
        match = RECORDED.search(reason)
        if match is None:
            raise TableCheckError(f"pending row {key} records no error as 'error N %'")
        listed[key] = float(match[1])
    return listed


def percentile_key(figure):
    return f"{PREFIX}percentile:{figure}"


def shown(error):
    return round(100 * abs(error), 2)


def judge(results, listed, bounds=BOUNDS, sized=()):
    """Problems that fail the check: an unlisted or grown miss of a point or of a percentile, and a listed one that now holds.

    The percentiles are taken over the random points only; the sized devices' points are judged one by one.
    """
    problems = []
    keys = set()
    for figure, row in statistics(results).items():
        key = percentile_key(figure)
        keys.add(key)
        recorded = listed.get(key)
        if row["p95"] <= bounds[figure]:
            if recorded is not None:
                problems.append(f"{key} is within its bound now ({100 * row['p95']:.2f}%); remove its pending row")
        elif recorded is None:
            problems.append(f"{key}: the {PERCENTILE}th percentile error {100 * row['p95']:.2f}% is past the "
                            f"{100 * bounds[figure]:g}% bound, not listed")
        elif shown(row["p95"]) > abs(recorded):
            problems.append(f"{key}: the {PERCENTILE}th percentile error {100 * row['p95']:.2f}% is more than the "
                            f"recorded {recorded:g}%")
    for result in [*results, *sized]:
        for figure in FIGURES:
            key = result.key(figure)
            keys.add(key)
            error = result.error(figure)
            recorded = listed.get(key)
            if abs(error) <= bounds[figure]:
                if recorded is not None:
                    problems.append(f"{key} agrees now ({100 * error:+.2f}%); remove its pending row")
                continue
            if recorded is None:
                problems.append(f"{key} misses by {100 * error:+.2f}% at {result.point}, not listed")
            elif shown(error) > abs(recorded):
                problems.append(f"{key} misses by {100 * error:+.2f}%, more than the recorded {recorded:g}%")
    for key in listed:
        if key not in keys:
            problems.append(f"pending row {key} names no checked point")
    return problems


# RUN

def run(folder, out, jobs=2, seed=SEED, per_set=POINTS_PER_SET, kit=None, netlists=None):
    """The random points, and with NETLISTS (fc_ota, cgm_bias) the sized devices between swept lengths."""
    table = lookup.Tables(folder)
    points = draw(seed, per_set)
    if netlists is not None:
        points += design_points(table, *netlists)
    out = Path(out)

    def one(point):
        return Result(point, from_tables(table, point), direct(point, out / "runs" / point.name, kit=kit))

    for device in {point.device for point in points}:
        table.frame(device)
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(one, points))


def write_csv(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "device", "corner", "temp", "l", "vgs", "vds", "vsb"]
                        + [f"{figure}_{source}" for figure in FIGURES for source in ("table", "direct", "error_pct")])
        for result in results:
            point = result.point
            row = [point.name, point.device, point.corner, point.temp, point.l, point.vgs, point.vds, point.vsb]
            for figure in FIGURES:
                row += [f"{result.table[figure]:.6g}", f"{result.direct[figure]:.6g}", f"{100 * result.error(figure):+.3f}"]
            writer.writerow(row)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascol.tablecheck",
                                     description="the device tables against direct operating points between the swept values")
    parser.add_argument("--tables", default=str(tables.DEFAULT_FOLDER))
    parser.add_argument("--out", default="build/tablecheck")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--core", help="sized fc_ota netlist; with --bias, its devices between swept lengths are checked too")
    parser.add_argument("--bias", help="sized cgm_bias netlist")
    args = parser.parse_args(argv)
    if (args.core is None) != (args.bias is None):
        parser.error("--core and --bias go together")
    netlists = (args.core, args.bias) if args.core else None

    try:
        listed = listed_misses(args.pending)
        checked = run(args.tables, args.out, args.jobs, netlists=netlists)
        results = [result for result in checked if not result.point.label]
        sized = [result for result in checked if result.point.label]
        problems = judge(results, listed, sized=sized)
    except (TableCheckError, tables.TableError, lookup.LookupRangeError, spice.SpiceError, pdk.KitMissing,
            pvt.CornerError, fc_ota.SolveError, cgm_bias.SolveError) as error:
        print(f"tablecheck: {error}", file=sys.stderr)
        return 1
    write_csv(checked, Path(args.out) / "points.csv")

    print(f"tablecheck: {len(results)} points, seed {SEED}, table against a direct operating point")
    for figure, row in statistics(results).items():
        print(f"{figure:7s} median {100 * row['median']:.3f}%, {PERCENTILE}th percentile {100 * row['p95']:.3f}% "
              f"(bound {100 * BOUNDS[figure]:g}%), worst {100 * row['worst'].error(figure):+.2f}% at {row['worst'].point}")
    conducting = [result for result in results
                  if result.direct["id"] / sweep.FINGER_WIDTH[result.point.device] > CONDUCTING]
    if len(conducting) >= 20:
        print(f"for information, over the {len(conducting)} points above {CONDUCTING * 1e9:g} nA/um: " + ", ".join(
            f"{figure} median {100 * row['median']:.3f}% and {PERCENTILE}th percentile {100 * row['p95']:.3f}%"
            for figure, row in statistics(conducting).items()))
    if netlists is not None:
        print(f"sized devices between swept lengths: {len(sized)} points" + "".join(
            f", {figure} worst {100 * worst.error(figure):+.2f}% at {worst.point}"
            for figure in FIGURES for worst in [max(sized, key=lambda result: abs(result.error(figure)))] if sized))
    for result in checked:
        for figure in FIGURES:
            if abs(result.error(figure)) > BOUNDS[figure]:
                listed_mark = "listed" if result.key(figure) in listed else "not listed"
                print(f"miss {result.key(figure)}: {100 * result.error(figure):+.2f}% at {result.point} ({listed_mark})")
    for problem in problems:
        print(f"tablecheck: {problem}")
    if problems:
        print(f"tablecheck: FAIL, {len(problems)} problems")
        return 1
    print("tablecheck: pass (listed misses within their recorded errors)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
