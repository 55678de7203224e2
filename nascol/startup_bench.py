import csv
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Standard library only: signoff runs this after each run of the startup bench with whatever python3 is on PATH.

SETTLE = 0.05  # within 5% of the on-state reference
LEG_SHARE = 0.01  # the leg may carry 1% of the bias current once the loop runs
PREDICTION_SHARE = 0.5  # the reference must exceed half of the prediction
CASES = ("fast", "slow", "dead")
DATA = "startup.dat"
PREDICTIONS = Path(__file__).resolve().parents[1] / "xschem" / "benches" / "startup_prediction.csv"
PREDICTION_COLUMNS = ["process", "temp", "vdd", "res", "cap", "mn1_ua"]
LOG_VALUES = ("reference_ua", "reference_leg_ua", "stop_us")
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class StartupError(RuntimeError):
    pass


def device(case, name):
    return f"@m.x{case}.x{name}.msky130_fd_pr__nfet_01v8[id]"


def columns():
    return ["time"] + [device(case, name) for case in CASES for name in ("mn1", "ms1")]


# JUDGEMENT

@dataclass
class Verdict:
    finals: dict = field(default_factory=dict)  # case: A through MN1 at the end
    legs: dict = field(default_factory=dict)  # case: A through the start-up injector at the end
    times: dict = field(default_factory=dict)  # case: s at which MN1 last entered the 5% band
    problems: list = field(default_factory=list)

    @property
    def started(self):
        return not self.problems

    @property
    def t_start_us(self):
        if not self.times or not all(math.isfinite(time) for time in self.times.values()):
            return math.nan
        return max(self.times.values()) * 1e6

    @property
    def i_startup_ua(self):
        return max(abs(value) for value in self.legs.values()) * 1e6 if self.legs else math.nan


def entry_time(time, current, reference, band=SETTLE):
    """The time after which the current stays within the band around the reference; nan if it ends outside."""
    outside = [abs(value - reference) > band * abs(reference) for value in current]
    if not outside or outside[-1]:
        return math.nan
    last = max((index for index, flag in enumerate(outside) if flag), default=None)
    return float(time[0] if last is None else time[last + 1])


def judge(reference, reference_leg, prediction, waves):
    """started = 1 only when every case ends within 5% of the reference, the reference exceeds half of the
    prediction and the start-up leg then carries under 1% of the bias current."""
    verdict = Verdict()
    for name, value in (("reference", reference), ("prediction", prediction)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            verdict.problems.append(f"{name} current {value!r} is not a positive number")
    if not isinstance(reference_leg, (int, float)) or not math.isfinite(reference_leg):
        verdict.problems.append(f"the on-state leg current {reference_leg!r} is not a number")
    if verdict.problems:
        return verdict

    if not reference > PREDICTION_SHARE * prediction:
        verdict.problems.append(f"reference {reference * 1e6:.4g} uA is not above half of the prediction "
                                f"{prediction * 1e6:.4g} uA")
    if not abs(reference_leg) < LEG_SHARE * reference:
        verdict.problems.append(f"the start-up leg carries {abs(reference_leg) * 1e9:.4g} nA in the on-state, "
                                f"1% is {LEG_SHARE * reference * 1e9:.4g} nA")

    for case in CASES:
        verdict.finals[case] = float(waves[case][-1])
        verdict.legs[case] = float(waves[f"{case}_leg"][-1])
        verdict.times[case] = entry_time(waves["time"], waves[case], reference)
        if not math.isfinite(verdict.times[case]):
            verdict.problems.append(f"{case}: ends at {verdict.finals[case] * 1e6:.4g} uA, not within 5% of "
                                    f"{reference * 1e6:.4g} uA")
        elif not abs(verdict.legs[case]) < LEG_SHARE * reference:
            verdict.problems.append(f"{case}: the start-up leg still carries {abs(verdict.legs[case]) * 1e9:.4g} nA, "
                                    f"1% is {LEG_SHARE * reference * 1e9:.4g} nA")
    return verdict


# INPUTS

def read_waves(path, stop):
    """Time and the MN1 and injector currents of each case from the wrdata file; anything short or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path} was not written")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise StartupError(f"{path} holds no transient")
    header = lines[0].split()
    if [name.lower() for name in header] != [name.lower() for name in columns()]:
        raise StartupError(f"{path}: unexpected columns {' '.join(header)}")
    rows = []
    for line in lines[1:]:
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise StartupError(f"{path}: a value does not parse") from None
        if len(row) != len(header) or not all(math.isfinite(value) for value in row):
            raise StartupError(f"{path}: a row is short or not finite")
        rows.append(row)
    time = [row[0] for row in rows]
    if time[-1] < stop * (1 - 1e-6) or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise StartupError(f"{path}: the transient stops at {time[-1]:g} s, short of {stop:g} s")
    waves = {"time": time}
    for index, case in enumerate(CASES):
        waves[case] = [row[1 + 2 * index] for row in rows]
        waves[f"{case}_leg"] = [row[2 + 2 * index] for row in rows]
    return waves


def read_log(text, names=LOG_VALUES):
    """The values of `name = number` lines that the deck printed, each exactly once."""
    seen = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match[1].lower() in names:
            seen.setdefault(match[1].lower(), []).append(match[2])
    values = {}
    for name in names:
        found = seen.get(name, [])
        if len(found) != 1:
            raise StartupError(f"{name} is printed {len(found)} times, once expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise StartupError(f"{name} = {found[0]!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise StartupError(f"{name} = {found[0]!r} is not a number")
    return values


def read_predictions(path):
    """(process, temp, vdd): predicted MN1 current in A, from the committed file."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    if next(reader, None) != PREDICTION_COLUMNS:
        raise StartupError(f"{path}: the header is not {','.join(PREDICTION_COLUMNS)}")
    found = {}
    for row in reader:
        if len(row) != len(PREDICTION_COLUMNS):
            raise StartupError(f"{path}: row {','.join(row)} has {len(row)} fields")
        try:
            key = (row[0], float(row[1]), float(row[2]))
            current = float(row[5]) * 1e-6
        except ValueError:
            raise StartupError(f"{path}: row {','.join(row)} does not parse") from None
        if key in found:
            raise StartupError(f"{path}: {row[0]} {row[1]} C {row[2]} V is listed twice")
        found[key] = current
    return found


def prediction_at(predictions, process, temp, vdd):
    matches = [current for (name, at_temp, at_vdd), current in predictions.items()
               if name == process and abs(at_temp - temp) < 1e-6 and abs(at_vdd - vdd) < 1e-6]
    if len(matches) != 1:
        raise StartupError(f"no prediction for {process} {temp:g} C {vdd:g} V")
    return matches[0]


def prediction_text(rows):
    """The committed file: rows of (process, temp, vdd, res, cap, A)."""
    lines = ["# Predicted MN1 current of cgm_bias at each point of the startup row. Written by make startup-prediction",
             "# (python3 -m nascol.startup --predictions), checked in CI against a fresh run; read by nascol.startup_bench.",
             ",".join(PREDICTION_COLUMNS)]
    lines += [f"{process},{temp:g},{vdd:g},{res},{cap},{current * 1e6:.4g}" for process, temp, vdd, res, cap, current in rows]
    return "\n".join(lines) + "\n"


# POST SCRIPT

def environment_corner(environment):
    try:
        return (environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"]),
                Path(environment["SIGNOFF_DIR"]))
    except KeyError as error:
        raise StartupError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise StartupError(f"the corner does not parse: {error}") from None


def measure(folder, process, temp, vdd, predictions_path=None):
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise StartupError(f"{log} was not written")
    values = read_log(log.read_text(errors="replace"))
    waves = read_waves(folder / DATA, values["stop_us"] * 1e-6)
    prediction = prediction_at(read_predictions(predictions_path or PREDICTIONS), process, temp, vdd)
    return judge(values["reference_ua"] * 1e-6, values["reference_leg_ua"] * 1e-6, prediction, waves), prediction


def figure_lines(verdict, prediction):
    lines = [f"prediction_ua = {prediction * 1e6:.6g}", f"started = {int(verdict.started)}"]
    if math.isfinite(verdict.t_start_us):
        lines.append(f"t_start_us = {verdict.t_start_us:.6g}")
    if math.isfinite(verdict.i_startup_ua):
        lines.append(f"i_startup_ua = {verdict.i_startup_ua:.6g}")
    for case in CASES:
        if math.isfinite(verdict.times.get(case, math.nan)):
            lines.append(f"t_{case}_us = {verdict.times[case] * 1e6:.6g}")
    return lines + [f"startup: {problem}" for problem in verdict.problems]


def main(environment=None):
    environment = os.environ if environment is None else environment
    try:
        process, temp, vdd, folder = environment_corner(environment)
        verdict, prediction = measure(folder, process, temp, vdd)
    except (StartupError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(verdict, prediction)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
