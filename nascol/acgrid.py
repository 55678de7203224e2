import argparse
import csv
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import agreement, checkout, fc_ota, headroom, pdk, pvt, size, spec, spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "sizing"
COMMAND = "python -m nascol.acgrid"
SWINGS = ("rest", "spread")
CASES = {"rest": ("rest",), "spread": ("hi", "lo")}  # headroom cases behind each swing of the predictions
PREDICTED = ("gain_db", "ugf_hz", "idd_ua", "outputs_v")
SIMULATED = ("gain_db", "gain_spread_db", "ugf_hz", "idd_ua")
FIGURES = {"gain": "least gain over the swing", "ugf": "least UGF", "margin": "least margin above VDSsat"}
SUMMARY_HEADER = "| figure | simulated | at | predicted there |"
FIELDS = ("point", "swing", "gain_db", "predicted_gain_db", "gain_error_db", "ugf_hz", "predicted_ugf_hz",
          "ugf_error_pct", "idd_ua", "predicted_idd_ua", "margin_mv", "margin_device", "predicted_margin_mv",
          "predicted_margin_device")


class GridError(RuntimeError):
    pass


# PREDICTIONS

@dataclass(frozen=True)
class Prediction:
    gain_db: float
    ugf_hz: float
    idd_ua: float
    outputs_v: float
    margin_mv: float  # |VDS| - |VDSsat| of the device with the least
    margin_device: str


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise GridError(f"{where} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GridError(f"{where} = {text!r} is not a finite number")
    return value


def read_rows(path):
    """The rows of a CSV file and the names of its columns."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise GridError(f"cannot read {path}: {error}") from None
    return rows, list(rows[0].keys()) if rows else []


def read_predictions(path, grid):
    """Every point and swing of predictions.csv, checked against the grid."""
    rows, fields = read_rows(path)
    margins = [name for name in fields if name.startswith("margin_M") and name.endswith("_mv")]
    missing = [name for name in ("point", "swing", *PREDICTED) if name not in fields]
    if not rows or missing or not margins:
        raise GridError(f"{path}: no rows, or no column {' '.join(missing) or 'margin_M*_mv'}")

    found = {}
    for line, row in enumerate(rows, start=2):
        key = (row["point"], row["swing"])
        if key in found:
            raise GridError(f"{path}:{line}: {key[0]} {key[1]} appears twice")
        values = {name: number(row[name], f"{path}:{line} {name}") for name in PREDICTED}
        margin = {name: number(row[name], f"{path}:{line} {name}") for name in margins}
        device = min(margin, key=margin.get)
        found[key] = Prediction(**values, margin_mv=margin[device], margin_device=device.split("_")[1])

    wanted = {(corner.name, swing) for corner in grid for swing in SWINGS}
    absent = sorted(wanted - found.keys())
    extra = sorted(found.keys() - wanted)
    if absent or extra:
        shown = ", ".join(f"{point} {swing}" for point, swing in (absent or extra)[:3])
        raise GridError(f"{path}: {'no row for' if absent else 'a row off the grid for'} {shown}")
    for point, swing in wanted:
        expected = 0.0 if swing == "rest" else fc_ota.SWING
        if abs(found[(point, swing)].outputs_v - expected) > 1e-9:
            raise GridError(f"{path}: {point} {swing} has its outputs at {found[(point, swing)].outputs_v:g} V, "
                            f"the bench puts them at {expected:g} V")
    return found


# SIMULATION

def ac_figures(point, simulated):
    """The figures of one AC run, each a finite number, and a positive UGF."""
    figures = {}
    for name in SIMULATED:
        value = simulated.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise GridError(f"{point}: {name} of the AC run is {value!r}, not a number")
        figures[name] = float(value)
    if figures["ugf_hz"] <= 0:
        raise GridError(f"{point}: UGF of {figures['ugf_hz']:g} Hz")
    return figures


def simulate_ac(cell, netlist_path, bias_path, grid, runs, jobs=2):
    def one(corner):
        return ac_figures(corner.name, agreement.simulate(cell, netlist_path, bias_path, corner, Path(runs) / corner.name))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(zip((corner.name for corner in grid), pool.map(one, grid)))


@dataclass(frozen=True)
class Margin:
    mv: float  # |VDS| - |VDSsat|
    device: str
    case: str


def least_margins(result):
    """The least |VDS| - |VDSsat| of each swing of one headroom run, which must have read every device."""
    point = result.corner.name
    if not result.values:
        raise GridError(f"{point}: the headroom run did not complete: {'; '.join(result.verdict.problems)}")
    problems = headroom.held(result.values)
    if problems:
        raise GridError(f"{point}: {'; '.join(problems)}")
    found = {}
    for swing, cases in CASES.items():
        rows = [row for row in result.verdict.rows if row.case in cases]
        if len(rows) != len(cases) * len(headroom.DEVICES):
            raise GridError(f"{point}: the headroom run read {len(rows)} of {len(cases) * len(headroom.DEVICES)} "
                            f"devices at {swing}")
        row = min(rows, key=lambda row: row.headroom)
        found[swing] = Margin(row.headroom * 1e3, row.device, row.case)
    return found


def simulate_margins(netlist_path, bias_path, grid, runs, jobs=2):
    results = headroom.run_all(netlist_path, grid, build=Path(runs), block_path=bias_path, jobs=jobs)
    names = [result.corner.name for result in results]
    for corner in grid:
        if names.count(corner.name) != 1:
            raise GridError(f"{corner.name}: {names.count(corner.name)} headroom results, expected 1")
    return {result.corner.name: least_margins(result) for result in results}


# ROWS

@dataclass(frozen=True)
class Row:
    point: str
    swing: str
    gain_db: float
    predicted_gain_db: float
    margin: Margin
    predicted_margin_mv: float
    predicted_margin_device: str
    ugf_hz: float | None = None  # at rest only
    predicted_ugf_hz: float | None = None
    idd_ua: float | None = None
    predicted_idd_ua: float | None = None

    @property
    def gain_error_db(self):
        return agreement.Row(self.point, "gain_db", self.predicted_gain_db, self.gain_db).error

    @property
    def ugf_error(self):
        if self.ugf_hz is None:
            return None
        return agreement.Row(self.point, "ugf_hz", self.predicted_ugf_hz, self.ugf_hz).error


def grid_rows(grid, predictions, ac, margins):
    rows = []
    for corner in grid:
        point = corner.name
        for source, found in (("AC", ac), ("headroom", margins)):
            if point not in found:
                raise GridError(f"{point}: no {source} result")
        for swing in SWINGS:
            predicted = predictions.get((point, swing))
            if predicted is None:
                raise GridError(f"{point}: no prediction at {swing}")
            simulated = ac[point]
            common = dict(point=point, swing=swing, predicted_gain_db=predicted.gain_db, margin=margins[point][swing],
                          predicted_margin_mv=predicted.margin_mv, predicted_margin_device=predicted.margin_device)
            if swing == "rest":
                rows.append(Row(gain_db=simulated["gain_db"], ugf_hz=simulated["ugf_hz"], predicted_ugf_hz=predicted.ugf_hz,
                                idd_ua=simulated["idd_ua"], predicted_idd_ua=predicted.idd_ua, **common))
            else:
                rows.append(Row(gain_db=simulated["gain_spread_db"], **common))
    return rows


def write_csv(rows, path):
    def shown(value, scale=1.0):
        return "" if value is None else f"{value * scale:.6g}"

    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for row in rows:
            writer.writerow([row.point, row.swing, shown(row.gain_db), shown(row.predicted_gain_db),
                             f"{row.gain_error_db:.3f}", shown(row.ugf_hz), shown(row.predicted_ugf_hz),
                             "" if row.ugf_error is None else f"{row.ugf_error * 100:.2f}", shown(row.idd_ua),
                             shown(row.predicted_idd_ua), f"{row.margin.mv:.1f}", f"{row.margin.device} {row.margin.case}",
                             f"{row.predicted_margin_mv:.1f}", row.predicted_margin_device])


# SUMMARY

def least(values):
    """(key, value) of the least value; the first key wins a tie."""
    if not values:
        raise GridError("no value to take the least of")
    for key, value in values.items():
        if not math.isfinite(value):
            raise GridError(f"{key}: {value} is not a number")
    key = min(values, key=values.get)
    return key, values[key]


def shortfalls(gains, target):
    """(point, gain, shortfall) of every point whose gain lies below the target, in grid order."""
    return [(point, gain, target - gain) for point, gain in gains.items() if gain < target]


@dataclass
class Summary:
    points: list
    gain: dict  # point: least gain over the swing, simulated
    predicted_gain: dict
    ugf: dict  # point: UGF at rest
    predicted_ugf: dict
    margin: dict  # point: (Margin, swing) of the least over both swings, simulated
    predicted_margin: dict  # point: (mV, device, swing)
    short: list
    target: float
    row: float | None = None  # dB, the locked gain row


def summarize(rows, target, row=None):
    points = list(dict.fromkeys(row.point for row in rows))
    by_point = {point: [row for row in rows if row.point == point] for point in points}
    rest = {point: next(row for row in found if row.swing == "rest") for point, found in by_point.items()}
    gain = {point: min(row.gain_db for row in found) for point, found in by_point.items()}
    margin, predicted_margin = {}, {}
    for point, found in by_point.items():
        low = min(found, key=lambda row: row.margin.mv)
        margin[point] = (low.margin, low.swing)
        low = min(found, key=lambda row: row.predicted_margin_mv)
        predicted_margin[point] = (low.predicted_margin_mv, low.predicted_margin_device, low.swing)
    return Summary(points, gain, {point: min(row.predicted_gain_db for row in found) for point, found in by_point.items()},
                   {point: row.ugf_hz for point, row in rest.items()},
                   {point: row.predicted_ugf_hz for point, row in rest.items()}, margin, predicted_margin,
                   shortfalls(gain, target), target, row)


def worst_gain_error(rows):
    row = max(rows, key=lambda row: abs(row.gain_error_db))
    return row.gain_error_db, row.point, row.swing


def ugf_error_range(rows):
    errors = {row.point: row.ugf_error for row in rows if row.ugf_error is not None}
    low, high = min(errors, key=errors.get), max(errors, key=errors.get)
    return (errors[low], low), (errors[high], high)


def shown_point(name, grid):
    return str(next((corner for corner in grid if corner.name == name), name))


def margin_cell(margin):
    return f"{margin.mv:.1f} mV ({margin.device}, {margin.case})"


def predicted_cell(predicted):
    mv, device, swing = predicted
    return f"{mv:.1f} mV ({device}, {swing})"


def section_text(summary, rows, grid, seconds, run_name):
    def at(point):
        return shown_point(point, grid)

    gain_point, gain = least(summary.gain)
    ugf_point, ugf = least(summary.ugf)
    margin_point, _ = least({point: found.mv for point, (found, _) in summary.margin.items()})
    error, error_point, error_swing = worst_gain_error(rows)
    (low, low_point), (high, high_point) = ugf_error_range(rows)
    lines = [
        size.AC_HEADING, "",
        f"`{COMMAND}` (`make ac-grid`) ran the AC bench of the agreement on the sized netlists in build/sizing "
        f"(fc_ota with its cgm_bias) at the {len(summary.points)} grid points, {run_name}. Each point has two cores on "
        f"the block's lines, one with its outputs at rest and one with them spread to plus and minus "
        f"{fc_ota.SWING * 1e3:g} mV, loaded by CL and the wiring. The gain is read at {agreement.FREQUENCY:g} Hz and the "
        "UGF where the gain at rest crosses 0 dB. The margins come from the headroom bench on the same netlists, with "
        "each output either side of vcm. The run took "
        f"{seconds:.0f} s with two ngspice runs at a time and wrote build/sizing/ac.csv.", "",
        SUMMARY_HEADER, "|---|---|---|---|",
        f"| {FIGURES['gain']} | {gain:.2f} dB | {at(gain_point)} | {summary.predicted_gain[gain_point]:.2f} dB |",
        f"| {FIGURES['ugf']} | {ugf / 1e6:.2f} MHz | {at(ugf_point)} | {summary.predicted_ugf[ugf_point] / 1e6:.2f} MHz |",
        f"| {FIGURES['margin']} | {margin_cell(summary.margin[margin_point][0])} | {at(margin_point)} | "
        f"{predicted_cell(summary.predicted_margin[margin_point])} |",
        "",
        f"The prediction's worst gain error is {error:+.2f} dB (predicted less simulated, {at(error_point)}, "
        f"{error_swing}). Its UGF lies {low * 100:+.1f}% ({at(low_point)}) to {high * 100:+.1f}% ({at(high_point)}) "
        "from the simulated one.", "",
    ]
    if summary.short:
        lines += [f"The design's {summary.target:g} dB target is not met at {len(summary.short)} of "
                  f"{len(summary.points)} points:", "",
                  "| point | least gain over the swing | shortfall |", "|---|---|---|"]
        lines += [f"| {at(point)} | {gain:.2f} dB | {shortfall:.2f} dB |" for point, gain, shortfall in summary.short]
        row = f"the {summary.row:g} dB of the locked gain row" if summary.row is not None else "the locked gain row"
        lines += ["", f"The target is the design's own aim, above {row}, so these points are reported and do not "
                  "fail the command.", ""]
    else:
        lines += [f"The design's {summary.target:g} dB target is met at every point.", ""]

    lines += ["| point | gain at rest (dB) | gain spread (dB) | UGF (MHz) | least margin above VDSsat |", "|---|---|---|---|---|"]
    for point in summary.points:
        rest, spread = (next(row for row in rows if row.point == point and row.swing == swing) for swing in SWINGS)
        lines.append(f"| {at(point)} | {rest.gain_db:.2f} / {rest.predicted_gain_db:.2f} | "
                     f"{spread.gain_db:.2f} / {spread.predicted_gain_db:.2f} | "
                     f"{rest.ugf_hz / 1e6:.2f} / {rest.predicted_ugf_hz / 1e6:.2f} | "
                     f"{margin_cell(summary.margin[point][0])} / {predicted_cell(summary.predicted_margin[point])} |")
    lines += ["", "Each cell gives the simulated value, then the prediction of `nascol size`. The margin is "
              "|VDS| - |VDSsat| of the device with the least over both swings. The headroom cases hi and lo put outp "
              "above and below vcm, and the predicted spread case puts outp above it.", ""]
    return "\n".join(lines)


def replace_section(text, section):
    """TEXT with the AC section swapped for SECTION, or with SECTION added at the end."""
    start = size.ac_section_start(text)
    if start is None:
        return text.rstrip("\n") + "\n\n" + section
    after = text.find("\n## ", start + len(size.AC_HEADING))
    return text[:start] + section + (text[after + 1:] if after >= 0 else "")


def run_name(root=None):
    """The commit the run is made on, which must be the whole tree but for the files nascol size rewrites."""
    root = root or ROOT
    try:
        commit = checkout.commit(root)
        changed = checkout.changes(root, size.OUTPUTS)
    except checkout.CheckoutError as error:
        raise GridError(f"{error}, so the section could name no run") from None
    if changed:
        raise GridError(f"the tree differs from commit {commit} in {checkout.shown(changed)}, so the section would name "
                        "no repeatable run. Commit first, or run with --no-doc for ac.csv alone")
    return f"on commit {commit}"


# CHECK OF A WRITTEN SECTION
# The section rounds to 0.01 dB, 0.01 MHz and 0.1 mV, well inside the bounds.

BOUNDS = {"gain": 0.05, "ugf": 0.005, "margin": 0.5}  # dB, relative, mV
UNITS = {"gain": ("dB", 1.0), "ugf": ("MHz", 1e6), "margin": ("mV", 1.0)}


def read_section(text, where):
    """The three least figures of the summary table of the AC section in TEXT: dB, Hz and mV."""
    start = size.ac_section_start(text)
    if start is None:
        raise GridError(f"{where}: no section {size.AC_HEADING!r}")
    end = text.find("\n## ", start + len(size.AC_HEADING))
    lines = text[start:end if end >= 0 else len(text)].splitlines()
    if lines.count(SUMMARY_HEADER) != 1:
        raise GridError(f"{where}: {lines.count(SUMMARY_HEADER)} summary tables in the AC section, expected 1")

    labels = {label: key for key, label in FIGURES.items()}
    found = {}
    table = lines[lines.index(SUMMARY_HEADER) + 1:]
    if not table or not re.fullmatch(r"\|(-+\|){4}", table[0]):
        raise GridError(f"{where}: the summary table has no rule under its header")
    for line in table[1:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        key = labels.get(cells[0])
        if len(cells) != 4 or key is None:
            raise GridError(f"{where}: unexpected row in the summary table: {line}")
        if key in found:
            raise GridError(f"{where}: {cells[0]} appears twice in the summary table")
        unit, scale = UNITS[key]
        match = re.fullmatch(rf"([-+]?\d+(?:\.\d+)?) {unit}(?: \(.*\))?", cells[1])
        if not match:
            raise GridError(f"{where}: {cells[0]} = {cells[1]!r} is not a figure in {unit}")
        found[key] = float(match.group(1)) * scale
    missing = [FIGURES[key] for key in FIGURES if key not in found]
    if missing:
        raise GridError(f"{where}: no {', '.join(missing)} in the summary table")
    return found


def read_points(path, grid, columns=("gain_db", "ugf_hz", "margin_mv")):
    """The named figures of an ac.csv that holds both swings at every grid point, keyed by point and swing.

    The UGF is read at rest only.
    """
    rows, fields = read_rows(path)
    missing = [name for name in ("point", "swing", *columns) if name not in fields]
    if not rows or missing:
        raise GridError(f"{path}: no rows, or no column {' '.join(missing)}")

    found = {}
    for line, row in enumerate(rows, start=2):
        key = (row["point"], row["swing"])
        if key in found:
            raise GridError(f"{path}:{line}: {key[0]} {key[1]} appears twice")
        found[key] = {name: number(row[name], f"{path}:{line} {name}") for name in columns
                      if name != "ugf_hz" or row["swing"] == "rest"}
    wanted = {(corner.name, swing) for corner in grid for swing in SWINGS}
    if found.keys() != wanted:
        shown = ", ".join(f"{point} {swing}" for point, swing in sorted(wanted ^ found.keys())[:3])
        raise GridError(f"{path}: the rows differ from the grid at {shown}")
    return found


def read_run(path, grid):
    """The three least figures of an ac.csv that holds both swings at every grid point: dB, Hz and mV."""
    found = read_points(path, grid)
    gain = {key: values["gain_db"] for key, values in found.items()}
    margin = {key: values["margin_mv"] for key, values in found.items()}
    ugf = {key: values["ugf_hz"] for key, values in found.items() if "ugf_hz" in values}
    found = {"gain": least(gain)[1], "ugf": least(ugf)[1], "margin": least(margin)[1]}
    if found["ugf"] <= 0:
        raise GridError(f"{path}: UGF of {found['ugf']:g} Hz")
    return found


def compare(section, simulated):
    """One line for each figure, and whether every figure of the section lies within its bound of the run."""
    lines, held = [], True
    for key, label in FIGURES.items():
        unit, scale = UNITS[key]
        apart = abs(section[key] - simulated[key])
        if key == "ugf":
            apart /= simulated[key]
            shown, bound = f"{apart * 100:.2f}%", f"{BOUNDS[key] * 100:g}%"
        else:
            shown, bound = f"{apart:.3f} {unit}", f"{BOUNDS[key]:g} {unit}"
        within = apart <= BOUNDS[key]
        held = held and within
        lines.append(f"{label} {section[key] / scale:.3f} {unit} in the section, {simulated[key] / scale:.3f} {unit} "
                     f"simulated, {shown} apart, {'within' if within else 'more than'} {bound}")
    return lines, held


def check(doc, run_path, grid):
    try:
        text = Path(doc).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GridError(f"cannot read {doc}: {error}") from None
    return compare(read_section(text, doc), read_run(run_path, grid))


# COMMAND

def run(sizing, design, doc, runs, jobs=2, name=None):
    """Simulate the grid into ac.csv and, unless DOC is None, write the section named NAME into DOC."""
    sizing = Path(sizing)
    netlist_path, bias_path = sizing / "netlist" / "fc_ota.spice", sizing / "netlist" / "cgm_bias.spice"
    (sizing / "ac.csv").unlink(missing_ok=True)
    if abs(design.load + design.wiring - (fc_ota.LOAD + fc_ota.WIRING_OUT)) > 1e-18:
        raise GridError(f"the design loads each output with {(design.load + design.wiring) * 1e15:g} fF, the bench "
                        f"with {(fc_ota.LOAD + fc_ota.WIRING_OUT) * 1e15:g} fF")
    grid = list(design.grid)
    predictions = read_predictions(sizing / "predictions.csv", grid)
    cell = headroom.read_netlist(netlist_path)

    started = time.time()
    ac = simulate_ac(cell, netlist_path, bias_path, grid, Path(runs) / "ac", jobs)
    margins = simulate_margins(netlist_path, bias_path, grid, Path(runs) / "headroom", jobs)
    seconds = time.time() - started

    rows = grid_rows(grid, predictions, ac, margins)
    locked = design.limits.get("gain")
    summary = summarize(rows, design.targets["gain"], locked.low if locked else None)
    write_csv(rows, sizing / "ac.csv")
    if doc is not None:
        doc = Path(doc)
        section = section_text(summary, rows, grid, seconds, name)
        doc.write_text(replace_section(doc.read_text() if doc.exists() else "", section))
    return rows, summary, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="AC run of the sized fc_ota core at every grid point")
    parser.add_argument("--sizing", default=str(SIZING), help="output folder of nascol size (build/sizing)")
    parser.add_argument("--design", default=str(spec.DEFAULT), help="design file (specs/column.toml)")
    parser.add_argument("--limits", default=str(spec.LIMITS), help="locked limits (signoff/column.limits.toml)")
    parser.add_argument("--doc", default=str(size.DOC), help="document whose AC section is replaced (doc/sizing.md)")
    parser.add_argument("--no-doc", action="store_true", help="write ac.csv alone, as from a tree with local changes")
    parser.add_argument("--check", metavar="DOC", help="compare the AC section of DOC with the sizing folder's ac.csv "
                        "instead of running")
    parser.add_argument("--runs", default=None, help="run folder root (the sizing folder's ac_runs)")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at a time (2)")
    arguments = parser.parse_args(argv)

    if arguments.check:
        return main_check(arguments)

    runs = arguments.runs or str(Path(arguments.sizing) / "ac_runs")
    doc = None if arguments.no_doc else arguments.doc
    try:
        (Path(arguments.sizing) / "ac.csv").unlink(missing_ok=True)
        name = None if arguments.no_doc else run_name()
        design = spec.load(arguments.design, arguments.limits)
        rows, summary, seconds = run(arguments.sizing, design, doc, runs, arguments.jobs, name)
    except (GridError, agreement.AgreementError, headroom.NetlistError, spice.SpiceError, pdk.KitMissing,
            pvt.CornerError, spec.SpecError) as error:
        print(f"ac-grid: FAIL {error}")
        return 1

    point, gain = least(summary.gain)
    print(f"ac-grid: least gain over the swing {gain:.2f} dB at {point} (predicted {summary.predicted_gain[point]:.2f} dB)")
    point, ugf = least(summary.ugf)
    print(f"ac-grid: least UGF {ugf / 1e6:.2f} MHz at {point} (predicted {summary.predicted_ugf[point] / 1e6:.2f} MHz)")
    for point, gain, shortfall in summary.short:
        print(f"ac-grid: {point} {gain:.2f} dB, {shortfall:.2f} dB short of the {summary.target:g} dB target")
    error, point, swing = worst_gain_error(rows)
    (low, low_point), (high, high_point) = ugf_error_range(rows)
    print(f"ac-grid: worst gain error {error:+.2f} dB at {point} {swing}, UGF error {low * 100:+.1f}% ({low_point}) "
          f"to {high * 100:+.1f}% ({high_point})")
    written = "no section written" if doc is None else f"section written to {doc} {name}"
    print(f"ac-grid: {len(rows)} rows in {Path(arguments.sizing) / 'ac.csv'}, {written}, {seconds:.0f} s")
    return 0


def main_check(arguments):
    run_path = Path(arguments.sizing) / "ac.csv"
    try:
        lines, held = check(arguments.check, run_path, spec.load(arguments.design, arguments.limits).grid)
    except (GridError, spec.SpecError, pvt.CornerError) as error:
        print(f"ac-grid check: FAIL {error}")
        return 1
    for line in lines:
        print(f"ac-grid check: {line}")
    print(f"ac-grid check: {'PASS' if held else 'FAIL'} the AC section of {arguments.check} against {run_path}")
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
