import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design, pdk, pvt, spice
from .pvt import Corner

ROOT = Path(__file__).resolve().parents[1]
DEVICES = design.CORE
QUANTITIES = ("vds", "vdsat", "id", "gm")

LIMIT = 0.050  # V, |VDS| - |VDSsat| must exceed this
RATIO = 1.25  # Ip against Itail
SWING = 0.25  # V, each output either side of vcm
HOLD = 1e-9  # A, largest current left in an output source
SERVO_GAIN = 1e8  # V/A
CASES = {"rest": 0, "hi": 1, "lo": -1}  # outp at, above or below vcm
TITLES = {0: "OUTPUTS AT VCM", 1: "OUTP ABOVE VCM", -1: "OUTP BELOW VCM"}
NODES = ("outp", "outn", "inp", "inn", "cmfb")
BIAS_LINES = ("vbn", "vbp", "vcp", "vcn", "vbcm")

# CMFB in the amplify state: phi2 closes the refresh capacitors across Cc, phi1 stays open
AMPLIFY = {"phi1": False, "phi1_b": True, "phi2": True, "phi2_b": False}
CMFB_R = 1e12  # ohm, from the common-mode servo to the cmfb port
# The junctions of the CMFB switches on cmfb each carry ngspice's gmin, 1e-12 S by default, which outweighs
# CMFB_R and pulls cmfb towards mid-supply. The benches lower gmin so that the servo sets cmfb.
GMIN = 1e-15  # S
SINK_GUESS = 0.6  # V, near vbcm at every grid point, only for the nodeset of cmfb


def clock_nets(supply, ground="vss"):
    """The clock ports of a core in the amplify state, high at the core's own supply."""
    return {phase: supply if high else ground for phase, high in AMPLIFY.items()}


# vcm is the middle of the window that the probed corners share at each supply.
VCM = {1.62: 0.90, 1.8: 0.99, 1.98: 1.08}

CORNERS = (
    Corner("ss", -40, 1.62, VCM[1.62], 1.0),
    Corner("ff", 125, 1.98, VCM[1.98], 1.8),
)
TYPICAL = Corner("tt", 27, 1.8, VCM[1.8], 1.0)

# On the lines of cgm_bias at the two corners of the reference run and at the hot corners at 1.62 V, which failed
# on the bench's references at 1.8 times the current. A test runs these, and the command line runs the whole grid.
BLOCK_CORNERS = (
    Corner("ss", -40, 1.62, None, 1.0, "high", "high"),
    Corner("ff", 125, 1.98, None, 1.0, "low", "low"),
    Corner("ss", 125, 1.62, None, 1.0, "high", "high"),
    Corner("ff", 125, 1.62, None, 1.0, "low", "low"),
)


@dataclass(frozen=True)
class BenchBias:
    itail: float  # A at 27 C
    ip: float  # A at 27 C
    vcp_from: str = "M5"  # device whose finger makes the vcp diode
    vcp_stretch: float = 2.0  # diode length against that finger's
    vcp_current: float = 1.0  # diode current against the branch current
    vcn_from: str = "M9"
    vcn_stretch: float = 4.0
    vcn_current: float = 1.0


# Each cascode gate comes from a diode of one finger of a core device, made longer and run at a multiple of
# the branch current, as in a wide-swing bias. The forced currents are those the references were drawn for.
BENCH_BIAS = BenchBias(7.5e-6, 10e-6)
PORTS = design.CORE_PORTS


class NetlistError(RuntimeError):
    pass


# NETLIST

def read_netlist(path):
    """The sized core of a netlist, as the bench needs it: every device of the core, kit 1.8 V FETs only."""
    try:
        cell = design.read(path, "fc_ota")
        cell.sizes(DEVICES)
    except design.DesignError as error:
        raise NetlistError(f"{path}: {error}") from None
    if sorted(cell.ports) != sorted(PORTS):
        raise NetlistError(f"fc_ota ports are {' '.join(cell.ports)}, the bench drives {' '.join(PORTS)}")
    for name in DEVICES:
        model = cell.devices[name].model
        if model not in pdk.DEVICES.values():
            raise NetlistError(f"X{name} is a {model}, not a kit 1.8 V FET")
    return cell


# BENCH

def replica(name, size, drain, gate, source, bulk):
    """A bench copy of a core device."""
    return f"x{name} {drain} {gate} {source} {bulk} {size.model} L={size.length:g} W={size.width:g} nf={size.fingers}"


def long_finger(name, size, drain, gate, source, bulk, stretch):
    """One finger of a core device with its length multiplied by stretch."""
    finger = size.width / size.fingers
    return f"x{name} {drain} {gate} {source} {bulk} {size.model} L={size.length * stretch:g} W={finger:g} nf=1"


def device_path(case, name, cell):
    return f"m.x{case}.x{name.lower()}.m{cell.devices[name].model}"


def value_name(case, name, quantity):
    return f"{case}_{name}_{quantity}".lower()


def bias_lines(cells, itail, ip, bias=BENCH_BIAS):
    """Replica references that make vbn, vbp, vcp, vcn and vbcm from forced currents; vcm, vdd and vss are nets."""
    branch = ip - itail / 2
    return [
        "* TAIL REFERENCE",
        f"itail vdd vbn {itail:g}",
        replica("rpa", cells["M1"], "vbn", "vcm", "rtail", "vss"),
        replica("rpb", cells["M2"], "vbn", "vcm", "rtail", "vss"),
        replica("r0", cells["M0"], "rtail", "vbn", "vss", "vss"),
        "",
        "* PMOS SOURCE REFERENCE",
        f"ip vbp vss {branch:g}",
        f"ipair rfold vss {itail / 2:g}",
        replica("r3", cells["M3"], "rfold", "vbp", "vdd", "vdd"),
        replica("r5", cells["M5"], "vbp", "vcp", "rfold", "vdd"),
        "",
        "* CASCODE REFERENCES",
        f"icp vcp vss {branch * bias.vcp_current:g}",
        long_finger("rcp", cells[bias.vcp_from], "vcp", "vcp", "vdd", "vdd", bias.vcp_stretch),
        f"icn vdd vcn {branch * bias.vcn_current:g}",
        long_finger("rcn", cells[bias.vcn_from], "vcn", "vcn", "vss", "vss", bias.vcn_stretch),
        "",
        "* SINK GATE REFERENCE, START OF THE COMMON-MODE SERVO",
        f"ibcm vdd vbcm {branch:g}",
        replica("r9", cells["M9"], "vbcm", "vbcm", "vss", "vss"),
    ]


def bench_deck(cell, corner, bias=BENCH_BIAS, block=None):
    """The servoed core on the bench's replica references, or on the lines of a cgm_bias netlist (block)."""
    scale = corner.current_scale
    itail, ip = bias.itail * scale, bias.ip * scale

    lines = [
        f"* fc_ota headroom bench, {corner}",
        pdk.model_header(corner.process, corner.temp, res=corner.res, cap=corner.cap).rstrip(),
        f".option itl1=500 gmin={GMIN:g}",
        ".include fc_ota.spice",
        f"vdd vdd 0 {corner.vdd:g}",
        "vss vss 0 0",
    ]
    if block is None:
        if corner.vcm is None:
            raise NetlistError(f"{corner}: the bench's references need a vcm")
        lines += [f"vcm vcm 0 {corner.vcm:g}", "", *bias_lines(cell.devices, itail, ip, bias)]
    else:
        lines += [
            "",
            "* BIAS LINES OF CGM_BIAS",
            ".include cgm_bias.spice",
            "xbias vdd vss vbn vbp vcp vcn vcm vbcm cgm_bias",
            design.bias_nodeset("xbias", corner.vdd, "vbcm"),
        ]

    # The servo outputs are clamped to the rails. Unclamped, Newton can settle on a false solution with a sink
    # gate at hundreds of volts, where the model's current folds back.
    for case, sign in CASES.items():
        pins = {port: f"{port}_{case}" for port in PORTS}
        pins.update(vdd="vdd", vss="vss", vbn="vbn", vbp="vbp", vcp="vcp", vcn="vcn", vcm="vcm", vbcm="vbcm",
                    **clock_nets("vdd"))
        high, low = SWING * sign, SWING * -sign
        lines += [
            "",
            f"* SERVOED CORE, {TITLES[sign]}",
            f"x{case} {' '.join(pins[port] for port in cell.ports)} fc_ota",
            f"vop_{case} {pins['outp']} vcm {high:g}",
            f"von_{case} {pins['outn']} vcm {low:g}",
            f"bdiff_{case} vid_{case} 0 v = max(-0.5, min(0.5, {-SERVO_GAIN:g}*(i(vop_{case}) - i(von_{case}))))",
            f"einp_{case} {pins['inp']} vcm vid_{case} 0 0.5",
            f"einn_{case} {pins['inn']} vcm vid_{case} 0 -0.5",
            f"bcm_{case} cset_{case} 0 v = max(0, min({corner.vdd:g}, v(vbcm) + {SERVO_GAIN:g}*(i(vop_{case}) + i(von_{case}))))",
            f"rcm_{case} cset_{case} {pins['cmfb']} {CMFB_R:g}",
            f".nodeset v({pins['cmfb']})={SINK_GUESS:g}",
        ]

    control = ["op"]
    for case in CASES:
        for name in DEVICES:
            path = device_path(case, name, cell)
            for quantity in QUANTITIES:
                control.append(f"let {value_name(case, name, quantity)} = @{path}[{quantity}]")
        for port in NODES:
            control.append(f"let {case}_{port} = v({port}_{case})")
        for port, source in (("outp", "vop"), ("outn", "von")):
            control.append(f"let {case}_{port}_current = i({source}_{case})")
    for node in BIAS_LINES + ("vcm",):
        control.append(f"let bias_{node} = v({node})")
    control += [f"print {name}" for name in output_names()]

    lines += ["", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def output_names():
    names = []
    for case in CASES:
        names += [value_name(case, name, quantity) for name in DEVICES for quantity in QUANTITIES]
        names += [f"{case}_{port}" for port in NODES]
        names += [f"{case}_{port}_current" for port in ("outp", "outn")]
    names += [f"bias_{node}" for node in BIAS_LINES + ("vcm",)]
    return names


# JUDGEMENT

@dataclass
class Row:
    case: str
    device: str
    vds: float
    vdsat: float

    @property
    def headroom(self):
        return abs(self.vds) - abs(self.vdsat)

    @property
    def margin(self):
        return self.headroom - LIMIT


@dataclass
class Verdict:
    rows: list
    ratios: dict
    problems: list

    @property
    def worst(self):
        return min(self.rows, key=lambda row: row.margin) if self.rows else None

    @property
    def passed(self):
        return not self.problems and bool(self.rows)


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return None
    return float(value) if math.isfinite(value) else None


def judge(table):
    """table: {case: {device: {"vds", "vdsat", "id"}}}. Every device must clear LIMIT and Ip must reach RATIO * Itail."""
    rows, ratios, problems = [], {}, []
    if not table:
        return Verdict(rows, ratios, ["no device table"])

    for case in CASES:
        devices = table.get(case)
        if devices is None:
            problems.append(f"{case}: no devices")
            continue
        usable = {}
        for name in DEVICES:
            values = devices.get(name)
            if values is None:
                problems.append(f"{case}: {name} missing")
                continue
            numbers = {key: _number(values.get(key)) for key in ("vds", "vdsat", "id")}
            bad = [key for key, number in numbers.items() if number is None]
            if bad:
                problems.append(f"{case}: {name} {', '.join(bad)} not a number")
                continue
            usable[name] = numbers
            row = Row(case, name, numbers["vds"], numbers["vdsat"])
            rows.append(row)
            if not row.margin > 0:
                problems.append(f"{case}: {name} |VDS| - |VDSsat| = {row.headroom * 1e3:.1f} mV, needs more than {LIMIT * 1e3:g} mV")

        if all(name in usable for name in ("M0", "M3", "M4")):
            tail = abs(usable["M0"]["id"])
            source = min(abs(usable["M3"]["id"]), abs(usable["M4"]["id"]))
            ratio = source / tail if tail > 0 else math.nan
            ratios[case] = ratio
            if not ratio >= RATIO:
                problems.append(f"{case}: Ip/Itail = {ratio:.4f}, needs at least {RATIO:g}")
        else:
            problems.append(f"{case}: Ip/Itail cannot be formed")

    return Verdict(rows, ratios, problems)


def table_from_values(values):
    table = {}
    for case in CASES:
        table[case] = {
            name: {quantity: values.get(value_name(case, name, quantity)) for quantity in QUANTITIES}
            for name in DEVICES
        }
    return table


def held(values):
    """The outputs are pinned by sources, and the servos must leave no current in them."""
    problems = []
    for case in CASES:
        for port in ("outp", "outn"):
            current = values[f"{case}_{port}_current"]
            if not abs(current) < HOLD:
                problems.append(f"{case}: servo left {current * 1e9:.3f} nA in the {port} source")
    return problems


@dataclass
class CornerResult:
    corner: Corner
    verdict: Verdict
    values: dict
    bias: BenchBias = BENCH_BIAS


def judge_output(text):
    """Verdict on the printed output of one bench run."""
    try:
        values = spice.parse_values(text, output_names())
    except spice.SpiceError as error:
        return Verdict([], {}, [str(error)]), {}
    verdict = judge(table_from_values(values))
    verdict.problems += held(values)
    return verdict, values


def run_corner(cell, corner, folder, bias=BENCH_BIAS, block=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fc_ota.spice").write_text(cell.text)
    if block is not None:
        (folder / "cgm_bias.spice").write_text(block)
    try:
        text = spice.run_deck(bench_deck(cell, corner, bias, block), folder)
        verdict, values = judge_output(text)
    except (spice.SpiceError, pdk.KitMissing) as error:
        verdict, values = Verdict([], {}, [str(error)]), {}
    result = CornerResult(corner, verdict, values, bias)
    with open(folder / "report.txt", "w") as report:
        print_result(result, report)
    return result


def run_all(netlist_path, corners=CORNERS, build=None, bias=BENCH_BIAS, block_path=None, jobs=2):
    build = Path(build) if build else ROOT / "build" / "headroom"
    cell = read_netlist(netlist_path)
    block = None
    if block_path is not None:
        try:
            block = Path(block_path).read_text()
        except OSError as error:
            raise NetlistError(str(error)) from None
        build = build / "cgm_bias"
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(lambda corner: run_corner(cell, corner, build / corner.name, bias, block), corners))


def locked_points(path=pvt.LIMITS):
    """Each corner of the locked table at its own temperature and supply, on the lines of cgm_bias."""
    return [pvt.block_corner(*corner) for corner in pvt.locked_corners(path)]


# SUMMARY OVER THE GRID

@dataclass(frozen=True)
class Least:
    device: str
    margin: float  # V
    point: str
    case: str


def least_margins(results):
    """The least margin of each device over every point and case."""
    least = {}
    for result in results:
        for row in result.verdict.rows:
            found = least.get(row.device)
            if found is None or row.margin < found.margin:
                least[row.device] = Least(row.device, row.margin, result.corner.name, row.case)
    return least


def tightest(least):
    return min(least.values(), key=lambda item: item.margin) if least else None


def grid_problems(results, corners):
    """Every problem of every point, a point that did not run and a device never read."""
    problems = []
    names = [result.corner.name for result in results]
    for corner in corners:
        if names.count(corner.name) != 1:
            problems.append(f"{corner.name}: {names.count(corner.name)} results, expected 1")
    for result in results:
        problems += [f"{result.corner.name}: {problem}" for problem in result.verdict.problems]
    least = least_margins(results)
    problems += [f"{name}: no reading at any point" for name in DEVICES if name not in least]
    return problems


def print_point(result, out=None):
    out = out or sys.stdout
    verdict, values = result.verdict, result.values
    vcm = values.get("bias_vcm", math.nan)
    tail = abs(values.get(value_name("rest", "M0", "id"), math.nan))
    ratio = min(verdict.ratios.values(), default=math.nan)
    worst = verdict.worst
    margin, device, case = (worst.margin * 1e3, worst.device, worst.case) if worst else (math.nan, "-", "-")
    print(f"{result.corner.name:15} {result.corner.res:5} {vcm:8.3f} {tail * 1e6:11.3f} {ratio:9.4f} "
          f"{margin:12.1f} {device:>6} {case:>5}  {'PASS' if verdict.passed else 'FAIL'}", file=out)


def print_summary(results, out=None):
    out = out or sys.stdout
    least = least_margins(results)
    print(f"\nleast margin of each device over {len(results)} points (margin = |VDS| - |VDSsat| - 50 mV)", file=out)
    print(f"{'device':6} {'margin (mV)':>12} {'point':15} {'case':>5}", file=out)
    for name in DEVICES:
        item = least.get(name)
        if item is None:
            print(f"{name:6} {'no reading':>12}", file=out)
        else:
            print(f"{name:6} {item.margin * 1e3:12.1f} {item.point:15} {item.case:>5}", file=out)
    ratios = [(ratio, result.corner.name, case) for result in results for case, ratio in result.verdict.ratios.items()]
    if ratios:
        ratio, point, case = min(ratios, key=lambda item: item[0])
        print(f"least Ip/Itail {ratio:.4f} at {point} ({case})", file=out)
    worst = tightest(least)
    if worst is not None:
        print(f"tightest point {worst.point}, {worst.margin * 1e3:.1f} mV ({worst.device}, {worst.case})", file=out)


def print_result(result, out=None):
    out = out or sys.stdout
    corner, verdict, values = result.corner, result.verdict, result.values
    bias = result.bias
    if corner.vcm is None:
        vcm = values.get("bias_vcm", math.nan) if values else math.nan
        print(f"\n{corner}, res {corner.res}, on the lines of cgm_bias, vcm {vcm:.3f} V", file=out)
    else:
        print(f"\n{corner}, vcm {corner.vcm:g} V", file=out)
        print(
            f"bench references: Itail {bias.itail * corner.current_scale * 1e6:g} uA, Ip {bias.ip * corner.current_scale * 1e6:g} uA "
            f"(x{corner.current_scale:g} of 27 C)",
            file=out,
        )
        print(
            f"cascode diodes: vcp from one finger of {bias.vcp_from} at L x{bias.vcp_stretch:g} and I x{bias.vcp_current:g}, "
            f"vcn from one finger of {bias.vcn_from} at L x{bias.vcn_stretch:g} and I x{bias.vcn_current:g}",
            file=out,
        )
    if values:
        print("bias: " + ", ".join(f"{node} {values[f'bias_{node}']:.3f} V" for node in BIAS_LINES), file=out)
        for case in CASES:
            print(
                f"{case}: outp {values[f'{case}_outp']:.3f} V, outn {values[f'{case}_outn']:.3f} V, "
                f"inp-inn {(values[f'{case}_inp'] - values[f'{case}_inn']) * 1e3:.3f} mV, cmfb {values[f'{case}_cmfb']:.3f} V",
                file=out,
            )
    if verdict.rows:
        header = f"{'device':6}" + "".join(f"{case + ' |VDS|':>11}{'|VDSsat|':>10}{'margin':>8}" for case in CASES)
        print(header + "   (margin = |VDS| - |VDSsat| - 50 mV, in mV)", file=out)
        by_key = {(row.case, row.device): row for row in verdict.rows}
        for name in DEVICES:
            cells = []
            for case in CASES:
                row = by_key.get((case, name))
                cells.append(
                    f"{abs(row.vds):11.3f}{abs(row.vdsat):10.3f}{row.margin * 1e3:8.1f}" if row else f"{'-':>11}{'-':>10}{'-':>8}"
                )
            print(f"{name:6}" + "".join(cells), file=out)
        worst = verdict.worst
        print(f"worst margin {worst.margin * 1e3:.1f} mV ({worst.device}, {worst.case})", file=out)
        if values:
            for case in CASES:
                tail = values[value_name(case, "M0", "id")]
                source = values[value_name(case, "M3", "id")]
                print(f"{case}: Itail {abs(tail) * 1e6:.3f} uA, Ip {abs(source) * 1e6:.3f} uA, Ip/Itail {verdict.ratios.get(case, math.nan):.4f}", file=out)
    for problem in verdict.problems:
        print(f"FAIL {problem}", file=out)
    print(f"{corner}: {'PASS' if verdict.passed else 'FAIL'}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascol.headroom", description="operating-point headroom check of fc_ota")
    parser.add_argument("netlist", help="netlist holding .subckt fc_ota (build/netlist/fc_ota.spice)")
    parser.add_argument("--build", help="run folder root (build/headroom)")
    parser.add_argument("--bias", help="netlist of cgm_bias, whose lines then bias the core at every point of the 30-point grid")
    parser.add_argument("--locked", action="store_true", help="with --bias, the five corners of the locked table "
                        "instead of the grid")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at a time (2)")
    arguments = parser.parse_args(argv)
    if arguments.locked and not arguments.bias:
        parser.error("--locked runs on the lines of cgm_bias and needs --bias")

    try:
        corners = (locked_points() if arguments.locked else pvt.grid()) if arguments.bias else CORNERS
        results = run_all(arguments.netlist, corners, build=arguments.build, block_path=arguments.bias, jobs=arguments.jobs)
    except (NetlistError, pdk.KitMissing, spice.SpiceError, pvt.CornerError) as error:
        print(f"FAIL {error}")
        return 1

    if arguments.bias:
        print(f"{'point':15} {'res':5} {'vcm (V)':>8} {'Itail (uA)':>11} {'Ip/Itail':>9} {'worst (mV)':>12} {'device':>6} {'case':>5}")
        for result in results:
            print_point(result)
        print_summary(results)
        problems = grid_problems(results, corners)
        if problems:
            print()
        for problem in problems:
            print(f"FAIL {problem}")
        passed = sum(result.verdict.passed for result in results)
        print(f"\nheadroom: {'FAIL' if problems else 'PASS'}, {passed} of {len(corners)} points pass")
        return 1 if problems else 0

    for result in results:
        print_result(result)
    passed = len(results) == len(corners) and all(result.verdict.passed for result in results)
    print(f"\nheadroom: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
