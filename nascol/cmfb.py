import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import checkout, design, netlist, pdk, pvt, schematic, spec, spice, wiring

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "xschem" / "benches" / "cmfb.sch"
SYMBOLS = ROOT / "xschem"
COMMAND = "python -m nascol.cmfb"
CELLS = ("cgm_bias", "fc_ota")  # subcircuits the bench places; the runner includes them from the netlists

TEMPS = (-40.0, 125.0)
SUPPLIES = pvt.SUPPLIES
TYPICAL = pvt.block_corner("tt", 27.0, 1.8)  # the run that the hand ratio is compared with

START = 0.200  # V, output common mode above vcm in the operating point
START_BAND = 0.005  # V, how far the operating point may leave START before the run means nothing
LIMIT = 0.005  # V, largest error after the preamble
AGREEMENT = 0.20  # hand ratio against the simulated one, relative
EDGE = 1e-9  # s, rise and fall of every clock
LARGEST_STEP = 2e-9  # s; the run takes at least its stop time over this many points
# The servo conducts only in the operating point. Its gain and span keep Newton on a smooth curve.
SERVO = {"servo_conductance": 1e-6, "servo_gain": 300.0, "servo_span": 0.3}

CLUSTER = ("cmfb", "rbp", "rbn")  # nodes that hold their charge through phi2
OUTPUTS = ("outp", "outn")
TOPS = ("rtp", "rtn")  # refresh capacitor plates that join the outputs in phi2
NODES = ("cmfb", "rbp", "rbn", "rtp", "rtn", "outp", "outn")
DESIGNED = ("XCCP", "XCCN", "XCRP", "XCRN")


class BenchError(RuntimeError):
    pass


# CORNERS

def corners(path=pvt.LIMITS):
    """Each locked process with its res and cap corner, at both temperatures and both supplies of the grid."""
    return [pvt.block_corner(process, temp, vdd, res, cap)
            for process, _, _, res, cap in pvt.locked_corners(path) for temp in TEMPS for vdd in SUPPLIES]


def label(corner):
    return str(corner) + ("" if corner.res == "nom" else f" res {corner.res}")


# BENCH

@dataclass(frozen=True)
class Timing:
    cycles: int
    phase: float  # s, each of phi1 and phi2 in the preamble
    gap: float  # s, non-overlap
    autozero: float  # s
    amplify: float  # s
    edge: float = EDGE

    @property
    def period(self):
        return 2 * (self.gap + self.phase)

    @property
    def stop(self):
        return self.cycles * self.period + 2 * self.gap + self.autozero + self.amplify

    @classmethod
    def of(cls, design):
        return cls(design.refresh_cycles, design.refresh_phase, design.non_overlap, design.autozero, design.amplify)


def figure_names(cycles):
    return (["cm_initial_mv", "sink_offset_mv"] + [f"cm_cycle_{k}_mv" for k in range(1, cycles + 1)]
            + ["cm_autozero_mv", "cm_end_mv", "step_mv", "step_at_ns"])


def strip_cells(text):
    """The bench deck without the subcircuits that xschem expanded, and their names in order."""
    kept, cells, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside or len(words) < 2:
                raise BenchError(f"unexpected subcircuit line in the bench netlist: {line}")
            cells.append(words[1].lower())
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise BenchError(".ends without its .subckt in the bench netlist")
            inside = False
        elif not inside:
            kept.append(line)
    if inside:
        raise BenchError("the bench netlist ends inside a subcircuit")
    return "\n".join(kept) + "\n", cells


def bench_deck(rundir, schematic_path=BENCH):
    """The bench netlisted by xschem, with every cell left for setup.spice to include."""
    text = schematic.run_xschem(schematic_path, rundir, lvs=False, library=SYMBOLS)
    deck, cells = strip_cells(text)
    if sorted(cells) != sorted(CELLS):
        raise BenchError(f"the bench expands {', '.join(cells) or 'no cell'}, expected {', '.join(CELLS)}")
    if not re.search(r"^\.include setup\.spice\s*$", deck, re.MULTILINE):
        raise BenchError("the bench's control block does not include setup.spice")
    return deck


def setup_text(corner, timing, load, core, bias):
    """Models, cells and parameters of one run, which the bench includes from its run folder."""
    values = {
        "vdd": corner.vdd, "load": load, "cycles": timing.cycles, "phase": timing.phase, "gap": timing.gap,
        "edge": timing.edge, "autozero": timing.autozero, "amplify": timing.amplify, "start": START,
        "largest_step": LARGEST_STEP, **SERVO,
    }
    return "\n".join([
        f"* cmfb bench set-up, {corner}, res {corner.res}, cap {corner.cap}",
        pdk.model_header(corner.process, corner.temp, res=corner.res, cap=corner.cap).rstrip(),
        f".include {Path(core).resolve()}",
        f".include {Path(bias).resolve()}",
        *[f".param {name} = {value:.10g}" for name, value in values.items()],
        ".param period = {2 * (gap + phase)}",
        ".param stop = {cycles * period + 2 * gap + autozero + amplify}",
        design.bias_nodeset("xbias", corner.vdd, "vbcm"),
        "",
    ])


# JUDGEMENT

@dataclass
class Result:
    corner: pvt.Corner
    figures: dict  # name: value as printed
    problems: list = field(default_factory=list)
    gated: bool = True  # held to the bound after the preamble

    @property
    def passed(self):
        return not self.problems


def judge(corner, figures, cycles, gated=True):
    """A run passes when every figure is a number, the operating point put the outputs START above vcm and,
    where gated, the error after the last preamble cycle lies within LIMIT."""
    problems = []
    for name in figure_names(cycles):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            problems.append(f"{name} = {value!r} is not a number")
    if problems:
        return Result(corner, figures, problems, gated)

    start = figures["cm_initial_mv"]
    if abs(start - START * 1e3) > START_BAND * 1e3:
        problems.append(f"the operating point puts the outputs {start:.2f} mV from vcm, not {START * 1e3:g} mV")
    last = figures[f"cm_cycle_{cycles}_mv"]
    if gated and abs(last) > LIMIT * 1e3:
        problems.append(f"{last:+.2f} mV from vcm after the preamble, more than {LIMIT * 1e3:g} mV")
    return Result(corner, figures, problems, gated)


def read_log(text, cycles):
    """The figures of one run's ngspice output; a missing, repeated or garbled figure raises SpiceError."""
    return spice.parse_values(text, figure_names(cycles))


def run_corner(deck, corner, timing, load, core, bias, folder, gated=True):
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "setup.spice").write_text(setup_text(corner, timing, load, core, bias))
        figures = read_log(spice.run_deck(deck, folder), timing.cycles)
    except (spice.SpiceError, pdk.KitMissing, OSError) as error:
        return Result(corner, {}, [str(error)], gated)
    return judge(corner, figures, timing.cycles, gated)


def worst_point(readings):
    """(where, value) of the reading farthest from zero; the first one wins a tie."""
    if not readings:
        raise BenchError("no reading to pick the worst of")
    for where, value in readings:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{where}: {value!r} is not a number")
    return max(readings, key=lambda reading: abs(reading[1]))


# CAPACITANCE

@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    farads: float


CAPACITANCE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?f?")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def farads(text, where):
    match = CAPACITANCE.fullmatch(text.strip().lower())
    if not match:
        raise BenchError(f"{where}: {text!r} is not a capacitance")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def net_of(node):
    """The net of a node, in lower case; Magic names the pieces of a net NET__labelNxtM when it extracts resistance."""
    return wiring.net_of(node.lower())


def read_capacitors(path, cell=None):
    """Every capacitor element of a SPICE netlist, inside subcircuit CELL where it is given, with its two nets."""
    try:
        lines = netlist.logical_lines(Path(path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None

    found, inside, seen = [], cell is None, cell is None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = cell is None or (len(words) > 1 and words[1].lower() == cell.lower())
            seen = seen or inside
        elif keyword.startswith(".ends"):
            inside = cell is None
        elif inside and keyword.startswith("c"):
            where = f"{path}: {words[0]}"
            positional = [word for word in words[1:] if "=" not in word]
            named = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
            if len(positional) < 2:
                raise BenchError(f"{where} has no two nets")
            if len(positional) >= 3:
                value = positional[2]
            elif "c" in named:
                value = named["c"]
            else:
                raise BenchError(f"{where} has no value")
            found.append(Capacitor(words[0], net_of(positional[0]), net_of(positional[1]), farads(value, where)))
    if not seen:
        raise BenchError(f"no subcircuit {cell} in {path}")
    return found


INPUTS = {"inp": "vcm", "inn": "vcm"}  # both inputs sit on vcm, as on the bench
MOS_TERMINALS = {"cgd": ("g", "d"), "cgs": ("g", "s"), "cgb": ("g", "b"), "capbd": ("b", "d"), "capbs": ("b", "s")}


def model_deck(cell, core, bias):
    """An operating point of fc_ota at tt, 27 C, 1.8 V in the amplify state that prints the capacitances its
    models give each kit device."""
    lines = [
        "* fc_ota model capacitances, tt 27 C 1.8 V",
        pdk.model_header("tt", 27.0).rstrip(),
        ".option itl1=500",
        f".include {Path(core).resolve()}",
        f".include {Path(bias).resolve()}",
        "vdd vdd 0 1.8",
        "vss vss 0 0",
        "vphi2 phi2 0 1.8",
        "vphi1_b phi1_b 0 1.8",
        "vphi1 phi1 0 0",
        "vphi2_b phi2_b 0 0",
        "xbias vdd vss vbn vbp vcp vcn vcm vbcm cgm_bias",
        design.bias_nodeset("xbias", 1.8, "vbcm"),
        f"xota {' '.join(INPUTS.get(port.lower(), port.lower()) for port in cell.ports)} {cell.name}",
        "bservo cmfb vss i = 1e-6 * (v(cmfb) - v(vbcm) - 0.3 * tanh(1000 * ((v(outp) + v(outn)) / 2 - v(vcm))))",
        ".control",
        "op",
    ]
    for name, device in cell.devices.items():
        if device.model.startswith("cap_mim_"):
            lines.append(f"let {name.lower()}_c = @c.xota.{name.lower()}.c1[capacitance]")
            lines.append(f"print {name.lower()}_c")
        elif device.model.split("_")[0] in ("nfet", "pfet"):
            for quantity in MOS_TERMINALS:
                lines.append(f"let {name.lower()}_{quantity} = "
                             f"@m.xota.{name.lower()}.m{netlist.KIT_PREFIX}{device.model}[{quantity}]")
                lines.append(f"print {name.lower()}_{quantity}")
    return "\n".join(lines + [".endc", ".end", ""])


def model_capacitors(core, bias, folder, cell_name="fc_ota"):
    """The kit devices' own capacitances at the operating point, as two-terminal capacitors between their nets.

    Resistors carry none here. A MOS gate's transcapacitances to drain, source and bulk are taken with their
    sign turned, and the junctions are the models' capbd and capbs."""
    try:
        cell = netlist.read_subcircuit(core, cell_name)
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None
    names = []
    for name, device in cell.devices.items():
        if device.model.startswith("cap_mim_"):
            names.append(f"{name.lower()}_c")
        elif device.model.split("_")[0] in ("nfet", "pfet"):
            names += [f"{name.lower()}_{quantity}" for quantity in MOS_TERMINALS]
    values = spice.run(model_deck(cell, core, bias), folder, names)

    found = []
    for name, device in cell.devices.items():
        if device.model.startswith("cap_mim_"):
            found.append(Capacitor(name, net_of(device.pins[0]), net_of(device.pins[1]), values[f"{name.lower()}_c"]))
        elif device.model.split("_")[0] in ("nfet", "pfet"):
            pins = dict(zip("dgsb", (net_of(pin) for pin in device.pins)))
            for quantity, (first, second) in MOS_TERMINALS.items():
                value = values[f"{name.lower()}_{quantity}"]
                value = -value if quantity.startswith("cg") else value
                found.append(Capacitor(f"{name}.{quantity}", pins[first], pins[second], value))
    return found


def between(capacitors, first, second):
    """Farads of every capacitor with one end in FIRST and the other in SECOND."""
    first, second = set(first), set(second)
    return sum(item.farads for item in capacitors
               if (item.a in first and item.b in second) or (item.a in second and item.b in first))


def touching(capacitors, node, leave=()):
    """Farads of every capacitor with an end on NODE, but those named in LEAVE and those from NODE to itself."""
    return sum(item.farads for item in capacitors
               if item.name.split(".")[0].upper() not in leave and (item.a == node) != (item.b == node))


def hand_ratio(capacitors):
    """The part of the output common-mode error that one refresh cycle leaves.

    The loop brings cmfb back to the gate voltage that the sinks need at the end of every phase, so charge on a
    capacitor from the cluster to a driven node comes back each cycle and drops out. What is left is the charge
    that the cluster shares with the outputs, through Cc, against what phi2 adds through the refresh capacitors."""
    sense = between(capacitors, CLUSTER, OUTPUTS)
    refresh = between(capacitors, CLUSTER, TOPS)
    if not sense > 0 or not refresh > 0:
        raise BenchError(f"no capacitance from {'/'.join(CLUSTER)} to the outputs ({sense:g} F) or to the "
                         f"refresh plates ({refresh:g} F)")
    return sense / (sense + refresh), sense, refresh


def simulated_ratio(figures, cycles):
    """The least-squares ratio of each cycle's change of the error to the one before it."""
    errors = [figures["cm_initial_mv"]] + [figures[f"cm_cycle_{k}_mv"] for k in range(1, cycles + 1)]
    changes = [after - before for before, after in zip(errors, errors[1:])]
    if len(changes) < 2:
        raise BenchError(f"{cycles} cycles give no ratio")
    power = sum(change * change for change in changes[:-1])
    if not power > 0:
        raise BenchError("the error does not change from cycle to cycle")
    return sum(now * before for before, now in zip(changes, changes[1:])) / power


def agrees(hand, simulated, bound=AGREEMENT):
    if not all(isinstance(value, float) and math.isfinite(value) for value in (hand, simulated)) or simulated <= 0:
        return False
    return abs(hand - simulated) <= bound * simulated


# COMMAND

def check_ports(path, cell):
    """The bench wires each cell in the pin order of its symbol, so a netlist in any other order is refused."""
    try:
        ports = [port.lower() for port in netlist.read_subcircuit(path, cell).ports]
        pins = [pin.lower() for pin in schematic.symbol_pins(SYMBOLS / f"{cell}.sym")]
    except (OSError, ValueError) as error:
        raise BenchError(str(error)) from None
    if ports != pins:
        raise BenchError(f"{path}: {cell} has the ports {' '.join(ports)}, the bench wires {' '.join(pins)}")


def run(core, bias, build, design, jobs=2):
    build = Path(build)
    check_ports(core, "fc_ota")
    check_ports(bias, "cgm_bias")
    deck = bench_deck(build / "xschem")
    timing = Timing.of(design)
    cases = [(corner, True) for corner in corners()] + [(TYPICAL, False)]

    def one(case):
        corner, gated = case
        return run_corner(deck, corner, timing, design.load, core, bias, build / corner.name, gated)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, cases))
    return results[:-1], results[-1], timing


def print_results(results, timing):
    names = ["cm_initial_mv", "sink_offset_mv", "cm_cycle_1_mv", f"cm_cycle_{(timing.cycles + 1) // 2}_mv",
             f"cm_cycle_{timing.cycles}_mv", "cm_autozero_mv", "cm_end_mv", "step_mv"]
    shown = [name.removeprefix("cm_").removesuffix("_mv").replace("_offset", "") for name in names]
    print(f"{'corner':28s} " + " ".join(f"{name:>9s}" for name in shown) + "  (mV)")
    for result in results:
        cells = [f"{result.figures[name]:9.3f}" if name in result.figures else f"{'-':>9s}" for name in names]
        print(f"{label(result.corner):28s} " + " ".join(cells) + ("" if result.gated else "  (not gated)"))
        for problem in result.problems:
            print(f"  FAIL {problem}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="transient of fc_ota with its SC CMFB")
    parser.add_argument("--core", default="build/netlist/fc_ota.spice")
    parser.add_argument("--bias", default="build/netlist/cgm_bias.spice")
    parser.add_argument("--capacitors", default=None,
                        help="netlist whose capacitors feed the hand ratio, extracted or not (the core netlist)")
    parser.add_argument("--design", default=str(spec.DEFAULT))
    parser.add_argument("--build", default="build/cmfb")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2, 3))
    arguments = parser.parse_args(argv)

    started = time.time()
    try:
        design = spec.load(arguments.design)
        results, typical, timing = run(arguments.core, arguments.bias, arguments.build, design, arguments.jobs)
    except (BenchError, schematic.NetlistError, spec.SpecError, pvt.CornerError, pdk.KitMissing, OSError) as error:
        print(f"cmfb: FAIL {error}")
        return 1

    print(f"cmfb: {len(results) + 1} runs {checkout.run_name(ROOT)}, {time.time() - started:.0f} s")
    print_results(results + [typical], timing)
    ok = all(result.passed for result in results)
    complete = [result for result in results if all(name in result.figures for name in figure_names(timing.cycles))]
    for name in figure_names(timing.cycles)[:-1]:
        if complete:
            where, value = worst_point([(label(result.corner), result.figures[name]) for result in complete])
            print(f"worst {name} = {value:.3f} at {where}")

    # HAND RATIO
    capacitors_from = arguments.capacitors or arguments.core
    try:
        found = read_capacitors(capacitors_from, "fc_ota")
        found += model_capacitors(capacitors_from, arguments.bias, Path(arguments.build) / "capacitance")
        hand, sense, refresh = hand_ratio(found)
        if not typical.passed:
            raise BenchError(f"the run at {label(TYPICAL)} failed: {'; '.join(typical.problems)}")
        simulated = simulated_ratio(typical.figures, timing.cycles)
    except (BenchError, spice.SpiceError, pdk.KitMissing) as error:
        print(f"cmfb: FAIL hand ratio: {error}")
        return 1
    for node in NODES:
        print(f"{node:5s} {touching(found, node) * 1e15:8.2f} fF in all, {touching(found, node, DESIGNED) * 1e15:8.2f} fF "
              "besides Cc and Cr")
    held = agrees(hand, simulated)
    print(f"hand ratio {hand:.4f} (Cc {sense * 1e15:.2f} fF, Cr {refresh * 1e15:.2f} fF, {capacitors_from}), "
          f"simulated {simulated:.4f} at {label(TYPICAL)}, {abs(hand - simulated) / simulated * 100:.1f}% apart, "
          f"{'within' if held else 'more than'} {AGREEMENT * 100:g}%")

    ok = ok and held
    failed = [label(result.corner) for result in results if not result.passed]
    print(f"cmfb: {'PASS' if ok else 'FAIL'}, {len(results) - len(failed)} of {len(results)} corners within "
          f"{LIMIT * 1e3:g} mV after {timing.cycles} cycles" + (f", failed {', '.join(failed)}" if failed else ""))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
