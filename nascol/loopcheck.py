import argparse
import csv
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import pdk, spice

COMMAND = "python -m nascol.loopcheck"
CELLS = ("cgm_bias", "fc_ota", "cds_column")
FIGURES = ("in_cm_mv", "loop_gain_db", "loop_ugf_hz", "pm_deg")
BENCHES = {"middlebrook": "ac_loop", "inductor": "ac_loop_lc"}
PROCESS, TEMP, VDD = "tt", 27.0, 1.8
AUTOZERO = "ac_loop_az"
# the grid point with the least autozero phase margin, with its passives, so no interpolation is needed
AUTOZERO_POINT = {"process": "ss", "temp": -40.0, "vdd": 1.62, "res": "high"}
PREDICTED_SUPPLIES = (1.62, 1.98)  # the sizing grid has no 1.8 V point, so the prediction is taken between these

# BOUNDS
# A crossover off by a factor of 2 or a loop of the wrong sign (180 degrees) must fail. The inductor break leaves
# out the load that the feedback network puts on each output, Cf (1 - beta), so its crossover reads about 15% high.
CROSSOVER_BOUND = 0.25  # relative
PHASE_BOUND = 10.0  # deg
GAIN_BOUND = 1.0  # dB, loop gain at 1 Hz, where the break loads nothing
IN_CM_BOUND = 30.0  # mV, as the bench's own gate
# At the autozero point a gate of half or twice the on-resistance moves the phase margin by about 8 deg.
AUTOZERO_PHASE_BOUND = 3.0  # deg


class LoopError(RuntimeError):
    pass


# DECKS

def own_cells_removed(text, cells=CELLS):
    """The bench deck without xschem's copies of the library cells, whose netlists are included instead."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and skipping:
            raise LoopError(f"subcircuit {words[1] if len(words) > 1 else ''} starts inside another")
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            skipping = True
            continue
        if skipping:
            if keyword == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping:
        raise LoopError("a cell subcircuit of the bench has no .ends")
    return kept


def standalone(bench_text, netlists, process=PROCESS, temp=TEMP, vdd=VDD, passives="nom"):
    """A bench deck made runnable outside signoff: models, temperature, supply and the cell netlists, as signoff adds them.

    PASSIVES is the res and cap corner, which the kit only moves together.
    """
    lines = own_cells_removed(bench_text)
    body = [line for line in lines if line.strip()]
    if not body or body[-1].strip().lower() != ".end":
        raise LoopError("the bench deck does not end with .end")
    if not any(line.strip().lower() == ".control" for line in body):
        raise LoopError("the bench deck has no control block")
    includes = []
    for cell in CELLS:
        path = Path(netlists) / f"{cell}.spice"
        if not path.is_file():
            raise LoopError(f"{path} is missing, run make netlist first")
        includes.append(f".include {path.resolve()}")
    header = [f"* {COMMAND}: bench at {process} {temp:g} C {vdd:g} V",
              pdk.model_header(process, temp, res=passives, cap=passives).rstrip(),
              f".temp {temp:g}", f".param vdd={vdd:g}", *includes]
    return "\n".join(header + lines) + "\n"


def figures(printed):
    """The bench's four figures, each printed once as a finite number; a gated run prints none and fails."""
    try:
        values = spice.parse_values(printed, FIGURES)
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    for name, value in values.items():
        if not math.isfinite(value):
            raise LoopError(f"{name} = {value!r} is not a finite number")
    if values["loop_ugf_hz"] <= 0:
        raise LoopError(f"loop_ugf_hz = {values['loop_ugf_hz']:g}")
    return values


def simulate(benches, netlists, runs):
    """Figures of each bench at tt, 27 C, 1.8 V, and of the autozero bench at its own point, two ngspice runs at a time."""
    point = AUTOZERO_POINT
    cases = [(method, bench, (PROCESS, TEMP, VDD, "nom")) for method, bench in BENCHES.items()]
    cases.append(("autozero", AUTOZERO, (point["process"], point["temp"], point["vdd"], point["res"])))

    def one(case):
        method, bench, where = case
        deck = Path(benches) / f"{bench}.spice"
        if not deck.is_file():
            raise LoopError(f"{deck} is missing")
        printed = spice.run_deck(standalone(deck.read_text(errors="replace"), netlists, *where), Path(runs) / bench)
        return method, figures(printed)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, cases))


# PREDICTION

@dataclass(frozen=True)
class Prediction:
    crossover_hz: float  # beta gm / (2 pi CLeff)
    pole_hz: float  # folding pole, the first non-dominant pole

    @property
    def pm_deg(self):
        return 90.0 - math.degrees(math.atan(self.crossover_hz / self.pole_hz))


def number(text, where, positive=True):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LoopError(f"{where} = {text!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise LoopError(f"{where} = {text!r} is not a {'positive' if positive else 'finite'} number")
    return value


def prediction_rows(path, needed):
    """The rows of the sizing's predictions.csv, each of which has the columns NEEDED."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing, run make size first")
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    missing = [name for name in needed if not rows or name not in rows[0]]
    if missing:
        raise LoopError(f"{path}: no rows, or no column {' '.join(missing)}")
    return path, rows


def read_prediction(path, process=PROCESS, temp=TEMP, supplies=PREDICTED_SUPPLIES, vdd=VDD):
    """The sizing's loop crossover and folding pole at rest, interpolated in vdd between the grid's two supplies."""
    path, rows = prediction_rows(path, ("process", "temp", "vdd", "swing", "loop_ugf_hz", "fold_pole_hz"))
    found = {}
    for line, row in enumerate(rows, start=2):
        if row["process"] != process or row["swing"] != "rest":
            continue
        at_temp, at_vdd = number(row["temp"], f"{path}:{line} temp", False), number(row["vdd"], f"{path}:{line} vdd")
        if abs(at_temp - temp) > 1e-6:
            continue
        for supply in supplies:
            if abs(at_vdd - supply) < 1e-6:
                if supply in found:
                    raise LoopError(f"{path}: {process} {temp:g} C {supply:g} V appears twice")
                found[supply] = (number(row["loop_ugf_hz"], f"{path}:{line} loop_ugf_hz"),
                                 number(row["fold_pole_hz"], f"{path}:{line} fold_pole_hz"))
    absent = [supply for supply in supplies if supply not in found]
    if absent:
        raise LoopError(f"{path}: no row at rest for {process} {temp:g} C {absent[0]:g} V")

    low, high = supplies
    share = (vdd - low) / (high - low)
    crossover, pole = ((1 - share) * found[low][index] + share * found[high][index] for index in (0, 1))
    return Prediction(crossover, pole)


@dataclass(frozen=True)
class AutozeroPrediction:
    crossover_hz: float
    pm_deg: float


def read_autozero_prediction(path, point=AUTOZERO_POINT):
    """The sizing's autozero loop crossover and phase margin at rest at POINT, a point of the grid."""
    path, rows = prediction_rows(path, ("process", "temp", "vdd", "res", "swing", "az_ugf_hz", "az_pm_deg"))
    where = f"{point['process']} {point['temp']:g} C {point['vdd']:g} V"
    found = []
    for line, row in enumerate(rows, start=2):
        if row["process"] != point["process"] or row["swing"] != "rest":
            continue
        temp, vdd = number(row["temp"], f"{path}:{line} temp", False), number(row["vdd"], f"{path}:{line} vdd")
        if abs(temp - point["temp"]) < 1e-6 and abs(vdd - point["vdd"]) < 1e-6:
            if row["res"] != point["res"]:
                raise LoopError(f"{path}:{line}: {where} has res {row['res']}, not {point['res']}")
            found.append(AutozeroPrediction(number(row["az_ugf_hz"], f"{path}:{line} az_ugf_hz"),
                                            number(row["az_pm_deg"], f"{path}:{line} az_pm_deg")))
    if len(found) != 1:
        raise LoopError(f"{path}: {len(found)} rows at rest for {where}, not 1")
    return found[0]


# COMPARISON

@dataclass(frozen=True)
class Comparison:
    figure: str
    reference: float  # Middlebrook
    other: float
    source: str
    kind: str  # "relative" or "difference"
    bound: float

    @property
    def error(self):
        if self.kind == "relative":
            return self.other / self.reference - 1
        return self.other - self.reference

    @property
    def holds(self):
        return math.isfinite(self.error) and abs(self.error) <= self.bound


def comparisons(middlebrook, inductor, prediction):
    return [
        Comparison("loop_ugf_hz", middlebrook["loop_ugf_hz"], inductor["loop_ugf_hz"], "inductor break", "relative",
                   CROSSOVER_BOUND),
        Comparison("pm_deg", middlebrook["pm_deg"], inductor["pm_deg"], "inductor break", "difference", PHASE_BOUND),
        Comparison("loop_gain_db", middlebrook["loop_gain_db"], inductor["loop_gain_db"], "inductor break",
                   "difference", GAIN_BOUND),
        Comparison("loop_ugf_hz", middlebrook["loop_ugf_hz"], prediction.crossover_hz, "prediction", "relative",
                   CROSSOVER_BOUND),
        Comparison("pm_deg", middlebrook["pm_deg"], prediction.pm_deg, "prediction", "difference", PHASE_BOUND),
    ]


def autozero_comparisons(autozero, prediction):
    return [
        Comparison("autozero loop_ugf_hz", autozero["loop_ugf_hz"], prediction.crossover_hz, "prediction", "relative",
                   CROSSOVER_BOUND),
        Comparison("autozero pm_deg", autozero["pm_deg"], prediction.pm_deg, "prediction", "difference",
                   AUTOZERO_PHASE_BOUND),
    ]


def input_problems(results):
    return [f"{method}: the summing nodes sit {values['in_cm_mv']:.3g} mV from vcm" for method, values in results.items()
            if not abs(values["in_cm_mv"]) <= IN_CM_BOUND]


def error_text(item):
    if item.kind == "relative":
        return f"{item.error * 100:+.1f}% (bound {item.bound * 100:g}%)"
    return f"{item.error:+.2f} (bound {item.bound:g})"


def report(results, prediction, items):
    lines = ["| figure | Middlebrook | second source | value | error |", "|---|---|---|---|---|"]
    for item in items:
        mark = "" if item.holds else " MISS"
        lines.append(f"| {item.figure} | {item.reference:.4g} | {item.source} | {item.other:.4g} | {error_text(item)}{mark} |")
    lines.append(f"predicted folding pole {prediction.pole_hz / 1e6:.1f} MHz, predicted crossover "
                 f"{prediction.crossover_hz / 1e6:.3f} MHz, in_cm_mv " +
                 ", ".join(f"{method} {values['in_cm_mv']:.3g}" for method, values in results.items()))
    return "\n".join(lines)


# SIGN-OFF RUNS

POINT = re.compile(r"^(tt|ss|ff|sf|fs)_temp_(-?\d+(?:\.\d+)?)_vdd_(\d+(?:\.\d+)?)$")


@dataclass(frozen=True)
class Least:
    value: float
    where: str


def point_figures(folder):
    """(process, temp, vdd) and the figures of one signoff run folder of ac_loop."""
    folder = Path(folder)
    match = POINT.match(folder.name)
    if not match:
        raise LoopError(f"{folder.name} is not a run folder of a corner, temperature and supply")
    log = folder / "run.log"
    if not log.is_file():
        raise LoopError(f"{log} is missing")
    return (match[1], float(match[2]), float(match[3])), figures(log.read_text(errors="replace"))


def corner_summary(runs):
    """Per process corner: the least phase margin, crossover and loop gain, and the largest |in_cm_mv|, with where each was."""
    folders = sorted(path for path in Path(runs).iterdir() if path.is_dir()) if Path(runs).is_dir() else []
    if not folders:
        raise LoopError(f"{runs} holds no run folders")
    summary = {}
    for folder in folders:
        (process, temp, vdd), values = point_figures(folder)
        where = f"{temp:g} C {vdd:g} V"
        corner = summary.setdefault(process, {})
        for name in ("pm_deg", "loop_ugf_hz", "loop_gain_db"):
            if name not in corner or values[name] < corner[name].value:
                corner[name] = Least(values[name], where)
        if "in_cm_mv" not in corner or abs(values["in_cm_mv"]) > abs(corner["in_cm_mv"].value):
            corner["in_cm_mv"] = Least(values["in_cm_mv"], where)
        corner["count"] = corner.get("count", 0) + 1
    return summary


def summary_text(summary):
    lines = ["| corner | runs | least PM (deg) | at | least crossover (MHz) | at | least loop gain (dB) | at | "
             "largest in_cm_mv | at |", "|---|---|---|---|---|---|---|---|---|---|"]
    for process in sorted(summary, key=pdk.PROCESS_CORNERS.index):
        corner = summary[process]
        pm, crossover, gain, common = (corner[name] for name in ("pm_deg", "loop_ugf_hz", "loop_gain_db", "in_cm_mv"))
        lines.append(f"| {process} | {corner['count']} | {pm.value:.2f} | {pm.where} | {crossover.value / 1e6:.3f} | "
                     f"{crossover.where} | {gain.value:.2f} | {gain.where} | {common.value:.2g} | {common.where} |")
    return "\n".join(lines)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--benches", default="build/loop", help="folder of ac_loop.spice, ac_loop_lc.spice and ac_loop_az.spice")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--predictions", default="build/sizing/predictions.csv")
    parser.add_argument("--runs", default="build/loop/runs")
    parser.add_argument("--summary", help="a signoff folder of ac_loop runs: print the least figures of each corner")
    args = parser.parse_args(argv)

    try:
        if args.summary:
            print(summary_text(corner_summary(args.summary)))
            return 0
        prediction = read_prediction(args.predictions)
        autozero = read_autozero_prediction(args.predictions)
        results = simulate(args.benches, args.netlists, args.runs)
    except (LoopError, spice.SpiceError, pdk.KitMissing, OSError) as error:
        print(f"loopcheck: {error}", file=sys.stderr)
        return 1

    items = comparisons(results["middlebrook"], results["inductor"], prediction)
    items += autozero_comparisons(results["autozero"], autozero)
    print(report(results, prediction, items))
    problems = input_problems(results) + [f"{item.figure} of the {item.source} misses: {error_text(item)}"
                                          for item in items if not item.holds]
    for problem in problems:
        print(f"loopcheck: {problem}")
    if problems:
        print(f"loopcheck: FAIL, {len(problems)} problems")
        return 1
    point = AUTOZERO_POINT
    print(f"loopcheck: pass, Middlebrook and the inductor break at {PROCESS} {TEMP:g} C {VDD:g} V agree with each "
          f"other and with the prediction, and so do the autozero bench and its prediction at {point['process']} "
          f"{point['temp']:g} C {point['vdd']:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
