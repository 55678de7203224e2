import math
from dataclasses import dataclass, field, replace

from scipy.optimize import brentq

from . import cds, design, headroom, lookup, sweep
from .design import Size

DEVICE_NAMES = ("M0", "M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10")
LOAD = 500e-15  # F on each output, the bench's CL
WIRING_OUT = 42e-15  # F on each output, the larger of outp and outn in the extracted cell (doc/fc_ota.md)
WIRING_FOLD = 25.1e-15  # F on each folding node from the extracted core
SWING = headroom.SWING
MARGIN = 0.050  # V above VDSsat for every device of the window
TOLERANCE = 1e-7  # V, node voltage change at which the solver stops
GATE_BRACKETS = (0.01, 0.03, 0.1)  # V either side of vbcm in which the sink gate is sought
ITERATIONS = 200


class SolveError(RuntimeError):
    pass


def bench_corner(process, temp, vdd):
    """A corner of the locked table with the vcm of its supply and the bench's 27 C currents."""
    return headroom.Corner(process, float(temp), float(vdd), headroom.VCM[float(vdd)], 1.0)


def sizes_from_netlist(path):
    """Sizes of the core's devices, from the one reader of a sized netlist."""
    try:
        return design.read(path, "fc_ota").sizes(DEVICE_NAMES)
    except design.DesignError as error:
        raise SolveError(f"{path}: {error}") from None


# DEVICE LOOKUPS

class Devices:
    """Table lookups of one device size at one corner, scaled from the finger to the whole device."""

    def __init__(self, tables, corner):
        self.tables = tables
        self.corner = corner

    def point(self, size, vds, vsb, quantities=lookup.QUANTITIES, **by):
        values = self.tables.point(size.device, self.corner.process, self.corner.temp, size.length, vds, vsb,
                                   quantities=quantities, **by)
        scaled = dict(values)
        for name in ("id", "gm", "gds", "gmb", "cgg"):
            if name in scaled:
                scaled[name] = values[name] * size.fingers
        return scaled

    def vgs(self, size, current, vds, vsb):
        return self.point(size, vds, vsb, quantities=("vgs",), id_w=current / size.width)["vgs"]

    def current(self, size, vgs, vds, vsb):
        return self.point(size, vds, vsb, quantities=("id",), vgs=vgs)["id"]


# BIAS LINES OF THE BENCH

def settle(step, start, what):
    """Fixed-point iteration of a node vector; a run that does not settle within ITERATIONS fails."""
    state = start
    for _ in range(ITERATIONS):
        new = step(state)
        if max(abs(a - b) for a, b in zip(new, state)) < TOLERANCE:
            return new
        state = new
    raise SolveError(f"{what} did not settle in {ITERATIONS} iterations")


def stretched(size, factor):
    """One finger of a device with its length multiplied, as the bench's cascode diodes are drawn."""
    return Size(size.name + "_long", size.device, size.width / size.fingers, size.length * factor, 1)


def diode_vgs(devices, size, current, vsb=0.0):
    """VGS of a diode-connected device."""
    return settle(lambda state: (devices.vgs(size, current, state[0], vsb),), (0.7,), f"{size.name} diode")[0]


def bias_lines(devices, sizes, vdd, vcm, bias=headroom.BENCH_BIAS):
    """vbn, vbp, vcp, vcn and vbcm of the replica references of the headroom bench."""
    itail, ip = bias.itail, bias.ip
    branch = ip - itail / 2
    m0, m1, m3, m5 = sizes["M0"], sizes["M1"], sizes["M3"], sizes["M5"]

    def tail(state):
        vbn, node = state
        vbn = devices.vgs(m0, itail, node, 0.0)
        node = vcm - devices.vgs(m1, itail / 2, vbn - node, node)
        return vbn, node

    vbn, _ = settle(tail, (0.6, 0.2), "vbn reference")

    vcp = vdd - diode_vgs(devices, stretched(sizes[bias.vcp_from], bias.vcp_stretch), branch * bias.vcp_current)
    vcn = diode_vgs(devices, stretched(sizes[bias.vcn_from], bias.vcn_stretch), branch * bias.vcn_current)

    def source(state):
        vbp, fold = state
        fold = vcp + devices.vgs(m5, branch, max(fold - vbp, sweep.VDS[0]), vdd - fold)
        vbp = vdd - devices.vgs(m3, ip, vdd - fold, 0.0)
        return vbp, fold

    vbp, _ = settle(source, (vdd - 1.1, vdd - 0.3), "vbp reference")
    vbcm = diode_vgs(devices, sizes["M9"], branch)
    return {"vbn": vbn, "vbp": vbp, "vcp": vcp, "vcn": vcn, "vbcm": vbcm}


# CORE OPERATING POINT

@dataclass
class Half:
    """One output branch: folding node, cascode source, output and the currents and small-signal values."""
    output: float
    fold: float = 0.0
    source: float = 0.0
    pair: dict = field(default_factory=dict)
    top: dict = field(default_factory=dict)  # M3 or M4
    cascode_p: dict = field(default_factory=dict)  # M5 or M6
    cascode_n: dict = field(default_factory=dict)  # M7 or M8
    sink: dict = field(default_factory=dict)  # M9 or M10

    @property
    def up(self):
        """Resistance into the PMOS cascode, with its body effect."""
        below = 1 / (self.top["gds"] + self.pair["gds"])
        ro = 1 / self.cascode_p["gds"]
        return ro + below + (self.cascode_p["gm"] + self.cascode_p["gmb"]) * ro * below

    @property
    def down(self):
        ro7, ro9 = 1 / self.cascode_n["gds"], 1 / self.sink["gds"]
        return ro7 + ro9 + (self.cascode_n["gm"] + self.cascode_n["gmb"]) * ro7 * ro9

    @property
    def resistance(self):
        return 1 / (1 / self.up + 1 / self.down)


@dataclass
class OperatingPoint:
    corner: headroom.Corner
    lines: dict
    tail_node: float
    itail: float
    cmfb: float
    halves: tuple  # output branch of outn (M1, M3, M5, M7, M9), then of outp
    tail: dict

    @property
    def ip(self):
        return sum(half.top["id"] for half in self.halves) / 2

    @property
    def supply_current(self):
        return sum(half.top["id"] for half in self.halves)


def solve_half(devices, sizes, names, lines, vdd, output, sink_current):
    """Nodes of one branch that carries sink_current from its output down and up."""
    m3, m5, m7 = (sizes[name] for name in names[1:4])
    half = Half(output)

    def step(state):
        fold, source = state
        fold = lines["vcp"] + devices.vgs(m5, sink_current, max(fold - output, sweep.VDS[0]), vdd - fold)
        source = lines["vcn"] - devices.vgs(m7, sink_current, max(output - source, sweep.VDS[0]), source)
        return fold, source

    half.fold, half.source = settle(step, (vdd - 0.3, 0.3), f"{names[0]} branch")
    half.top = devices.point(m3, vdd - half.fold, 0.0, vgs=vdd - lines["vbp"])
    half.cascode_p = devices.point(m5, half.fold - output, vdd - half.fold, id_w=sink_current / m5.width)
    half.cascode_n = devices.point(m7, output - half.source, half.source, id_w=sink_current / m7.width)
    return half


def operating_point(tables, sizes, corner, spread=0.0, lines=None, bias=headroom.BENCH_BIAS):
    """The core with its inputs servoed so outp sits spread/2 above vcm and outn spread/2 below."""
    devices = Devices(tables, corner)
    vdd, vcm = corner.vdd, corner.vcm
    if lines is None:
        lines = bias_lines(devices, sizes, vdd, vcm, bias)
    outputs = (vcm - spread / 2, vcm + spread / 2)  # outn, outp
    sides = (("M1", "M3", "M5", "M7", "M9"), ("M2", "M4", "M6", "M8", "M10"))

    # Tail and pair at rest; a spread of the outputs moves the pair by a fraction of a millivolt.
    fold_guess = vdd - 0.3
    tail_node = 0.2
    for _ in range(ITERATIONS):
        itail_core = devices.current(sizes["M0"], lines["vbn"], tail_node, 0.0)
        new_node = vcm - devices.vgs(sizes["M1"], itail_core / 2, fold_guess - tail_node, tail_node)
        top = devices.current(sizes["M3"], vdd - lines["vbp"], vdd - fold_guess, 0.0)
        half = solve_half(devices, sizes, sides[0], lines, vdd, vcm, top - itail_core / 2)
        done = abs(new_node - tail_node) < TOLERANCE and abs(half.fold - fold_guess) < TOLERANCE
        tail_node, fold_guess = new_node, half.fold
        if done:
            break
    else:
        raise SolveError(f"the tail and folding nodes did not settle at {corner}")

    # The sink gate is common to both branches, and the pair must share the tail current.
    def branches(gate):
        halves = []
        for names, output in zip(sides, outputs):
            sink = sizes[names[4]]

            def sink_step(state):
                current = devices.current(sink, gate, state[0], 0.0)
                half = solve_half(devices, sizes, names, lines, vdd, output, current)
                return (half.source,)

            source = settle(sink_step, (0.3,), f"{names[4]} source")[0]
            current = devices.current(sink, gate, source, 0.0)
            half = solve_half(devices, sizes, names, lines, vdd, output, current)
            half.sink = devices.point(sink, half.source, 0.0, vgs=gate)
            halves.append(half)
        return halves

    def imbalance(gate):
        halves = branches(gate)
        return sum(half.top["id"] - half.sink["id"] for half in halves) - itail_core

    # The bracket widens from 10 mV, because a strong sink pulls its source below ground, off the tables,
    # at a gate far above the one that balances the branches.
    for width in GATE_BRACKETS:
        low, high = lines["vbcm"] - width, lines["vbcm"] + width
        if imbalance(low) > 0 > imbalance(high):
            break
    else:
        raise SolveError(f"the sink gate is not within {GATE_BRACKETS[-1]:g} V of vbcm at {corner}")
    gate = brentq(imbalance, low, high, xtol=1e-8)
    halves = branches(gate)
    for names, half in zip(sides, halves):
        current = half.top["id"] - half.sink["id"]
        if current <= 0:
            raise SolveError(f"{names[0]} carries no current at {corner}")
        half.pair = devices.point(sizes[names[0]], half.fold - tail_node, tail_node, id_w=current / sizes[names[0]].width)
    tail = devices.point(sizes["M0"], tail_node, 0.0, vgs=lines["vbn"])
    return OperatingPoint(corner, lines, tail_node, itail_core, gate, tuple(halves), tail)


# FIGURES

def gain_full(point):
    """gm1 times the output resistance, each branch with gmb and every ro (differential, both branches)."""
    gm = sum(half.pair["gm"] for half in point.halves) / 2
    return gm * sum(half.resistance for half in point.halves) / 2


def cascode_early_voltages(half):
    """VA,pcas and VA,ncas of one branch in the form of the reference paper, for our currents."""
    pair_current, top_current, branch = half.pair["id"], half.top["id"], half.cascode_p["id"]
    va = {name: values["id"] / values["gds"] for name, values in
          (("pair", half.pair), ("top", half.top), ("cascode_p", half.cascode_p), ("cascode_n", half.cascode_n), ("sink", half.sink))}
    gm_id_p = half.cascode_p["gm"] / half.cascode_p["id"]
    gm_id_n = half.cascode_n["gm"] / half.cascode_n["id"]
    pcas = gm_id_p * va["cascode_p"] * va["top"] * va["pair"] * branch / (pair_current * va["top"] + top_current * va["pair"])
    ncas = gm_id_n * va["cascode_n"] * va["sink"]
    return pcas, ncas


def paper_gain(gm_id_pair, pair_current, branch_current, va_pcas, va_ncas):
    """Av = (gm/ID of the pair) (Ipair / Ibranch) (VA,pcas || VA,ncas); the ratio is 1 in the paper's currents."""
    return gm_id_pair * pair_current / branch_current * (va_pcas * va_ncas / (va_pcas + va_ncas))


def va_pcas(gm_id_cascode, va_cascode, va_source, va_pair, source_current, pair_current, branch_current):
    return gm_id_cascode * va_cascode * va_source * va_pair * branch_current / (pair_current * va_source + source_current * va_pair)


def gain_paper(point):
    gains = []
    for half in point.halves:
        pcas, ncas = cascode_early_voltages(half)
        gains.append(paper_gain(half.pair["gm"] / half.pair["id"], half.pair["id"], half.cascode_p["id"], pcas, ncas))
    return sum(gains) / 2


def decibels(gain):
    return 20 * math.log10(gain)


def unity_gain_frequency(gm, load):
    return gm / (2 * math.pi * load)


def folding_pole(gm_cascode, capacitance):
    return gm_cascode / (2 * math.pi * capacitance)


@dataclass(frozen=True)
class Window:
    low: float
    high: float
    input_floor: float
    output_floor: float

    def holds(self, vcm):
        return self.low <= vcm <= self.high


def window(vdd, vgs_pair, vdsat_tail, vdsat_sink, vdsat_cascode_n, vdsat_source, vdsat_cascode_p, margin=MARGIN, swing=SWING):
    """The joint input and output window of vcm: each output moves swing either side of it."""
    input_floor = vgs_pair + vdsat_tail + margin
    output_floor = swing + vdsat_sink + vdsat_cascode_n + 2 * margin
    high = vdd - swing - vdsat_source - vdsat_cascode_p - 2 * margin
    return Window(max(input_floor, output_floor), high, input_floor, output_floor)


def margin(limits, vcm):
    """Distance of vcm from the nearer edge of its window; negative outside."""
    return min(vcm - limits.low, limits.high - vcm)


def tightest(predictions):
    """The corner whose vcm sits nearest an edge of its window."""
    return lookup.pick_worst([(name, prediction.corner.temp, prediction.figures["window_margin_v"])
                              for name, prediction in predictions.items()], "min")


def point_window(point):
    half = point.halves[0]
    pair_vgs = point.corner.vcm - point.tail_node
    return window(point.corner.vdd, pair_vgs, point.tail["vdsat"], half.sink["vdsat"], half.cascode_n["vdsat"],
                  half.top["vdsat"], half.cascode_p["vdsat"])


@dataclass
class Prediction:
    corner: headroom.Corner
    rest: OperatingPoint
    spread: OperatingPoint
    figures: dict


def predict(tables, sizes, corner, load=LOAD + WIRING_OUT, lines=None, vcm=None):
    """Figures of the core on the bench's references, or on given lines (those of cgm_bias) with vcm as the outputs' common mode."""
    if vcm is not None:
        corner = replace(corner, vcm=vcm)
    if corner.vcm is None:
        raise SolveError(f"{corner}: no vcm for the outputs")
    rest = operating_point(tables, sizes, corner, lines=lines)
    spread = operating_point(tables, sizes, corner, spread=2 * SWING, lines=rest.lines)
    gm = sum(half.pair["gm"] for half in rest.halves) / 2
    half = rest.halves[0]
    limits = point_window(rest)
    beta = cds.feedback_factor(cds.CS, cds.CF, cds.CIN)
    column_load = cds.effective_load(cds.CL, cds.CF, beta, cds.CC[1] + cds.CR, WIRING_OUT)
    figures = {
        "gain_db": decibels(gain_full(rest)),
        "gain_paper_db": decibels(gain_paper(rest)),
        "gain_spread_db": decibels(gain_full(spread)),
        "ugf_hz": unity_gain_frequency(gm, load),
        "fold_pole_hz": folding_pole(half.cascode_p["gm"], half.cascode_p["cgg"] + WIRING_FOLD),
        "idd_ua": rest.supply_current * 1e6,
        "itail_ua": rest.itail * 1e6,
        "ip_ua": rest.ip * 1e6,
        "slew_v_per_us": cds.slew_rate(rest.itail, rest.ip, column_load) * 1e-6,
        "window_low_v": limits.low,
        "window_high_v": limits.high,
        "window_margin_v": margin(limits, corner.vcm),
        **{name: rest.lines[name] for name in ("vbn", "vbp", "vcp", "vcn")},
    }
    return Prediction(corner, rest, spread, figures)
