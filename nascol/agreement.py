import csv
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import fc_ota, headroom, lookup, pdk, spice
from .firstcut import IP, ITAIL

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "column.limits.toml"
PENDING = ROOT / "signoff" / "pending"
KEY = "nascol:agree:ota"
FREQUENCY = 10.0  # Hz, where the DC gain is read
SERVO_GAIN = 10.0  # V/V on the output errors
SERVO_R = 1e12  # ohm, with SERVO_C a filter that leaves the servos inert above a few picohertz
SERVO_C = 1.0  # F

# figure: (kind of error, bound, unit of the error)
BOUNDS = {
    "gain_db": ("difference", 3.0, "dB"),
    "gain_spread_db": ("difference", 3.0, "dB"),
    "ugf_hz": ("relative", 0.25, "%"),
    "idd_ua": ("relative", 0.15, "%"),
    "vbn": ("difference", 0.025, "mV"),
    "vbp": ("difference", 0.025, "mV"),
    "vcp": ("difference", 0.025, "mV"),
    "vcn": ("difference", 0.025, "mV"),
}
SCALE = {"dB": 1.0, "%": 100.0, "mV": 1000.0}
RECORDED = re.compile(r"error ([-+]?\d+(?:\.\d+)?) (dB|%|mV)")


class AgreementError(RuntimeError):
    pass


def corners(path=LIMITS):
    """The five corners of the locked table, each with its own temperature and supply."""
    try:
        table = tomllib.loads(Path(path).read_text())
        return [fc_ota.bench_corner(entry["process"], entry["temp"], entry["vdd"]) for entry in table["corner"]]
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise AgreementError(f"cannot read the corners of {path}: {error}") from None


# SIMULATION

def core_lines(case, corner, spread, load):
    """One core on its own supply, with a differential servo on its inputs and a common-mode servo on cmfb."""
    vdd, vcm = corner.vdd, corner.vcm
    nets = {port: f"{port}_{case}" for port in headroom.PORTS}
    nets.update(vss="vss", vbn="vbn", vbp="vbp", vcp="vcp", vcn="vcn", vdd=f"vddc_{case}")
    difference = f"(v({nets['outp']}) - v({nets['outn']}) - {spread:g})"
    common = f"((v({nets['outp']}) + v({nets['outn']})) / 2 - {vcm:g})"
    return [
        f"* CORE, {case.upper()}",
        f"vddc_{case} vddc_{case} 0 {vdd:g}",
        f"x{case} {' '.join(nets[port] for port in headroom.PORTS)} fc_ota",
        f"cloadp_{case} {nets['outp']} 0 {load:g}",
        f"cloadn_{case} {nets['outn']} 0 {load:g}",
        f"bdiff_{case} derr_{case} 0 v = max(-0.5, min(0.5, {SERVO_GAIN:g} * {difference}))",
        f"rdiff_{case} derr_{case} dfil_{case} {SERVO_R:g}",
        f"cdiff_{case} dfil_{case} 0 {SERVO_C:g}",
        f"einp_{case} {nets['inp']} xp_{case} dfil_{case} 0 -0.5",
        f"eacp_{case} xp_{case} vcm acin 0 0.5",
        f"einn_{case} {nets['inn']} xn_{case} dfil_{case} 0 0.5",
        f"eacn_{case} xn_{case} vcm acin 0 -0.5",
        f"bcm_{case} cerr_{case} 0 v = max(0, min({vdd:g}, v(vbcm) + {SERVO_GAIN:g} * {common}))",
        f"rcm_{case} cerr_{case} {nets['cmfb']} {SERVO_R:g}",
        f"ccm_{case} {nets['cmfb']} 0 {SERVO_C:g}",
        f".nodeset v({nets['outp']})={vcm + spread / 2:g} v({nets['outn']})={vcm - spread / 2:g}",
    ]


def deck(cell, netlist_path, corner, load=fc_ota.LOAD + fc_ota.WIRING_OUT):
    lines = [
        f"* fc_ota agreement bench, {corner}",
        pdk.model_header(corner.process, corner.temp).rstrip(),
        ".option itl1=500",
        f".include {Path(netlist_path).resolve()}",
        f"vdd vdd 0 {corner.vdd:g}",
        "vss vss 0 0",
        f"vcm vcm 0 {corner.vcm:g}",
        "vacin acin 0 dc 0 ac 1",
        "",
        *headroom.bias_lines(cell.instances, ITAIL, IP),
        "",
        *core_lines("rest", corner, 0.0, load),
        "",
        *core_lines("spread", corner, 2 * fc_ota.SWING, load),
        "",
        ".control",
        "op",
        "let idd_rest = -i(vddc_rest)",
        "let vod_rest = v(outp_rest) - v(outn_rest)",
        "let vod_spread = v(outp_spread) - v(outn_spread)",
        "let voc_rest = (v(outp_rest) + v(outn_rest)) / 2",
        "let voc_spread = (v(outp_spread) + v(outn_spread)) / 2",
        *[f"let bias_{name} = v({name})" for name in ("vbn", "vbp", "vcp", "vcn")],
        *[f"print {name}" for name in OP_VALUES],
        "ac dec 20 1 1e9",
        "let grest = db(v(outp_rest) - v(outn_rest))",
        "let gspread = db(v(outp_spread) - v(outn_spread))",
        f"meas ac gain_rest_db find grest at={FREQUENCY:g}",
        f"meas ac gain_spread_db find gspread at={FREQUENCY:g}",
        "meas ac ugf_rest when grest=0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


OP_VALUES = ("idd_rest", "vod_rest", "vod_spread", "voc_rest", "voc_spread",
             "bias_vbn", "bias_vbp", "bias_vcp", "bias_vcn")
AC_VALUES = ("gain_rest_db", "gain_spread_db", "ugf_rest")
HOLD = 1e-3  # V, largest servo error left on an output


def simulate(cell, netlist_path, corner, folder):
    values = spice.run(deck(cell, netlist_path, corner), folder, OP_VALUES + AC_VALUES)
    for name, target in (("vod_rest", 0.0), ("vod_spread", 2 * fc_ota.SWING),
                         ("voc_rest", corner.vcm), ("voc_spread", corner.vcm)):
        if abs(values[name] - target) > HOLD:
            raise AgreementError(f"{corner}: the servo left {name} at {values[name]:.4f} V against {target:g} V")
    return {
        "gain_db": values["gain_rest_db"],
        "gain_spread_db": values["gain_spread_db"],
        "ugf_hz": values["ugf_rest"],
        "idd_ua": values["idd_rest"] * 1e6,
        **{name: values[f"bias_{name}"] for name in ("vbn", "vbp", "vcp", "vcn")},
    }


# COMPARISON

@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    predicted: float
    simulated: float

    @property
    def error(self):
        kind, _, _ = BOUNDS[self.figure]
        if kind == "relative":
            return (self.predicted - self.simulated) / self.simulated
        return self.predicted - self.simulated

    @property
    def bound(self):
        return BOUNDS[self.figure][1]

    @property
    def unit(self):
        return BOUNDS[self.figure][2]

    @property
    def shown_error(self):
        """The error in the units that a pending row records, rounded as it is written there."""
        return round(abs(self.error) * SCALE[self.unit], 1)

    @property
    def key(self):
        return f"{KEY}:{self.corner}:{self.figure}"

    @property
    def agrees(self):
        if not (math.isfinite(self.predicted) and math.isfinite(self.simulated)):
            return False
        return abs(self.error) <= self.bound


def corner_name(corner):
    return corner.process


def compare(corner, predicted, simulated):
    rows = []
    for figure in BOUNDS:
        if figure not in predicted or figure not in simulated:
            raise AgreementError(f"{corner}: {figure} is missing from the {'prediction' if figure not in predicted else 'simulation'}")
        rows.append(Row(corner_name(corner), figure, float(predicted[figure]), float(simulated[figure])))
    return rows


def listed_misses(path=PENDING):
    """The recorded error of every agreement row on the pending list, keyed by corner and figure."""
    listed = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith(KEY + ":"):
            continue
        key, _, reason = line.partition(" ")
        match = RECORDED.search(reason)
        if match is None:
            raise AgreementError(f"pending row {key} records no error as 'error N dB|%|mV'")
        listed[key] = (float(match[1]), match[2])
    return listed


def judge(rows, listed):
    """Problems that fail the test: an unlisted miss, a grown miss, and a listed row that now agrees."""
    problems = []
    for row in rows:
        recorded = listed.get(row.key)
        if row.agrees:
            if recorded is not None:
                problems.append(f"{row.key} agrees now ({row.shown_error:g} {row.unit}); remove its pending row")
            continue
        if recorded is None:
            problems.append(f"{row.key} misses: predicted {row.predicted:.4g}, simulated {row.simulated:.4g}, "
                            f"error {row.shown_error:g} {row.unit} against {row.bound * SCALE[row.unit]:g} {row.unit}, not listed")
        elif recorded[1] != row.unit or row.shown_error > abs(recorded[0]):
            problems.append(f"{row.key} misses by {row.shown_error:g} {row.unit}, more than the recorded "
                            f"{recorded[0]:g} {recorded[1]}")
    keys = {row.key for row in rows}
    for key in listed:
        if key not in keys:
            problems.append(f"pending row {key} names no compared figure")
    return problems


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "predicted", "simulated", "error", "unit", "bound", "agrees"])
        for row in rows:
            writer.writerow([row.corner, row.figure, f"{row.predicted:.6g}", f"{row.simulated:.6g}",
                             f"{row.error * SCALE[row.unit]:.3f}", row.unit, f"{row.bound * SCALE[row.unit]:g}",
                             int(row.agrees)])


def run(netlist_path, tables_folder, out, pending=PENDING, jobs=2):
    cell = headroom.read_netlist(netlist_path)
    sizes = fc_ota.sizes_from_netlist(netlist_path)
    table = lookup.Tables(tables_folder)
    where = corners()

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        simulations = list(pool.map(
            lambda corner: simulate(cell, netlist_path, corner, Path(out) / "runs" / corner_name(corner)), where))

    rows, predictions = [], {}
    for corner, simulated in zip(where, simulations):
        prediction = fc_ota.predict(table, sizes, corner)
        predictions[corner_name(corner)] = prediction
        rows += compare(corner, prediction.figures, simulated)
    write_csv(rows, Path(out) / "ota.csv")
    return rows, predictions, judge(rows, listed_misses(pending))
