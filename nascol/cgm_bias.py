import functools
import math
import os
import re
import weakref
from dataclasses import dataclass, field
from pathlib import Path

from scipy.optimize import brentq

from . import design, fc_ota, ic, lookup, resistors, schematic, sweep
from .design import Segment, Size
from .fc_ota import SolveError, settle, diode_vgs as diode

# LOOP AND MIRROR UNITS
UNIT_CURRENT = 1.25e-6  # A per finger of every mirror device at tt, 27 C
CORE_FINGERS = 2  # MN1, MP1 and MP2
K = 4  # MN2 against MN1
MIRROR_LENGTH = 2.0  # um, every device whose gate is nb or pb
CASCODE_MARGIN = 0.080  # V above VDSsat for M3 and M9 at tt, 27 C, 1.8 V
VCM_MARGIN = 0.080  # V above the tail's VDSsat
STARTUP_LENGTH = 1.0  # um, the injector from pb into nb
PULLUP_LENGTH = 8.0  # um, one PMOS finger whose gate is vcn
DETECTOR_FINGERS = 2  # NMOS mirror fingers on nb that hold the injector's gate low once the loop runs
TYPICAL = ("tt", 27.0, 1.8)


def nfet(name, fingers, length=MIRROR_LENGTH):
    return Size(name, "nfet_01v8", sweep.FINGER_WIDTH["nfet_01v8"] * fingers, length, fingers)


def pfet(name, fingers, length=MIRROR_LENGTH):
    return Size(name, "pfet_01v8", sweep.FINGER_WIDTH["pfet_01v8"] * fingers, length, fingers)


def units(current):
    """Mirror fingers that carry a current at tt, 27 C; the currents of the plan are whole units."""
    count = current / UNIT_CURRENT
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise SolveError(f"{current * 1e6:g} uA is not a whole number of {UNIT_CURRENT * 1e6:g} uA units")
    return int(round(count))


# RESISTOR

# RB and the vcm resistor: a flat type and a positive-TC type, split so the loop current stays flat
KINDS = ("xhigh_po_0p35", "generic_nd")


@dataclass(frozen=True)
class Resistor:
    """Kit resistor segments in series; value(temp, res) from a resistance function of the segments."""
    segments: tuple

    def value(self, resistance, temp, res="nom"):
        return sum(resistance(segment.kind, segment.length, res, temp) for segment in self.segments)


# CONSTANT-GM LOOP

@dataclass
class Loop:
    current: float  # A in the MN2 branch
    nb: float  # V, NMOS gate line
    pb: float  # V, PMOS gate line
    source: float  # V, source of MN2 on RB
    rb: float  # ohm at this corner
    mirrored: float = math.nan  # A in the MN1 branch


# Solved loops of each table set, by corner, supply, RB and body; the sizing asks for the same loop many
# times. The tables are held weakly, so the cache never keeps a table set alive.
LOOPS = weakref.WeakKeyDictionary()


def solve_loop(devices, vdd, rb, body=True):
    """MN1 diode fed by MP2, MN2 (K times wider) on RB fed by the MP1 diode; equal mirror currents are not assumed.

    With body False, MN2 is looked up at VSB = 0, as a table without a body axis would predict.
    """
    solved = LOOPS.setdefault(devices.tables, {})
    key = (devices.corner, vdd, rb, body)
    if key not in solved:
        solved[key] = _solve_loop(devices, vdd, rb, body)
    return solved[key]


def _solve_loop(devices, vdd, rb, body):
    mn1, mn2 = nfet("MN1", CORE_FINGERS), nfet("MN2", K * CORE_FINGERS)
    mp1, mp2 = pfet("MP1", CORE_FINGERS), pfet("MP2", CORE_FINGERS)

    def state(current):
        pb = vdd - diode(devices, mp1, current)
        source = current * rb
        nb = source + devices.vgs(mn2, current, max(pb - source, sweep.VDS[0]), source if body else 0.0)
        fed = devices.current(mp2, vdd - pb, max(vdd - nb, sweep.VDS[0]), 0.0)
        return pb, source, nb, fed

    def residual(current):
        pb, source, nb, fed = state(current)
        return diode(devices, mn1, fed) - nb

    # The on-state is the first sign change of the residual upwards from 50 nA; the zero-current
    # state of the loop lies below the scan.
    bracket, previous = None, None
    for step in range(60):
        current = 0.05e-6 * 1.15 ** step
        try:
            value = residual(current)
        except lookup.LookupRangeError:
            if previous is None:
                continue  # far below the on-state a mirror can sit beyond the swept VDS
            break
        if previous is not None and (previous[1] > 0) != (value > 0):
            bracket = (previous[0], current)
            break
        previous = (current, value)
    if bracket is None:
        raise SolveError(f"the constant-gm loop with RB = {rb / 1e3:.3g} kohm has no on-state the tables reach")
    current = brentq(residual, *bracket, xtol=1e-13, rtol=1e-10)
    pb, source, nb, mirrored = state(current)

    # With RB far too small the loop still has a solution, with pb pulled near vss and MN2 in triode.
    vds = pb - source
    vdsat = devices.point(mn2, max(vds, sweep.VDS[0]), source if body else 0.0, quantities=("vdsat",),
                          id_w=current / mn2.width)["vdsat"]
    if vds < vdsat:
        raise SolveError(f"the constant-gm loop with RB = {rb / 1e3:.3g} kohm settles at {current * 1e6:.3g} uA with "
                         f"MN2 in triode (VDS {vds:.3f} V, VDSsat {vdsat:.3f} V)")
    return Loop(current, nb, pb, source, rb, mirrored)


def mirror_current(devices, size, vgs, vds):
    """Current of a mirror output; beyond the top of the VDS sweep it rises with the gds found there."""
    top = sweep.VDS[-1]
    if vds <= top:
        return devices.current(size, vgs, max(vds, sweep.VDS[0]), 0.0)
    values = devices.point(size, top, 0.0, quantities=("id", "gds"), vgs=vgs)
    return values["id"] + values["gds"] * (vds - top)


# SQUARE LAW OF THE THESIS

def square_law_current(mobility_cox, aspect_1, aspect_2, rb):
    """IB = 2 / (mu Cox RB^2) (sqrt(L1/W1) - sqrt(L2/W2))^2, the thesis's equation 12."""
    return 2 / (mobility_cox * rb ** 2) * (math.sqrt(1 / aspect_1) - math.sqrt(1 / aspect_2)) ** 2


def square_law_gm(rb, k):
    """gm2 = 2 / RB (1 - 1/sqrt(K)), the thesis's equation 13."""
    return 2 / rb * (1 - 1 / math.sqrt(k))


def mobility_cox(technology, device, corner, temp, length, vsb=0.0):
    """mu0 Cox' from the extracted technology current, I0 = 2 n0 mu0 Cox' UT^2."""
    n0, i0 = technology.at(device, corner, temp, length, vsb)
    return i0 / (2 * n0 * ic.thermal_voltage(temp) ** 2)


# SIZES OF THE BLOCK

@dataclass(frozen=True)
class Sizing:
    """Everything the schematic needs: loop resistor, leg fingers, cascode diode lengths, vcm resistor."""
    rb: Resistor
    rcm: Resistor
    vcp_length: float  # um, one finger of M5's width
    vcn_length: float  # um, one finger of M9's width
    itail: float  # A at tt, 27 C, the core's tail that the legs mirror
    ip: float  # A at tt, 27 C, each PMOS source of the core
    startup_length: float = STARTUP_LENGTH


def leg_fingers(itail, ip):
    """Mirror fingers of each leg at the OTA's currents."""
    branch = ip - itail / 2
    return {
        "tail": units(itail),  # PMOS into vbn
        "branch_sink": units(branch),  # NMOS out of vbp
        "pair_sink": units(itail / 2),  # NMOS out of the folding replica
        "vcp_sink": units(branch),  # NMOS out of the vcp diode
        "vcn_source": units(branch),  # PMOS into the vcn diode
        "vcm_source": units(itail / 2),  # PMOS into the pair replica of the vcm leg
    }


@dataclass
class Block:
    """Predicted lines and currents of the bias block at one corner."""
    loop: Loop
    lines: dict
    currents: dict = field(default_factory=dict)
    injector: float = math.nan  # A, bound on the start-up injector once the loop runs

    @property
    def supply_current(self):
        return sum(self.currents.values())


def predict_block(devices, core, sizing, vdd, resistance, res="nom", body=True):
    """The loop, every leg current from its mirror at its own VDS, and the lines of the legs."""
    temp = devices.corner.temp
    rb = sizing.rb.value(resistance, temp, res)
    loop = solve_loop(devices, vdd, rb, body)
    fingers = leg_fingers(sizing.itail, sizing.ip)
    sink_gate, source_gate = loop.nb, vdd - loop.pb

    def sink(name, node):
        return mirror_current(devices, nfet(name, fingers[name]), sink_gate, node)

    def source(name, node):
        return mirror_current(devices, pfet(name, fingers[name]), source_gate, vdd - node)

    currents = {"loop": loop.current + loop.mirrored}
    lines = {}

    # vcm: pair replica diode on a resistor from the loop's own resistor types
    pair = core["M1"]
    rcm = sizing.rcm.value(resistance, temp, res)

    def vcm_step(state):
        current = source("vcm_source", state[0])
        bottom = current * rcm
        return (bottom + diode(devices, pair, current, bottom),)

    lines["vcm"] = settle(vcm_step, (0.8,), "vcm leg")[0]
    currents["vcm"] = source("vcm_source", lines["vcm"])

    # vbn: tail replica under two pair replicas at vcm, fed by a PMOS source
    def tail_step(state):
        vbn, node = state
        current = source("tail", vbn)
        vbn = devices.vgs(core["M0"], current, max(node, sweep.VDS[0]), 0.0)
        node = lines["vcm"] - devices.vgs(pair, current / 2, max(vbn - node, sweep.VDS[0]), node)
        return vbn, node

    lines["vbn"], _ = settle(tail_step, (0.6, 0.2), "vbn leg")
    currents["vbn"] = source("tail", lines["vbn"])

    # vcp: long PMOS diode pulled down by an NMOS sink
    vcp_diode = Size("vcp_diode", "pfet_01v8", core["M5"].width / core["M5"].fingers, sizing.vcp_length, 1)
    lines["vcp"] = settle(lambda state: (vdd - diode(devices, vcp_diode, sink("vcp_sink", state[0])),),
                          (vdd - 0.9,), "vcp leg")[0]
    currents["vcp"] = sink("vcp_sink", lines["vcp"])

    # vcn: NMOS diode fed by a PMOS source
    vcn_diode = Size("vcn_diode", "nfet_01v8", core["M9"].width / core["M9"].fingers, sizing.vcn_length, 1)
    lines["vcn"] = settle(lambda state: (diode(devices, vcn_diode, source("vcn_source", state[0])),),
                          (1.0,), "vcn leg")[0]
    currents["vcn"] = source("vcn_source", lines["vcn"])
    # vbp: M3 replica over the M5 replica, with sinks for the branch and the pair's share
    def vbp_step(state):
        vbp, fold = state
        branch = sink("branch_sink", vbp)
        fold = lines["vcp"] + devices.vgs(core["M5"], branch, max(fold - vbp, sweep.VDS[0]), vdd - fold)
        top = branch + sink("pair_sink", fold)
        vbp = vdd - devices.vgs(core["M3"], top, max(vdd - fold, sweep.VDS[0]), 0.0)
        return vbp, fold

    lines["vbp"], fold = settle(vbp_step, (vdd - 1.1, vdd - 0.3), "vbp leg")
    currents["vbp"] = sink("branch_sink", lines["vbp"]) + sink("pair_sink", fold)

    # vbcm: one half of the core with its output on the sink gate, so vbcm is the gate that the sinks need
    lines["vbcm"], currents["vbcm"] = replica_vbcm(devices, core, lines, vdd)

    injector, currents["startup"] = startup_currents(devices, sizing, lines, loop, vdd)
    return Block(loop, lines, currents, injector)


def replica_vbcm(devices, core, lines, vdd):
    """vbcm and the supply current of its leg: copies of M3, M5, M7 and M9 in series, the output tied to the sink
    gate, and copies of M1 and M2 at vcm on a copy of M0 taking the pair's share from the folding node."""

    def step(state):
        vbcm, fold, sink_node, tail_node = state
        tail = devices.current(core["M0"], lines["vbn"], max(tail_node, sweep.VDS[0]), 0.0)
        tail_node = lines["vcm"] - devices.vgs(core["M1"], tail / 2, max(fold - tail_node, sweep.VDS[0]), tail_node)
        top = devices.current(core["M3"], vdd - lines["vbp"], max(vdd - fold, sweep.VDS[0]), 0.0)
        branch = top - tail / 2
        fold = lines["vcp"] + devices.vgs(core["M5"], branch, max(fold - vbcm, sweep.VDS[0]), vdd - fold)
        sink_node = lines["vcn"] - devices.vgs(core["M7"], branch, max(vbcm - sink_node, sweep.VDS[0]), sink_node)
        vbcm = devices.vgs(core["M9"], branch, max(sink_node, sweep.VDS[0]), 0.0)
        return vbcm, fold, sink_node, tail_node

    # M3 stands near the edge of saturation, so the folding node can swing from step to step; half steps settle it.
    def half_step(state):
        return tuple(old + (new - old) / 2 for old, new in zip(state, step(state)))

    vbcm, fold, _, tail_node = settle(half_step, (0.6, vdd - 0.3, 0.25, 0.2), "vbcm leg")
    top = devices.current(core["M3"], vdd - lines["vbp"], max(vdd - fold, sweep.VDS[0]), 0.0)
    tail = devices.current(core["M0"], lines["vbn"], max(tail_node, sweep.VDS[0]), 0.0)
    return vbcm, top + tail / 2


# START-UP LEG

def startup_currents(devices, sizing, lines, loop, vdd):
    """Injector and pull-up currents once the loop runs.

    The pull-up's gate is vcn, which sits at 0 V in the zero-current state and near 0.9 V once the loop
    runs, and the detector mirrors the loop from nb. The detector then holds the injector's gate near
    0 V, below nb, so the injector's current is bounded by its value at VGS = 0 on the largest swept VSB.
    """
    injector = nfet("MS1", 1, sizing.startup_length)
    pullup = pfet("MS2", 1, PULLUP_LENGTH)
    leak = devices.current(injector, 0.0, max(loop.pb - loop.nb, sweep.VDS[0]), min(loop.nb, sweep.VSB[-1]))
    pull = mirror_current(devices, pullup, vdd - lines["vcn"], vdd)
    return leak, pull


# SCHEMATIC

PORTS = ("vdd", "vss", "vbn", "vbp", "vcp", "vcn", "vcm", "vbcm")
CONNECTORS = ("devices/lab_pin.sym", "devices/lab_wire.sym", "devices/ipin.sym", "devices/opin.sym",
              "devices/iopin.sym")
CELLS = ("fc_ota.sym", "cgm_bias.sym")  # our own cells, placed whole; the writer leaves them as drawn
UNITS = {"RB": "segment", "RC": "segment", "CSP": "unit", "CSN": "unit", "CFP": "unit", "CFN": "unit"}


class SchematicError(RuntimeError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    size: object  # Size, Segment or design.Capacitor
    pins: dict  # pin name to net


def instances(sizing, core):
    fingers = leg_fingers(sizing.itail, sizing.ip)
    vcp_diode = Size("vcp_diode", "pfet_01v8", core["M5"].width / core["M5"].fingers, sizing.vcp_length, 1)
    vcn_diode = Size("vcn_diode", "nfet_01v8", core["M9"].width / core["M9"].fingers, sizing.vcn_length, 1)

    def n(drain, gate, source, bulk="vss"):
        return {"d": drain, "g": gate, "s": source, "b": bulk}

    def p(drain, gate, source, bulk="vdd"):
        return {"d": drain, "g": gate, "s": source, "b": bulk}

    items = [
        # CONSTANT-GM LOOP
        Instance("MN1", nfet("MN1", CORE_FINGERS), n("nb", "nb", "vss")),
        Instance("MN2", nfet("MN2", K * CORE_FINGERS), n("pb", "nb", "rs")),
        Instance("MP1", pfet("MP1", CORE_FINGERS), p("pb", "pb", "vdd")),
        Instance("MP2", pfet("MP2", CORE_FINGERS), p("nb", "pb", "vdd")),
        # TAIL LINE
        Instance("MPT", pfet("MPT", fingers["tail"]), p("vbn", "pb", "vdd")),
        Instance("MRA", core["M1"], n("vbn", "vcm", "rtail")),
        Instance("MRB", core["M2"], n("vbn", "vcm", "rtail")),
        Instance("MR0", core["M0"], n("rtail", "vbn", "vss")),
        # PMOS SOURCE LINE
        Instance("MR3", core["M3"], p("rfold", "vbp", "vdd")),
        Instance("MR5", core["M5"], p("vbp", "vcp", "rfold")),
        Instance("MNB", nfet("MNB", fingers["branch_sink"]), n("vbp", "nb", "vss")),
        Instance("MNP", nfet("MNP", fingers["pair_sink"]), n("rfold", "nb", "vss")),
        # CASCODE LINES
        Instance("MNC", nfet("MNC", fingers["vcp_sink"]), n("vcp", "nb", "vss")),
        Instance("MDC", vcp_diode, p("vcp", "vcp", "vdd")),
        Instance("MPC", pfet("MPC", fingers["vcn_source"]), p("vcn", "pb", "vdd")),
        Instance("MDN", vcn_diode, n("vcn", "vcn", "vss")),
        # CMFB REFERENCES
        Instance("MB3", core["M3"], p("rbf", "vbp", "vdd")),
        Instance("MB5", core["M5"], p("vbcm", "vcp", "rbf")),
        Instance("MB7", core["M7"], n("vbcm", "vcn", "rbs")),
        Instance("MB9", core["M9"], n("rbs", "vbcm", "vss")),
        Instance("MBA", core["M1"], n("rbf", "vcm", "rbt")),
        Instance("MBB", core["M2"], n("vdd", "vcm", "rbt")),
        Instance("MB0", core["M0"], n("rbt", "vbn", "vss")),
        Instance("MPV", pfet("MPV", fingers["vcm_source"]), p("vcm", "pb", "vdd")),
        Instance("MRV", core["M1"], n("vcm", "vcm", "vcmx")),
    ]

    # RESISTORS
    for chain, top, name in ((sizing.rb.segments, "rs", "RB"), (sizing.rcm.segments, "vcmx", "RC")):
        for index, segment in enumerate(chain):
            bottom = "vss" if index == len(chain) - 1 else f"{top}_{index + 1}"
            node = top if index == 0 else f"{top}_{index}"
            items.append(Instance(f"{name}{index + 1}", segment, {"p": node, "m": bottom, "b": "vss"}))

    # START-UP: the injector pulls pb down into nb while its gate is high
    items += [
        Instance("MS1", nfet("MS1", 1, sizing.startup_length), n("pb", "sx", "nb")),
        Instance("MS2", pfet("MS2", 1, PULLUP_LENGTH), p("sx", "vcn", "vdd")),
        Instance("MS3", nfet("MS3", DETECTOR_FINGERS), n("sx", "nb", "vss")),
    ]
    return items


def sized_attributes(item):
    """Symbol, model and the values the sizing sets (W, L, nf of a FET; L, and W where drawn, of a resistor)."""
    size = item.size
    if isinstance(size, Size):
        values = {"W": f"{size.width:g}", "L": f"{size.length:g}", "nf": str(size.fingers)}
        return f"sky130_fd_pr/{size.device}.sym", size.device, values
    if isinstance(size, design.Capacitor):
        return f"sky130_fd_pr/{size.kind}.sym", size.kind, {"W": f"{size.width:g}", "L": f"{size.length:g}"}
    values = {"L": f"{size.length:g}"}
    if not size.kind.endswith("0p35"):
        values["W"] = f"{size.width:g}"
    return f"sky130_fd_pr/res_{size.kind}.sym", f"res_{size.kind}", values


def chain_note(name, sized, drawn):
    """Where a repeated device has more or fewer pieces than drawn, a note that says so."""
    prefix = name.rstrip("0123456789")
    if prefix not in UNITS:
        return ""
    piece = UNITS[prefix]

    def pieces(names):
        count = sum(1 for other in names if other.rstrip("0123456789") == prefix)
        return f"{count} {piece}" + ("" if count == 1 else "s")

    what = "chain" if piece == "segment" else "capacitor"
    return (f" ({prefix} is drawn with {pieces(drawn)} and sized with {pieces(sized)},"
            f" so the {what} must be redrawn in xschem)")


def sized_schematic(text, items, source="schematic"):
    """TEXT with the sized values of ITEMS in place; every other byte of the drawn schematic is kept."""
    try:
        records = schematic.read_records(text, source)
    except schematic.NetlistError as error:
        raise SchematicError(str(error)) from None
    sized = {item.name: sized_attributes(item) for item in items}

    # DEVICES OF THE DRAWING
    drawn = {}
    for record in records:
        if record.tag != "C" or record.blocks[0] in CONNECTORS + CELLS:
            continue
        name = schematic.attribute(record.blocks[1], "name")
        if not name:
            raise SchematicError(f"{source}:{record.line}: {record.blocks[0]} has no name")
        if name in drawn:
            raise SchematicError(f"{source}:{record.line}: {name} is drawn twice")
        drawn[name] = record

    extra = [name for name in drawn if name not in sized]
    if extra:
        raise SchematicError(f"{source}: {extra[0]} is drawn but the sizing does not size it"
                             + chain_note(extra[0], sized, drawn))
    missing = [name for name in sized if name not in drawn]
    if missing:
        raise SchematicError(f"{source}: the sizing has {missing[0]}, which is not drawn"
                             + chain_note(missing[0], sized, drawn))

    # VALUES
    edits = []
    for name, (symbol, model, values) in sized.items():
        record = drawn[name]
        block = record.blocks[1]
        offset = record.spans[1][0]
        found = schematic.attribute(block, "model")
        if record.blocks[0] != symbol or found != model:
            raise SchematicError(f"{source}:{record.line}: {name} is drawn as {record.blocks[0]} with model {found}, "
                                 f"the sizing makes it {symbol} with model {model}")
        for key, value in values.items():
            matches = list(re.finditer(rf"(?:^|(?<=\s)){key}=([^\s\"{{}}]+)(?=\s|$)", block))
            if len(matches) != 1:
                raise SchematicError(f"{source}:{record.line}: {name} has {len(matches)} plain {key}= values, expected one")
            edits.append((offset + matches[0].start(1), offset + matches[0].end(1), value))

    for start, end, value in sorted(edits, reverse=True):
        text = text[:start] + value + text[end:]
    return text


def write_sizes(path, items):
    """Write the sized values of ITEMS into the drawn schematic at PATH; True when the file changed."""
    path = Path(path)
    try:
        old = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError as error:
        raise SchematicError(f"{path}: not a text file ({error})") from None
    new = sized_schematic(old, items, str(path))
    if new == old:
        return False

    # Replace in one step, so an interrupted write never leaves half a schematic.
    partial = path.with_name(path.name + ".partial")
    partial.write_bytes(new.encode("utf-8"))
    os.replace(partial, path)
    return True


# SIZING

@dataclass
class Report:
    sizing: Sizing
    rb_target: float  # ohm at tt, 27 C that gives the loop current
    split: float  # share of RB in the first resistor type at tt, 27 C
    ratios: dict = field(default_factory=dict)  # process: I(125 C) / I(27 C)
    margins: dict = field(default_factory=dict)  # (device, temp): VDS - VDSsat at tt, 1.8 V


def devices_at(tables, process, temp, vdd):
    return fc_ota.Devices(tables, fc_ota.bench_corner(process, temp, vdd))


def loop_target():
    return CORE_FINGERS * UNIT_CURRENT


def resistor_for(resistance, kind, value, width):
    """Length of one kit resistor that reads value at tt, 27 C, nominal; R is linear in L."""
    short, long = resistance(kind, 10.0, "nom", 27.0), resistance(kind, 20.0, "nom", 27.0)
    slope = (long - short) / 10.0
    length = 10.0 + (value - short) / slope
    if length <= 0.5:
        raise SolveError(f"{kind} cannot be as small as {value:.4g} ohm")
    return Segment(kind, float(round(length, 2)), width)


def series(resistance, kinds, widths, total, split):
    parts = []
    for kind, width, share in zip(kinds, widths, (split, 1 - split)):
        if share > 1e-3:
            parts.append(resistor_for(resistance, kind, total * share, width))
    return Resistor(tuple(parts))


def kit_resistance(source=None):
    """Resistance of a kit resistor from the measured table of nascol.resistors."""
    frame = resistors.table(source)

    # The same few values are asked for many times over, and each one reads the whole table.
    @functools.lru_cache(maxsize=None)
    def readings(kind, res, temp):
        return resistors.readings(kind, res, temp, frame)

    @functools.lru_cache(maxsize=None)
    def resistance(kind, length, res, temp):
        if not length > 0:
            raise resistors.ResistorError(f"length {length!r} um is not positive")
        return resistors.ohms(readings(kind, res, temp), length, temp)

    return resistance


def choose_split(resistance, kinds, ratio_needed):
    """Share of RB in kinds[0] so that RB(125 C) / RB(27 C) is ratio_needed, clipped to 0..1."""
    rises = [resistance(kind, 100.0, "nom", 125.0) / resistance(kind, 100.0, "nom", 27.0) for kind in kinds]
    if abs(rises[0] - rises[1]) < 1e-9:
        return 0.0
    return min(1.0, max(0.0, (ratio_needed - rises[1]) / (rises[0] - rises[1])))


def cascode_margin(tables, core, sizing, resistance, temp=27.0, vdd=1.8, process="tt"):
    """VDS - VDSsat of M3 and of M9 in a core branch at rest on the block's own lines."""
    devices = devices_at(tables, process, temp, vdd)
    block = predict_block(devices, core, sizing, vdd, resistance)
    branch = block.currents["vcn"]
    names = ("M1", "M3", "M5", "M7", "M9")
    half = fc_ota.solve_half(devices, core, names, block.lines, vdd, block.lines["vcm"], branch)
    top = devices.point(core["M3"], vdd - half.fold, 0.0, vgs=vdd - block.lines["vbp"])
    sink = devices.point(core["M9"], half.source, 0.0, id_w=branch / core["M9"].width)
    return {"M3": (vdd - half.fold) - top["vdsat"], "M9": half.source - sink["vdsat"]}


def loop_resistor(tables, resistance, kinds=KINDS, widths=None):
    """RB, its value at tt, 27 C, and the share of kinds[0]: the loop current at 27 C held at 125 C."""
    widths = widths or tuple(resistors.TYPES[kind].width for kind in kinds)
    typical = devices_at(tables, *TYPICAL)
    hot = devices_at(tables, "tt", 125.0, 1.8)
    target = loop_target()
    rb_target = brentq(lambda rb: solve_loop(typical, 1.8, rb).current - target, 8e3, 80e3, xtol=1.0)
    rb_flat = brentq(lambda rb: solve_loop(hot, 1.8, rb).current - target, 8e3, 80e3, xtol=1.0)
    split = round(choose_split(resistance, kinds, rb_flat / rb_target), 2)
    return series(resistance, kinds, widths, rb_target, split), rb_target, split


def vcm_resistor(tables, tail, resistance, split, itail, kinds=KINDS, widths=None):
    """The vcm leg's resistor: the tail's VDSsat at tt, 27 C plus VCM_MARGIN, carried by the leg's current."""
    widths = widths or tuple(resistors.TYPES[kind].width for kind in kinds)
    vdsat = devices_at(tables, *TYPICAL).point(tail, 0.2, 0.0, id_w=itail / tail.width)["vdsat"]
    return series(resistance, kinds, widths, (vdsat + VCM_MARGIN) / (units(itail / 2) * UNIT_CURRENT), split)


def diode_length(excess, shortest, longest):
    """The diode length at which excess(length) is zero; where it keeps one sign, the end nearest to zero.

    A longer diode raises the margin, so a margin above the aim at the shortest diode keeps the shortest, and
    one below it at the longest keeps the longest; the core's own headroom check then judges the result.
    """
    low, high = excess(shortest), excess(longest)
    if low > 0 and high > 0:
        return shortest
    if low < 0 and high < 0:
        return longest
    return brentq(excess, shortest, longest, xtol=0.005)


def size(tables, core, resistance, itail, ip, kinds=KINDS, widths=None, figures=True, loop=None):
    """Sizes of the block from the tables and the kit resistors; kinds is a negative- and a positive-TC type.

    loop is the (rb, rb_target, split) of an earlier loop_resistor call, which does not depend on the core.
    With figures False the report leaves out the current ratios and the margins over temperature.
    """
    widths = widths or tuple(resistors.TYPES[kind].width for kind in kinds)
    rb, rb_target, split = loop or loop_resistor(tables, resistance, kinds, widths)
    rcm = vcm_resistor(tables, core["M0"], resistance, split, itail, kinds, widths)

    # cascode diodes: the length that leaves CASCODE_MARGIN on M3 and on M9 at tt, 27 C, 1.8 V
    def with_lengths(vcp_length, vcn_length):
        return Sizing(rb, rcm, round(vcp_length, 2), round(vcn_length, 2), itail, ip)

    def margin(vcp_length, vcn_length, device):
        return cascode_margin(tables, core, with_lengths(vcp_length, vcn_length), resistance)[device]

    vcp_length = diode_length(lambda length: margin(length, 8.0, "M3") - CASCODE_MARGIN, 1.0, 4.0)
    vcn_length = diode_length(lambda length: margin(vcp_length, length, "M9") - CASCODE_MARGIN, 2.0, 8.0)
    sizing = with_lengths(vcp_length, vcn_length)
    report = Report(sizing, rb_target, split)
    if not figures:
        return report

    # FIGURES OF THE SIZED BLOCK
    for process in sweep.CORNERS:
        currents = [solve_loop(devices_at(tables, process, temp, 1.8), 1.8, rb.value(resistance, temp)).current
                    for temp in (27.0, 125.0)]
        report.ratios[process] = currents[1] / currents[0]
    for temp in sweep.TEMPERATURES:
        for device, value in cascode_margin(tables, core, sizing, resistance, temp=float(temp)).items():
            report.margins[(device, float(temp))] = value
    return report


def corner_blocks(tables, core, sizing, resistance, corners):
    """Predicted block at each (process, temp, vdd, res, cap) corner, keyed by process."""
    blocks = {}
    for process, temp, vdd, res, _ in corners:
        devices = devices_at(tables, process, temp, vdd)
        block = predict_block(devices, core, sizing, vdd, resistance, res)
        blocks[process] = block
    return blocks


# SIZES FROM A NETLIST

def sizing_from_netlist(path):
    """The sized parts of a cgm_bias netlist, so predictions follow what was drawn."""
    try:
        return sizing_of(design.read(path, "cgm_bias"))
    except design.DesignError as error:
        raise SolveError(f"{path}: {error}") from None


def sizing_of(cell):
    """The sized parts of a read cgm_bias cell.

    The currents come from the mirror fingers: the tail leg's PMOS carries Itail and the NMOS under the vbp
    leg carries Ip - Itail / 2, one unit per finger.
    """
    parts = cell.sizes(("MDC", "MDN", "MS1", "MPT", "MNB"))

    def chain(prefix):
        segments = []
        for index in range(1, 10):
            segment = cell.devices.get(f"{prefix}{index}")
            if segment is None:
                break
            if not isinstance(segment, Segment):
                raise design.DesignError(f"X{prefix}{index} is a {segment.device}, not a resistor")
            segments.append(segment)
        if not segments:
            raise design.DesignError(f"cgm_bias has no X{prefix}1")
        return Resistor(tuple(segments))

    itail = round(parts["MPT"].fingers * UNIT_CURRENT, 12)
    ip = round(parts["MNB"].fingers * UNIT_CURRENT + itail / 2, 12)
    return Sizing(chain("RB"), chain("RC"), parts["MDC"].length, parts["MDN"].length, itail, ip, parts["MS1"].length)


def worst_margin(margins, sense="min"):
    """The (device, temp) whose VDS - VDSsat is least (or greatest) and its value."""
    worst = lookup.pick_worst([(key, 0.0, value) for key, value in margins.items()], sense)
    return worst.corner, worst.value
