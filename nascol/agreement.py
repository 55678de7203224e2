import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cgm_bias, design, fc_ota, headroom, lookup, netlist, pdk, pvt, spice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = pvt.LIMITS
PENDING = ROOT / "signoff" / "pending"
FREQUENCY = 10.0  # Hz, where the DC gain is read
SERVO_GAIN = 10.0  # V/V on the output difference
# The sink gate that balances a core sits up to 15 mV from the block's vbcm, and a proportional servo leaves
# that offset divided by its gain on the outputs' common mode.
CM_SERVO_GAIN = 1000.0  # V/V
# The common-mode servo drives cmfb through 1 Tohm. While ngspice steps gmin down, cmfb carries far more than
# that resistor, and a servo clamped at the rails or at 10 V lost the operating point at -40 C. The servo may
# therefore swing far past the rails, and the run fails unless cmfb ends between them.
CM_SERVO_SWING = 100.0  # V
SERVO_R = 1e12  # ohm, with SERVO_C a filter that leaves the servos inert above a few picohertz
SERVO_C = 1.0  # F

# figure: (kind of error, bound, unit of the error)
BOUNDS = {
    "gain_db": ("difference", 3.0, "dB"),
    "gain_spread_db": ("difference", 3.0, "dB"),
    "ugf_hz": ("relative", 0.25, "%"),
    "idd_ua": ("relative", 0.15, "%"),
}
AIMS = {  # the design's own aims, printed beside the bounds; they do not gate
    "gain_db": 1.0,
    "gain_spread_db": 1.0,
    "ugf_hz": 0.10,
    "idd_ua": 0.05,
}
SCALE = {"dB": 1.0, "%": 100.0, "mV": 1000.0}
RECORDED = re.compile(r"error ([-+]?\d+(?:\.\d+)?) (dB|%|mV)")


class AgreementError(RuntimeError):
    pass


def corners(path=LIMITS):
    """The five corners of the locked table with their res and cap corners; vcm is the bias block's."""
    return [headroom.Corner(process, temp, vdd, None, 1.0, res, cap) for process, temp, vdd, res, cap in locked_corners(path)]


def cmfb_load(cell, cap="nom"):
    """What the CMFB hangs on each output in amplify: the sense capacitor with the refresh capacitor across it."""
    found = [name for name in design.CMFB_CAPACITORS if name in cell.devices]
    if not found:
        return 0.0
    if len(found) != len(design.CMFB_CAPACITORS):
        missing = sorted(set(design.CMFB_CAPACITORS) - set(found))
        raise AgreementError(f"fc_ota has {', '.join(found)} of the CMFB capacitors but no {', '.join(missing)}")
    total = 0.0
    for name in found:
        device = cell.devices[name]
        if not isinstance(device, design.Capacitor):
            raise AgreementError(f"X{name} is not a capacitor")
        try:
            total += pdk.mim_capacitance(device.kind, device.width, device.length, cap)
        except ValueError as error:
            raise AgreementError(f"X{name}: {error}") from None
    return total / 2


# SIMULATION

VCM_GUESS = 0.8  # V, near the block's vcm at every corner, only for the nodesets of the outputs


def core_lines(case, ports, spread, load, vdd):
    """One core on its own supply, with a differential servo on its inputs and a common-mode servo on cmfb."""
    nets = {port: f"{port}_{case}" for port in ports}
    nets.update(vss="vss", vbn="vbn", vbp="vbp", vcp="vcp", vcn="vcn", vcm="vcm", vbcm="vbcm", vdd=f"vddc_{case}",
                **headroom.clock_nets(f"vddc_{case}"))
    difference = f"(v({nets['outp']}) - v({nets['outn']}) - {spread:g})"
    common = f"((v({nets['outp']}) + v({nets['outn']})) / 2 - v(vcm))"
    return [
        f"* CORE, {case.upper()}",
        f"vddc_{case} vddc_{case} 0 {vdd:g}",
        f"x{case} {' '.join(nets[port] for port in ports)} fc_ota",
        f"cloadp_{case} {nets['outp']} 0 {load:g}",
        f"cloadn_{case} {nets['outn']} 0 {load:g}",
        f"bdiff_{case} derr_{case} 0 v = max(-0.5, min(0.5, {SERVO_GAIN:g} * {difference}))",
        f"rdiff_{case} derr_{case} dfil_{case} {SERVO_R:g}",
        f"cdiff_{case} dfil_{case} 0 {SERVO_C:g}",
        f"einp_{case} {nets['inp']} xp_{case} dfil_{case} 0 -0.5",
        f"eacp_{case} xp_{case} vcmin acin 0 0.5",
        f"einn_{case} {nets['inn']} xn_{case} dfil_{case} 0 0.5",
        f"eacn_{case} xn_{case} vcmin acin 0 -0.5",
        f"bcme_{case} cerr_{case} 0 v = {common}",
        f"rcme_{case} cerr_{case} cfil_{case} {SERVO_R:g}",
        f"ccme_{case} cfil_{case} 0 {SERVO_C:g}",
        f"bcm_{case} cset_{case} 0 v = max({-CM_SERVO_SWING:g}, min({CM_SERVO_SWING:g}, v(vbcm) + {CM_SERVO_GAIN:g} * v(cfil_{case})))",
        f"rcm_{case} cset_{case} {nets['cmfb']} {headroom.CMFB_R:g}",
        f".nodeset v({nets['outp']})={VCM_GUESS + spread / 2:g} v({nets['outn']})={VCM_GUESS - spread / 2:g} "
        f"v({nets['cmfb']})={headroom.SINK_GUESS:g}",
    ]


def bias_ports(bias_path):
    try:
        cell = netlist.read_subcircuit(bias_path, "cgm_bias")
    except (OSError, ValueError) as error:
        raise AgreementError(str(error)) from None
    ports = tuple(port.lower() for port in cell.ports)
    if ports != cgm_bias.PORTS:
        raise AgreementError(f"cgm_bias ports are {' '.join(ports)}, the bench wires {' '.join(cgm_bias.PORTS)}")
    return ports


def deck(cell, netlist_path, bias_path, corner, load=fc_ota.LOAD + fc_ota.WIRING_OUT):
    ports = bias_ports(bias_path)
    vdd = corner.vdd
    lines = [
        f"* fc_ota agreement bench on the lines of cgm_bias, {corner}, res {corner.res}, cap {corner.cap}",
        pdk.model_header(corner.process, corner.temp, res=corner.res, cap=corner.cap).rstrip(),
        f".option itl1=500 gmin={headroom.GMIN:g}",
        f".include {Path(netlist_path).resolve()}",
        f".include {Path(bias_path).resolve()}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        "vacin acin 0 dc 0 ac 1",
        "",
        "* BIAS LINES OF CGM_BIAS",
        f"xbias {' '.join(ports)} cgm_bias",
        design.bias_nodeset("xbias", vdd, "vbcm"),
        "",
        "* The inputs sit on a copy of vcm, so the line carries no bench current, as in the column.",
        "evcm vcmin 0 vcm 0 1",
        "",
        *core_lines("rest", cell.ports, 0.0, load, vdd),
        "",
        *core_lines("spread", cell.ports, 2 * fc_ota.SWING, load, vdd),
        "",
        ".control",
        "op",
        "let idd_rest = -i(vddc_rest)",
        "let vod_rest = v(outp_rest) - v(outn_rest)",
        "let vod_spread = v(outp_spread) - v(outn_spread)",
        "let voc_rest = (v(outp_rest) + v(outn_rest)) / 2",
        "let voc_spread = (v(outp_spread) + v(outn_spread)) / 2",
        "let bias_vcm = v(vcm)",
        "let vsink_rest = v(cmfb_rest)",
        "let vsink_spread = v(cmfb_spread)",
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


OP_VALUES = ("idd_rest", "vod_rest", "vod_spread", "voc_rest", "voc_spread", "bias_vcm", "vsink_rest", "vsink_spread")
AC_VALUES = ("gain_rest_db", "gain_spread_db", "ugf_rest")
HOLD = 1e-3  # V, largest servo error left on an output


def simulate(cell, netlist_path, bias_path, corner, folder):
    values = spice.run(deck(cell, netlist_path, bias_path, corner), folder, OP_VALUES + AC_VALUES)
    vcm = values["bias_vcm"]
    for name, target in (("vod_rest", 0.0), ("vod_spread", 2 * fc_ota.SWING), ("voc_rest", vcm), ("voc_spread", vcm)):
        if abs(values[name] - target) > HOLD:
            raise AgreementError(f"{corner}: the servo left {name} at {values[name]:.4f} V against {target:.4f} V")
    for name in ("vsink_rest", "vsink_spread"):
        if not 0 < values[name] < corner.vdd:
            raise AgreementError(f"{corner}: {name} at {values[name]:.4f} V lies outside the rails")
    return {
        "gain_db": values["gain_rest_db"],
        "gain_spread_db": values["gain_spread_db"],
        "ugf_hz": values["ugf_rest"],
        "idd_ua": values["idd_rest"] * 1e6,
        "vcm": vcm,
        "vsink": values["vsink_rest"],
    }


# COMPARISON

@dataclass(frozen=True)
class Row:
    corner: str
    figure: str
    predicted: float
    simulated: float
    block: str = "ota"

    @property
    def limits(self):
        return (BOUNDS if self.block == "ota" else BIAS_BOUNDS)[self.figure]

    @property
    def error(self):
        kind, _, _ = self.limits
        if kind == "relative":
            if self.simulated == 0:
                return math.nan
            return (self.predicted - self.simulated) / self.simulated
        return self.predicted - self.simulated

    @property
    def bound(self):
        return self.limits[1]

    @property
    def unit(self):
        return self.limits[2]

    @property
    def shown_error(self):
        """The error in the units that a pending row records, rounded as it is written there."""
        return round(abs(self.error) * SCALE[self.unit], 1)

    @property
    def key(self):
        return f"nascol:agree:{self.block}:{self.corner}:{self.figure}"

    @property
    def agrees(self):
        if not (math.isfinite(self.predicted) and math.isfinite(self.simulated)):
            return False
        return abs(self.error) <= self.bound

    @property
    def aim(self):
        if self.block != "ota" or self.figure not in AIMS:
            raise AgreementError(f"{self.key} has no aim")
        return AIMS[self.figure]

    @property
    def meets_aim(self):
        return math.isfinite(self.error) and abs(self.error) <= self.aim


def corner_name(corner):
    return corner.process


def compare(corner, predicted, simulated, block="ota", figures=None):
    rows = []
    name = corner if isinstance(corner, str) else corner_name(corner)
    for figure in figures or BOUNDS:
        if figure not in predicted or figure not in simulated:
            raise AgreementError(f"{name}: {figure} is missing from the {'prediction' if figure not in predicted else 'simulation'}")
        rows.append(Row(name, figure, float(predicted[figure]), float(simulated[figure]), block))
    return rows


def worst_errors(rows, figures=tuple(BOUNDS)):
    """The OTA row of largest error of each figure over the corners."""
    worst = {}
    for figure in figures:
        candidates = [row for row in rows if row.block == "ota" and row.figure == figure]
        if not candidates:
            raise AgreementError(f"no {figure} row to take the worst error of")
        for row in candidates:
            if not math.isfinite(row.error):
                raise AgreementError(f"{row.key}: error {row.error} is not a number")
        worst[figure] = max(candidates, key=lambda row: abs(row.error))
    return worst


def listed_misses(path=PENDING):
    """The recorded error of every agreement row on the pending list, keyed by corner and figure."""
    listed = {}
    for line in Path(path).read_text().splitlines():
        if not line.startswith("nascol:agree:"):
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
        writer.writerow(["block", "corner", "figure", "predicted", "simulated", "error", "unit", "bound", "agrees"])
        for row in rows:
            writer.writerow([row.block, row.corner, row.figure, f"{row.predicted:.6g}", f"{row.simulated:.6g}",
                             f"{row.error * SCALE[row.unit]:.3f}", row.unit, f"{row.bound * SCALE[row.unit]:g}",
                             int(row.agrees)])


def run(netlist_path, tables_folder, out, pending=PENDING, jobs=2, bias_path=None):
    if not bias_path:
        raise AgreementError("the cores run on the lines of cgm_bias, so its netlist is needed (--bias)")
    cell = headroom.read_netlist(netlist_path)
    sizes = cell.sizes(fc_ota.DEVICE_NAMES)
    sizing = cgm_bias.sizing_from_netlist(bias_path)
    resistance = cgm_bias.kit_resistance(tables_folder)
    table = lookup.Tables(tables_folder)
    where = corners()

    # PREDICTION ON THE BLOCK'S LINES
    predictions = {}
    for corner in where:
        devices = cgm_bias.devices_at(table, corner.process, corner.temp, corner.vdd)
        block = cgm_bias.predict_block(devices, sizes, sizing, corner.vdd, resistance, corner.res)
        load = fc_ota.LOAD + fc_ota.WIRING_OUT + cmfb_load(cell, corner.cap)
        predictions[corner_name(corner)] = fc_ota.predict(table, sizes, corner, load=load, lines=block.lines,
                                                          vcm=block.lines["vcm"])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        simulations = list(pool.map(
            lambda corner: simulate(cell, netlist_path, bias_path, corner, Path(out) / "runs" / corner_name(corner)), where))

    rows = []
    for corner, simulated in zip(where, simulations):
        rows += compare(corner, predictions[corner_name(corner)].figures, simulated)
    write_csv(rows, Path(out) / "ota.csv")

    bias_rows, _, body_case = run_bias(bias_path, netlist_path, tables_folder, out, jobs)
    write_csv(bias_rows, Path(out) / "bias.csv")
    every = rows + bias_rows
    return every, predictions, body_case, judge(every, listed_misses(pending))


# BIAS BLOCK

BIAS_BOUNDS = {
    "loop_ua": ("relative", 0.15, "%"),
    "idd_bias_ua": ("relative", 0.15, "%"),
    "ratio_125_27": ("relative", 0.05, "%"),  # loop current at 125 C over 27 C, tt, 1.8 V
    **{line: ("difference", 0.025, "mV") for line in ("vbn", "vbp", "vcp", "vcn", "vcm", "vbcm")},
}
BIAS_LINES = ("vbn", "vbp", "vcp", "vcn", "vcm", "vbcm")
BIAS_VALUES = ("loop_current", "idd_bias", "startup_current", *[f"line_{line}" for line in BIAS_LINES])


def locked_corners(path=LIMITS):
    """(process, temp, vdd, res, cap) of each locked corner."""
    try:
        return pvt.locked_corners(path)
    except pvt.CornerError as error:
        raise AgreementError(str(error)) from None


def bias_deck(netlist_path, process, temp, vdd, res="nom", cap="nom", body_on_source=False):
    text = Path(netlist_path).read_text()
    if body_on_source:
        # R3's case: MN2 with its bulk on its own source, which a table without a body axis assumes
        changed = re.sub(r"^(XMN2\s+\S+\s+\S+\s+)(\S+)(\s+)\S+", r"\1\2\3\2", text, count=1, flags=re.MULTILINE | re.IGNORECASE)
        if changed == text:
            raise AgreementError(f"{netlist_path}: no XMN2 to move the bulk of")
        text = changed
    return "\n".join([
        f"* cgm_bias agreement bench, {process} {temp:g} C {vdd:g} V res {res} cap {cap}",
        pdk.model_header(process, temp, res=res, cap=cap).rstrip(),
        ".option itl1=500",
        text,
        f"vdd vdd 0 {vdd:g}",
        "x1 vdd 0 vbn vbp vcp vcn vcm vbcm cgm_bias",
        design.bias_nodeset("x1", vdd, "vbcm"),
        ".control",
        "op",
        "let loop_current = @m.x1.xmn1.msky130_fd_pr__nfet_01v8[id]",
        "let idd_bias = -i(vdd)",
        "let startup_current = @m.x1.xms1.msky130_fd_pr__nfet_01v8[id]",
        *[f"let line_{line} = v({line})" for line in BIAS_LINES],
        *[f"print {name}" for name in BIAS_VALUES],
        ".endc",
        ".end",
        "",
    ])


def simulate_bias(netlist_path, process, temp, vdd, res, cap, folder, body_on_source=False):
    values = spice.run(bias_deck(netlist_path, process, temp, vdd, res, cap, body_on_source), folder, BIAS_VALUES)
    return {
        "loop_ua": values["loop_current"] * 1e6,
        "idd_bias_ua": values["idd_bias"] * 1e6,
        "startup_ua": values["startup_current"] * 1e6,
        **{line: values[f"line_{line}"] for line in BIAS_LINES},
    }


def predict_bias(block):
    return {
        "loop_ua": block.loop.mirrored * 1e6,
        "idd_bias_ua": block.supply_current * 1e6,
        **{line: block.lines[line] for line in BIAS_LINES},
    }


HOT_TYPICAL = ("tt", 125.0, 1.8, "nom", "nom")


def run_bias(netlist_path, core_path, tables_folder, out, jobs=2):
    """Rows of the bias block at the locked corners, the typical current ratio, and R3's body case."""
    table = lookup.Tables(tables_folder)
    core = fc_ota.sizes_from_netlist(core_path)
    sizing = cgm_bias.sizing_from_netlist(netlist_path)
    resistance = cgm_bias.kit_resistance(tables_folder)
    where = locked_corners()
    cases = where + [HOT_TYPICAL]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        simulations = list(pool.map(
            lambda case: simulate_bias(netlist_path, *case, Path(out) / "runs" / f"bias_{case[0]}_{case[1]:g}"), cases))
        body = pool.submit(simulate_bias, netlist_path, *where[0], Path(out) / "runs" / "bias_body", True).result()
        supplies = {vdd: pool.submit(simulate_bias, netlist_path, "tt", 27.0, vdd, "nom", "nom",
                                     Path(out) / "runs" / f"bias_supply_{vdd:g}") for vdd in (1.62, 1.98)}
        supplies = {vdd: future.result()["vcm"] for vdd, future in supplies.items()}

    rows, blocks = [], {}
    for case, simulated in zip(cases, simulations):
        process, temp, vdd, res, _ = case
        block = cgm_bias.predict_block(cgm_bias.devices_at(table, process, temp, vdd), core, sizing, vdd, resistance, res)
        blocks[(process, temp)] = (block, simulated)
        if case != HOT_TYPICAL:
            rows += compare(process, predict_bias(block), simulated, "bias", list(BIAS_BOUNDS)[:2] + list(BIAS_LINES))

    typical, hot = blocks[(where[0][0], where[0][1])], blocks[(HOT_TYPICAL[0], HOT_TYPICAL[1])]
    predicted = hot[0].loop.mirrored / typical[0].loop.mirrored
    simulated = hot[1]["loop_ua"] / typical[1]["loop_ua"]
    rows.append(Row("tt", "ratio_125_27", predicted, simulated, "bias"))

    # R3: the loop predicted without a body axis against a simulation with MN2's bulk on its source
    devices = cgm_bias.devices_at(table, *where[0][:3])
    flat = cgm_bias.solve_loop(devices, where[0][2], sizing.rb.value(resistance, where[0][1], where[0][3]), body=False)
    body_case = {"simulated_ua": body["loop_ua"], "predicted_without_body_ua": flat.mirrored * 1e6,
                 "simulated_with_body_ua": typical[1]["loop_ua"]}
    body_case["startup_pa"] = {case[0]: simulated["startup_ua"] * 1e6 for case, simulated in zip(where, simulations)}
    body_case["vcm_by_supply"] = {1.62: supplies[1.62], where[0][2]: typical[1]["vcm"], 1.98: supplies[1.98]}
    return rows, blocks, body_case
