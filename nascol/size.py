import copy
import csv
import dataclasses
import math
import re
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import batch, cds, cgm_bias, cmfb_sizing, column_sizing, fc_ota, headroom, ic, lookup, sweep
from .design import PAIR_UNIT, Size

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "sizing"
DOC = ROOT / "doc" / "sizing.md"
PLOT = ROOT / "doc" / "sizing" / "current_settling.svg"
OUTPUTS = [path.relative_to(ROOT).as_posix() for path in (DOC, PLOT)]

# ROLES
ROLES = ("tail", "pair", "source", "cascode_p", "cascode_n", "sink")
NAMES = {"tail": ("M0",), "pair": ("M1", "M2"), "source": ("M3", "M4"), "cascode_p": ("M5", "M6"),
         "cascode_n": ("M7", "M8"), "sink": ("M9", "M10")}
ROLE_OF = {name: role for role, names in NAMES.items() for name in names}
DEVICE = {"tail": "nfet_01v8", "pair": "nfet_01v8", "source": "pfet_01v8", "cascode_p": "pfet_01v8",
          "cascode_n": "nfet_01v8", "sink": "nfet_01v8"}
# |VDS| and |VSB| at which a device is screened alone, before any core is solved
SCREEN_BIAS = {"tail": (0.20, 0.0), "pair": (1.0, 0.2), "source": (0.25, 0.0), "cascode_p": (0.30, 0.25),
               "cascode_n": (0.30, 0.25), "sink": (0.25, 0.0)}

UNIT = cgm_bias.UNIT_CURRENT  # A, one finger of every bias mirror
RATIO = headroom.RATIO  # Ip against Itail
FINGER_CAP = 40  # fingers of one device, to keep the column slice near its pitch
TAIL_CAP = 20e-6  # A at tt, 27 C, the largest tail tried
LEVELS = 2  # tail currents carried into the full solve, from the least that settles
GROUP_KEEP = 12  # candidates of each role or coupled pair carried into the assembly
EQUAL_CURRENT = 0.01  # worst-corner currents within 1% count as equal, and the smaller core wins
SCREEN_GAIN_SLACK = 3.0  # dB an assembled estimate may fall short of the target and still be solved


class SizingError(RuntimeError):
    pass


# CANDIDATES

@dataclass(frozen=True)
class Candidate:
    role: str
    device: str
    length: float  # um
    fingers: int
    coefficient: float  # IC at tt, 27 C, VSB 0

    @property
    def width(self):
        return sweep.FINGER_WIDTH[self.device] * self.fingers

    @property
    def area(self):
        return self.width * self.length

    def size(self, name):
        return Size(name, self.device, self.width, self.length, self.fingers)

    def __str__(self):
        return f"{self.device} L {self.length:g} um, {self.fingers} x {sweep.FINGER_WIDTH[self.device]:g} um (IC {self.coefficient:.2g})"


@dataclass(frozen=True)
class Core:
    itail: float  # A at tt, 27 C
    ip: float
    devices: tuple  # one Candidate per role, in ROLES order

    def of(self, role):
        return self.devices[ROLES.index(role)]

    @property
    def area(self):
        return sum(self.of(ROLE_OF[name]).area for name in ROLE_OF)

    def sizes(self):
        return {name: self.of(ROLE_OF[name]).size(name) for name in ROLE_OF}


def branch_current(itail, ip):
    return ip - itail / 2


def role_current(role, itail, ip):
    return {"tail": itail, "pair": itail / 2, "source": ip}.get(role, branch_current(itail, ip))


def source_current(itail):
    """The least whole number of mirror units above RATIO times the tail."""
    return round((math.floor(RATIO * itail / UNIT + 1e-9) + 1) * UNIT, 12)


def coefficients(design):
    return np.geomspace(design.ic_low, design.ic_high, design.ic_points)


def lengths(shortest):
    return [length for length in sweep.LENGTHS if length >= shortest - 1e-9]


def candidates(role, current, design, technology):
    """Every IC and L of the search for one role, as whole fingers; IC is recomputed for the fingers kept."""
    device = DEVICE[role]
    finger = design.fingers[device]
    shortest = design.pair_shortest if role == "pair" else design.shortest
    found = {}
    for length in lengths(shortest):
        _, i0 = technology.at(device, "tt", 27.0, length, 0.0)
        for coefficient in coefficients(design):
            fingers = ic.aspect_from_coefficient(coefficient, current, i0) * length / finger
            unit = PAIR_UNIT if role == "pair" else 1
            fingers = max(unit, unit * round(fingers / unit))
            if fingers > FINGER_CAP:
                continue
            actual = ic.coefficient_from_current(current, fingers * finger / length, i0)
            found[(length, fingers)] = Candidate(role, device, length, fingers, actual)
    return list(found.values())


# COUNTS AND PROGRESS

@dataclass
class Counter:
    limit: int
    solves: int = 0
    screens: int = 0

    def solved(self, count):
        self.solves += count
        if self.solves > self.limit:
            raise SizingError(f"{self.solves} solves exceed the limit of {self.limit} (search.solve_limit)")

    def screened(self, count):
        self.screens += count


# ENGINE

class Engine:
    """Stacked tables of both devices at the grid's corners and temperatures, and the points as rows."""

    def __init__(self, table, points):
        self.table = table
        self.points = points
        keys = sorted({(point.process, float(point.temp)) for point in points})
        self.stacks = {device: batch.Stack(table, device, keys, sweep.LENGTHS) for device in ("nfet_01v8", "pfet_01v8")}
        self.swept = {device: all(np.array_equal(table.grid(device, *key).lengths, sweep.LENGTHS) for key in keys)
                      for device in self.stacks}

        # The stacks hold what the search needs; the scalar solves that follow ask for few grids again.
        table.forget_grids()
        self.diodes = {}
        self.keys = np.array([self.stacks["nfet_01v8"].key_index(point.process, point.temp) for point in points])
        self.vdd = np.array([point.vdd for point in points])
        self.loop, self.loop_for = None, None

    def bias_loop(self, resistance):
        """RB, its target and split, the loop at every point and the resistor lines, once for each resistor function.

        None of these depends on the design file, so runs that share an engine share them.
        """
        if self.loop_for is not resistance:
            rb, target, split = cgm_bias.loop_resistor(self.table, resistance)
            self.loop = (rb, target, split, solve_loops(self.table, self.points, rb, resistance),
                         Resistance(resistance, self.points))
            self.loop_for = resistance
        return self.loop

    def rows(self, repeat):
        """Rows of REPEAT items at every point: item-major, point-minor."""
        return batch.Rows(np.tile(self.keys, repeat), np.tile(self.vdd, repeat))

    def diode(self, device, length):
        key = (device, round(length, 6))
        if key not in self.diodes:
            if self.swept[device]:
                self.diodes[key] = one_length(self.stacks[device], length)
            else:
                keys = sorted(self.stacks[device].keys, key=self.stacks[device].keys.get)
                self.diodes[key] = batch.Stack(self.table, device, keys, [length])
                self.table.forget_grids()
        return self.diodes[key]

    def role(self, items, repeat_points=True):
        """A batch role of one Candidate per item, repeated over the points."""
        stack = self.stacks[items[0].device]
        count = len(self.points) if repeat_points else 1
        lengths_ = np.repeat([item.length for item in items], count)
        fingers = np.repeat([item.fingers for item in items], count)
        return batch.role(stack, lengths_, fingers, len(lengths_))


def one_length(stack, length):
    """A copy of STACK at one length, found along log L as batch.Stack finds it in the grids.

    STACK must hold the grids' own lengths, so that the numbers are those of a stack built from the grids.
    Building it here saves building each grid again, which takes about a second.
    """
    lengths = np.array(sorted(stack.lengths, key=stack.lengths.get))
    values, slopes = stack.values.reshape(stack.shape), stack.slopes.reshape(stack.shape)
    place = int(np.searchsorted(lengths, length))
    if place < len(lengths) and abs(lengths[place] - length) < 1e-9:
        found, found_slopes = values[:, place], slopes[:, place]
    else:
        lookup.check_range("l", length, lengths[0], lengths[-1])
        found = np.array([lookup.pchip_at(np.log(lengths), part, math.log(length)) for part in values])
        found_slopes = np.array([lookup.pchip_slopes(batch.VDS_AXIS, part) for part in found])
    single = copy.copy(stack)
    single.lengths = {round(float(length), 6): 0}
    single.shape = found[:, None].shape
    single.values = found.reshape(-1, stack.values.shape[1])
    single.slopes = found_slopes.reshape(-1, stack.slopes.shape[1])
    return single


# BIAS BLOCK OF A PASS

@dataclass(frozen=True)
class Bias:
    """What carries from one pass to the next: RB, the cascode diode lengths and the tail and source currents."""
    rb: cgm_bias.Resistor
    split: float
    vcp_length: float
    vcn_length: float
    itail: float
    ip: float

    def label(self):
        return (f"RB {' + '.join(f'{part.kind} {part.length:g} um' for part in self.rb.segments)}, "
                f"vcp diode L {self.vcp_length:g} um, vcn diode L {self.vcn_length:g} um, "
                f"mirror fingers for Itail {self.itail * 1e6:g} uA and Ip {self.ip * 1e6:g} uA")


class Resistance:
    """Kit resistor values at the grid's points, linear in L as cgm_bias.resistor_for takes them."""

    def __init__(self, resistance, points):
        self.resistance = resistance
        self.lines = {}
        for point in points:
            for kind in cgm_bias.KINDS:
                key = (kind, point.temp, point.res)
                if key not in self.lines:
                    short, long = (resistance(kind, length, point.res, point.temp) for length in (10.0, 20.0))
                    self.lines[key] = (short, (long - short) / 10.0)

    def value(self, resistor, point):
        total = 0.0
        for segment in resistor.segments:
            short, slope = self.lines[(segment.kind, point.temp, point.res)]
            total += short + slope * (segment.length - 10.0)
        return total


@dataclass
class Loop:
    nb: np.ndarray  # V at each point
    pb: np.ndarray
    ratio: np.ndarray  # loop current against its tt, 27 C target


def solve_loops(table, points, rb, resistance):
    nb, pb, ratio = [], [], []
    for point in points:
        devices = cgm_bias.devices_at(table, point.process, point.temp, point.vdd)
        loop = cgm_bias.solve_loop(devices, point.vdd, rb.value(resistance, point.temp, point.res))
        nb.append(loop.nb)
        pb.append(loop.pb)
        ratio.append(loop.current / cgm_bias.loop_target())
    return Loop(np.array(nb), np.array(pb), np.array(ratio))


# FULL SOLVE

@dataclass
class Result:
    """Figures of many cores at every point: arrays of shape (core, point)."""
    cores: list
    figures: dict
    bad: np.ndarray
    why: np.ndarray

    def kept(self, design, limits):
        return [index for index in range(len(self.cores)) if not self.failures(index, design, limits)]

    def failures(self, index, design, limits):
        """(figure, point index, value, bound) of every failed target or limit of one core."""
        figures = {name: values[index] for name, values in self.figures.items()}
        failed = []
        if self.bad[index].any():
            point = int(np.argmax(self.bad[index]))
            return [("solve", point, self.why[index][point], "")]
        checks = (("gain_swing_db", "min", gain_floor(design), "dB"),
                  ("settling_us", "max", design.targets["settling"] * 1e6, "us"),
                  ("offset_mv", "max", design.targets["offset"] * 1e3, "mV"),
                  ("idd_ua", "max", limits["supply_current"].high, "uA"),
                  ("margin_mv", "min", design.margin * 1e3, "mV"),
                  ("ip_itail", "min", RATIO, ""))
        for name, sense, bound, unit in checks:
            values = figures[name]
            point = int(np.argmin(values) if sense == "min" else np.argmax(values))
            value = values[point]
            if (sense == "min" and not value >= bound) or (sense == "max" and not value <= bound):
                if name == "margin_mv":
                    name = "margin of " + least_margin_device(figures, point)
                failed.append((name, point, value, bound, unit))
        return failed


def least_margin_device(figures, point):
    """The device and swing with the least |VDS| - |VDSsat| at one point, as 'M7 spread'."""
    keys = [key for key in figures if key.startswith("margin_M")]
    key = min(keys, key=lambda key: figures[key][point])
    _, name, swing, _ = key.split("_")
    return f"{name} {swing}"


def gain_floor(design):
    """The least predicted gain over the swing that a core may have: the target and the allowance for the
    prediction's error against ngspice."""
    return design.targets["gain"] + design.gain_allowance


def threshold_sigmas(core):
    return {role: cds.threshold_sigma(core.of(role).device, core.of(role).width, core.of(role).length)
            for role in ("pair", "source", "sink")}


def solve(engine, cores, bias, loop, resistance, design, counter):
    """Every core at every point, at rest and spread, on the lines of legs that copy its own devices."""
    points = engine.points
    count = len(cores)
    rows = engine.rows(count)
    counter.solved(3 * rows.count)

    # legs: mirrors of the pass, diodes of the pass, and copies of each core's devices
    fingers = [cgm_bias.leg_fingers(core.itail, core.ip) for core in cores]
    legs = {}
    for name in fingers[0]:
        device = "nfet_01v8" if name in ("branch_sink", "pair_sink", "vcp_sink") else "pfet_01v8"
        numbers = np.repeat([each[name] for each in fingers], len(points))
        legs[name] = batch.role(engine.stacks[device], cgm_bias.MIRROR_LENGTH, numbers, rows.count)
    legs["vcp_diode"] = batch.role(engine.diode("pfet_01v8", bias.vcp_length), bias.vcp_length, 1, rows.count)
    legs["vcn_diode"] = batch.role(engine.diode("nfet_01v8", bias.vcn_length), bias.vcn_length, 1, rows.count)
    roles = {name: engine.role([core.of(ROLE_OF[name]) for core in cores]) for name in ROLE_OF}

    split = bias.split
    rcm = []
    for core in cores:
        resistor = cgm_bias.vcm_resistor(engine.table, core.of("tail").size("M0"), resistance.resistance, split, core.itail)
        rcm += [resistance.value(resistor, point) for point in points]

    lines = batch.block_lines(rows, legs, roles, np.tile(loop.nb, count), np.tile(loop.pb, count), np.array(rcm))
    rest = batch.core_point(rows, roles, lines)
    spread = batch.core_point(rows, roles, lines, 2 * design.swing, rest)

    # figures
    gain_rest = 20 * np.log10(np.abs(batch.gain(rest)))
    gain_spread = 20 * np.log10(np.abs(batch.gain(spread)))
    cin = rest.devices["M1"]["cgg"]
    beta, load = feedback(design, cin)
    gm = (rest.devices["M1"]["gm"] + rest.devices["M2"]["gm"]) / 2
    ip = rest.supply_current / 2
    pair_current = (rest.devices["M1"]["id"] + rest.devices["M2"]["id"]) / 2
    settling = settling_estimate(design, gm, cin, pair_current, rest.itail, ip)

    sigmas = np.repeat([[threshold_sigmas(core)[role] for role in ("pair", "source", "sink")] for core in cores],
                       len(points), axis=0)
    vos = np.sqrt(2) * np.sqrt(sigmas[:, 0] ** 2 + (sigmas[:, 1] * rest.devices["M3"]["gm"] / gm) ** 2
                               + (sigmas[:, 2] * rest.devices["M9"]["gm"] / gm) ** 2)
    offset = vos * design.cf / design.cs

    rest_margins, spread_margins = batch.margins(rest, rows.vdd), batch.margins(spread, rows.vdd)
    least = np.minimum(np.min(np.stack(list(rest_margins.values())), axis=0),
                       np.min(np.stack(list(spread_margins.values())), axis=0))

    shape = (count, len(points))
    figures = {
        "gain_db": gain_rest, "gain_spread_db": gain_spread, "gain_swing_db": np.minimum(gain_rest, gain_spread),
        # on the bench's load with the CMFB in amplify, Cc and Cr on each output
        "ugf_hz": gm / (2 * math.pi * (design.load + design.wiring + design.cc + design.refresh)),
        "settling_us": settling * 1e6, "offset_mv": offset * 1e3, "idd_ua": rest.supply_current * 1e6,
        "itail_ua": rest.itail * 1e6, "ip_ua": ip * 1e6, "ip_itail": ip / rest.itail,
        "cin_ff": cin * 1e15, "beta": beta, "load_ff": load * 1e15, "margin_mv": least * 1e3,
        # loop crossover beta gm / CLeff and the folding pole, the loop's first non-dominant pole
        "loop_ugf_hz": beta * gm / (2 * math.pi * load),
        "fold_pole_hz": (rest.devices["M5"]["gm"] + rest.devices["M6"]["gm"]) / 2
        / (2 * math.pi * ((rest.devices["M5"]["cgg"] + rest.devices["M6"]["cgg"]) / 2 + fc_ota.WIRING_FOLD)),
        "gm_pair_us": gm * 1e6, "gm_sink_us": (rest.devices["M9"]["gm"] + rest.devices["M10"]["gm"]) / 2 * 1e6,
        "cgg_sink_ff": (rest.devices["M9"]["cgg"] + rest.devices["M10"]["cgg"]) * 1e15,
        "vbcm_error_mv": (rest.gate - lines["vbcm"]) * 1e3,  # sink gate at rest against vbcm
        "idd_spread_ua": spread.supply_current * 1e6,
        **{name: value for name, value in lines.items()},
        **{f"margin_{name}_rest_mv": rest_margins[name] * 1e3 for name in rest_margins},
        **{f"margin_{name}_spread_mv": spread_margins[name] * 1e3 for name in spread_margins},
    }
    figures = {name: np.asarray(value, dtype=float).reshape(shape) for name, value in figures.items()}
    return Result(list(cores), figures, rows.bad.reshape(shape), rows.why.reshape(shape))


# SCREENING

@dataclass
class Screened:
    items: list
    values: dict  # quantity -> array (item, point)
    bad: np.ndarray  # item left the tables at some point


def screen(engine, role, items, current, counter):
    """Each candidate of one role alone at every point, at its screening bias and its current there."""
    rows = engine.rows(len(items))
    counter.screened(rows.count)
    vds, vsb = SCREEN_BIAS[role]
    found = rows.look(engine.role(items), vds, vsb, what=role, current=np.tile(current, len(items)))
    shape = (len(items), len(engine.points))
    return Screened(items, {name: value.reshape(shape) for name, value in found.values.items()},
                    rows.bad.reshape(shape).any(axis=1))


def front(objectives):
    """Indices of the rows of OBJECTIVES (to be minimised) that no other row dominates."""
    objectives = np.asarray(objectives, dtype=float)
    kept = []
    for index, row in enumerate(objectives):
        dominated = np.all(objectives <= row, axis=1) & np.any(objectives < row, axis=1)
        if not dominated.any():
            kept.append(index)
    return kept


def thin(indices, areas, count):
    """At most COUNT of the indices, spread evenly in order of area, the smallest always among them."""
    ordered = sorted(indices, key=lambda index: (areas[index], index))
    if len(ordered) <= count:
        return ordered
    picks = np.unique(np.round(np.linspace(0, len(ordered) - 1, count)).astype(int))
    return [ordered[pick] for pick in picks]


def feedback(design, cgg):
    """beta and the effective load of one output in amplify, with Cc and Cr both on it (E5)."""
    beta = design.cf / (design.cf + design.cs + cgg)
    return beta, design.load + design.cf * (1 - beta) + design.cc + design.refresh + design.wiring


def settling_estimate(design, gm, cgg, pair_current, itail, ip):
    """Settling time of the column's step (s) from the pair's gm and cgg: slewing, then linear settling.

    Each output moves half the differential step, as cds.settling_time takes it.
    """
    beta, load = feedback(design, cgg)
    rate = np.minimum(itail, ip) / (2 * load)
    linear = np.sqrt(2) * 2 / (gm / pair_current) / (2 * beta)  # as cds.slew_end, over arrays
    return np.maximum(design.step / 2 - linear, 0.0) / rate + math.log(1 / cds.SETTLE_ERROR) * load / (beta * gm)


@dataclass
class Level:
    itail: float
    ip: float
    pairs: Screened
    settling: np.ndarray  # worst settling of each pair over the points (s)


def tail_levels(engine, design, loop, technology, counter, say):
    """The least tail currents, in whole mirror units, at which some pair settles and matches well enough."""
    levels, best = [], None
    units = 2
    while units * UNIT <= TAIL_CAP + 1e-12 and len(levels) < LEVELS:
        itail = round(units * UNIT, 12)
        ip = source_current(itail)
        items = candidates("pair", itail / 2, design, technology)
        if items:
            pairs = screen(engine, "pair", items, itail / 2 * loop.ratio, counter)
            times = settling_estimate(design, pairs.values["gm"], pairs.values["cgg"], itail / 2 * loop.ratio,
                                      itail * loop.ratio, ip * loop.ratio)
            times[pairs.bad] = np.inf
            worst = times.max(axis=1)
            offsets = np.array([math.sqrt(2) * cds.threshold_sigma(item.device, item.width, item.length) for item in items])
            offsets *= design.cf / design.cs
            fast = int(np.argmin(worst))
            if best is None or worst[fast] < best[0]:
                best = (worst[fast], int(np.argmax(times[fast])), itail)
            ok = (worst <= design.targets["settling"]) & (offsets <= design.targets["offset"])
            if ok.any():
                keep = [index for index in range(len(items)) if ok[index]]
                screened = Screened([items[index] for index in keep], {name: value[keep] for name, value in pairs.values.items()},
                                    pairs.bad[keep])
                levels.append(Level(itail, ip, screened, worst[keep]))
                say(f"size: tail {itail * 1e6:g} uA, Ip {ip * 1e6:g} uA: {len(keep)} of {len(items)} pairs settle "
                    f"within {design.targets['settling'] * 1e6:g} us and match within {design.targets['offset'] * 1e3:g} mV")
        units += 2
    if not levels:
        if best is None or not math.isfinite(best[0]):
            raise SizingError(f"settling: no pair of the search can be solved up to a tail of {TAIL_CAP * 1e6:g} uA")
        point = engine.points[best[1]]
        raise SizingError(f"settling: no pair settles within {design.targets['settling'] * 1e9:g} ns with a tail up to "
                          f"{TAIL_CAP * 1e6:g} uA; the fastest takes {best[0] * 1e9:.0f} ns at {point} "
                          f"(tail {best[2] * 1e6:g} uA)")
    return levels


@dataclass
class Group:
    """Kept candidates of one role, or of a coupled pair of roles, with their screened values per point."""
    items: list  # Candidate, or (Candidate, Candidate)
    values: list  # dict per item


def role_group(engine, role, level, ratio, design, technology, counter):
    current = role_current(role, level.itail, level.ip)
    items = candidates(role, current, design, technology)
    if not items:
        raise SizingError(f"{role}: no candidate of the search has {FINGER_CAP} fingers or fewer")
    return screen(engine, role, items, current * ratio, counter)


def groups(engine, level, ratio, design, technology, counter):
    """Pair, tail, the source with its cascode and the NMOS cascode with its sink, each thinned to a front."""
    pairs = level.pairs
    pair_areas = [item.area for item in pairs.items]
    pair_sigma = [cds.threshold_sigma(item.device, item.width, item.length) for item in pairs.items]
    objectives = np.column_stack([level.settling, pair_sigma, pairs.values["vgs"].max(axis=1), pair_areas])
    kept = thin(front(objectives), pair_areas, GROUP_KEEP)
    pair_group = Group([pairs.items[index] for index in kept], [{name: value[index] for name, value in pairs.values.items()}
                                                                  for index in kept])

    screened = {role: role_group(engine, role, level, ratio, design, technology, counter)
                for role in ("tail", "source", "cascode_p", "cascode_n", "sink")}
    for role, found in screened.items():
        keep = [index for index in range(len(found.items)) if not found.bad[index]]
        screened[role] = Screened([found.items[index] for index in keep],
                                  {name: value[keep] for name, value in found.values.items()}, found.bad[keep])

    tails = screened["tail"]
    tail_areas = [item.area for item in tails.items]
    kept = thin(front(np.column_stack([tails.values["vdsat"].max(axis=1), tail_areas])), tail_areas, GROUP_KEEP)
    tail_group = Group([tails.items[index] for index in kept], [{name: value[index] for name, value in tails.values.items()}
                                                                  for index in kept])

    def coupled(top_role, cascode_role, upward):
        tops, cascodes = screened[top_role], screened[cascode_role]
        pairs_, objectives, areas, values = [], [], [], []
        for i, top in enumerate(tops.items):
            for j, cascode in enumerate(cascodes.items):
                t = {name: value[i] for name, value in tops.values.items()}
                c = {name: value[j] for name, value in cascodes.values.items()}
                ro_top, ro = 1 / t["gds"], 1 / c["gds"]
                if upward:
                    ro_top = 1 / (t["gds"] + pair_group.values[0]["gds"])  # below the PMOS cascode, the pair in parallel
                resistance = ro + ro_top + (c["gm"] + c["gmb"]) * ro * ro_top
                stack = t["vdsat"] + c["vdsat"]
                mismatch = cds.threshold_sigma(top.device, top.width, top.length) * t["gm"]
                pairs_.append((top, cascode))
                objectives.append([-resistance.min(), stack.max(), mismatch.max(), top.area + cascode.area])
                areas.append(top.area + cascode.area)
                values.append({"top": t, "cascode": c, "resistance": resistance})
        kept_ = thin(front(objectives), areas, GROUP_KEEP)
        return Group([pairs_[index] for index in kept_], [values[index] for index in kept_])

    return pair_group, tail_group, coupled("source", "cascode_p", True), coupled("sink", "cascode_n", False)


@dataclass
class Estimate:
    core: Core
    gain_db: float  # least over the points
    headroom: float  # V, least estimated margin over the points
    offset: float  # V, greatest over the points

    def holds(self, design):
        return (self.gain_db >= gain_floor(design) and self.headroom >= 0
                and self.offset <= design.targets["offset"])


def assemble(engine, level, found, design):
    """Estimated figures of every core built from the groups, from the screened values alone."""
    pair_group, tail_group, up_group, down_group = found
    vdd = engine.vdd
    estimates = []
    for pair, p in zip(pair_group.items, pair_group.values):
        sigma1 = cds.threshold_sigma(pair.device, pair.width, pair.length)
        for tail, t in zip(tail_group.items, tail_group.values):
            vcm = p["vgs"] + t["vdsat"] + cgm_bias.VCM_MARGIN
            for (source, cascode_p), up in zip(up_group.items, up_group.values):
                top_room = (vdd - up["top"]["vdsat"] - cgm_bias.CASCODE_MARGIN - vcm - design.swing
                            - up["cascode"]["vdsat"] - design.margin)
                sigma3 = cds.threshold_sigma(source.device, source.width, source.length)
                for (sink, cascode_n), down in zip(down_group.items, down_group.values):
                    bottom_room = (vcm - design.swing - down["top"]["vdsat"] - cgm_bias.CASCODE_MARGIN
                                   - down["cascode"]["vdsat"] - design.margin)
                    resistance = up["resistance"] * down["resistance"] / (up["resistance"] + down["resistance"])
                    gain = 20 * np.log10(p["gm"] * resistance)
                    sigma9 = cds.threshold_sigma(sink.device, sink.width, sink.length)
                    vos = np.sqrt(2) * np.sqrt(sigma1 ** 2 + (sigma3 * up["top"]["gm"] / p["gm"]) ** 2
                                               + (sigma9 * down["top"]["gm"] / p["gm"]) ** 2) * design.cf / design.cs
                    core = Core(level.itail, level.ip, (tail, pair, source, cascode_p, cascode_n, sink))
                    estimates.append(Estimate(core, float(gain.min()), float(np.minimum(top_room, bottom_room).min()),
                                              float(vos.max())))
    return estimates


def survivors(estimates, design, count):
    """The cores to solve in full: those estimated to hold first, then by estimated gain shortfall, by area."""
    usable = [item for item in estimates
              if item.gain_db >= gain_floor(design) - SCREEN_GAIN_SLACK and item.headroom >= -design.margin / 2
              and item.offset <= design.targets["offset"]]
    usable.sort(key=lambda item: (not item.holds(design), item.core.area))
    return usable[:count]


# CHOICE

def choose(cores, worst_currents, areas):
    """Index of the core with the least worst-corner current; currents within EQUAL_CURRENT go to the least area."""
    if not cores:
        raise SizingError("no core to choose from")
    values = [float(value) for value in worst_currents]
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise SizingError("a worst-corner current is not a positive number")
    least = min(values)
    close = [index for index, value in enumerate(values) if value <= least * (1 + EQUAL_CURRENT)]
    return min(close, key=lambda index: (areas[index], values[index], index))


# PASSES

@dataclass
class Outcome:
    core: Core
    bias: Bias
    sizing: cgm_bias.Sizing
    figures: dict  # figure -> array over the points, of the chosen core
    kept: list  # (Core, worst-corner current uA, worst settling us) of every core kept in the last pass
    solved: int  # cores solved in full in the last pass
    passes: int
    counter: Counter
    cmfb: object = None  # cmfb_sizing.Cmfb
    column: object = None  # column_sizing.Column
    binding: dict = field(default_factory=dict)  # device name -> sentence
    seconds: float = 0.0


ROWS = {"gain_swing_db": "gain", "settling_us": "settling", "offset_mv": "offset", "idd_ua": "supply_current",
        "ip_itail": "Ip / Itail", "solve": "solve"}  # the row, or the rule of the plan, that a figure serves
LABELS = {"gain_swing_db": "gain over the swing", "settling_us": "settling", "offset_mv": "offset sigma",
          "idd_ua": "supply current", "ip_itail": "Ip / Itail"}


def failure_text(failure, points):
    name, point, value, bound, *unit = failure
    if name == "solve":
        return f"no operating point at {points[point]} ({value})"
    unit = f" {unit[0]}" if unit and unit[0] else ""
    label = LABELS.get(name, name)
    return f"{label} {value:.4g}{unit} against {bound:g}{unit} at {points[point]}"


def nearest_miss(result, design, limits, points):
    """The row and point that the core nearest to holding every target misses, as a sentence."""
    ranked = sorted(range(len(result.cores)), key=lambda index: len(result.failures(index, design, limits)))
    failures = result.failures(ranked[0], design, limits)
    row = ROWS.get(failures[0][0], "headroom" if failures[0][0].startswith("margin") else failures[0][0])
    return f"{row}: no core holds every target; the nearest misses {failure_text(failures[0], points)}"


def check_choice(result, design, points):
    """Refuse the chosen core, the first of RESULT, where it misses a target or limit on its own bias block."""
    failures = result.failures(0, design, design.limits)
    if failures:
        raise SizingError(f"the chosen core misses {failure_text(failures[0], points)} on the lines of its own legs")


def run(design, table, technology, resistance_function, say=print, engine=None, runs=OUT / "switches"):
    """The whole search; ENGINE may be one built before on the same tables and grid, RUNS holds the switch runs."""
    started = time.time()
    counter = Counter(design.solve_limit)
    points = design.grid

    # STAGE 1: capacitors and feedback
    beta = design.cf / (design.cf + design.cs)
    say(f"size: stage 1, Cs {design.cs * 1e15:g} fF, Cf {design.cf * 1e15:g} fF, beta {beta:.3f} before the pair's "
        f"capacitance, load per side {design.load * 1e15:g} fF + Cc {design.cc * 1e15:g} fF + Cr {design.refresh * 1e15:g} fF "
        f"+ wiring {design.wiring * 1e15:g} fF")

    # STAGE 2: tail currents from the settling target, on the bias loop's own current at every point
    if engine is None or engine.table is not table or engine.points != points:
        engine = Engine(table, points)
    rb, rb_target, split, loop, resistance = engine.bias_loop(resistance_function)
    slowest = int(np.argmin(loop.ratio))
    say(f"size: stage 2, bias loop {loop.ratio.min():.3f} to {loop.ratio.max():.3f} of its 27 C current "
        f"(least at {points[slowest]})")
    levels = tail_levels(engine, design, loop, technology, counter, say)

    # STAGE 3: candidates screened alone, coupled pairs enumerated, cores assembled
    chosen = []
    share = max(1, design.survivors // len(levels))
    for level in levels:
        found = groups(engine, level, loop.ratio, design, technology, counter)
        estimates = assemble(engine, level, found, design)
        picked = survivors(estimates, design, share)
        say(f"size: stage 3, tail {level.itail * 1e6:g} uA: groups of {', '.join(str(len(group.items)) for group in found)} "
            f"(pair, tail, source and cascode, sink and cascode), {len(estimates)} cores estimated, {len(picked)} to solve")
        chosen += picked
    if not chosen:
        raise SizingError("gain: no assembled core comes within "
                          f"{SCREEN_GAIN_SLACK:g} dB of the gain target with its headroom and offset estimates held")
    cores = [item.core for item in chosen]

    # STAGES 4 TO 6: full solves on the lines of each core's own legs, the choice, the bias block again
    loop_resistor = (rb, rb_target, split)

    def bias_for(core):
        report = cgm_bias.size(table, core.sizes(), resistance_function, core.itail, core.ip,
                               figures=False, loop=loop_resistor)
        return Bias(rb, split, report.sizing.vcp_length, report.sizing.vcn_length, core.itail, core.ip), report.sizing

    def one_pass(bias, number):
        result = solve(engine, cores, bias, loop, resistance, design, counter)
        kept = result.kept(design, design.limits)
        say(f"size: pass {number}, {bias.label()}: {len(kept)} of {len(cores)} cores hold every target "
            f"({counter.solves} solves so far)")
        if not kept:
            raise SizingError(nearest_miss(result, design, design.limits, points))
        currents = [result.figures["idd_ua"][index].max() for index in kept]
        index = kept[choose([cores[index] for index in kept], currents, [cores[index].area for index in kept])]
        core = descend(engine, cores[index], float(result.figures["idd_ua"][index].max()), bias, loop, resistance,
                       design, technology, counter, say)
        new, sizing = bias_for(core)

        # The pass ends as soon as the chosen core holds every target on the lines of its own legs.
        held = new != bias and not solve(engine, [core], new, loop, resistance, design, counter).failures(
            0, design, design.limits)
        return new, (core, sizing, result, kept), held

    (core, sizing, result, kept), bias, number = settle_passes(bias_for(cores[0])[0], one_pass, design.passes)
    final = solve(engine, [core], bias, loop, resistance, design, counter)
    check_choice(final, design, points)

    # STAGE 7: the CMFB on the chosen core, whose figures are then solved again with its own capacitors
    cmfb = cmfb_sizing.size(design, points, {name: values[0] for name, values in final.figures.items()}, runs, say)
    final = solve(engine, [core], bias, loop, resistance, cmfb_loaded(design, cmfb), counter)
    check_choice(final, design, points)
    figures = {name: values[0] for name, values in final.figures.items()}
    kept_list = [(cores[item], float(result.figures["idd_ua"][item].max()), float(result.figures["settling_us"][item].max()))
                 for item in kept if cores[item] != core]
    kept_list.append((core, float(figures["idd_ua"].max()), float(figures["settling_us"].max())))

    # STAGE 8: the column slice's capacitors and autozero gates around the chosen core
    column = column_sizing.size(design, points, figures, Path(runs) / "autozero", cmfb, say)
    outcome = Outcome(core, bias, sizing, figures, kept_list, len(cores), number, counter, cmfb, column)
    outcome.binding = binding(engine, outcome, loop, resistance, design, technology, counter)
    outcome.seconds = time.time() - started
    return outcome


def cmfb_loaded(design, cmfb):
    """DESIGN with the CMFB's own capacitors on each output, the largest over the grid's capacitor corners."""
    return dataclasses.replace(design, cc=cmfb.cc_largest, refresh=cmfb.cr_largest)


def settle_passes(bias, step, limit):
    """Call step(bias, number) -> (new bias, value, held) until the bias comes back unchanged or held is true.

    held means that the pass's choice holds every target on the new bias, which is then its own. Returns
    (value, bias, passes). More than LIMIT passes fail, and so does a bias that returns to an earlier one
    without settling, naming the sizes that repeat.
    """
    seen = []
    for number in range(1, limit + 1):
        new, value, held = step(bias, number)
        if new == bias or held:
            return value, new, number
        if new in seen:
            raise SizingError(f"the bias passes repeat without settling: {new.label()} came back at pass {number}")
        seen.append(bias)
        bias = new
    raise SizingError(f"the bias block changed at each of {limit} passes (search.passes); the last was {bias.label()}")


# BINDING CONSTRAINTS

def neighbours(chosen, pool):
    """The next smaller candidates of a role: fewer fingers at the same L, and the next shorter L at a like IC."""
    found = []
    narrower = [item for item in pool if item.length == chosen.length and item.fingers < chosen.fingers]
    if narrower:
        found.append(max(narrower, key=lambda item: item.fingers))
    shorter = sorted({item.length for item in pool if item.length < chosen.length})
    if shorter:
        same = [item for item in pool if item.length == shorter[-1]]
        found.append(min(same, key=lambda item: (abs(math.log(item.coefficient / chosen.coefficient)), item.fingers)))
    return found


DESCENT_STEPS = 12  # most single-device steps towards a smaller core after the choice


def swapped(core, role, item):
    return replace(core, devices=tuple(item if other == role else core.of(other) for other in ROLES))


def descend(engine, core, current, bias, loop, resistance, design, technology, counter, say):
    """Step to the smallest neighbour core that holds every target at an equal current, until none does.

    The survivors are chosen on estimates, so a core one device smaller than the choice can hold every
    target without having been solved; each step tries the next smaller candidate of every role.
    """
    for step in range(DESCENT_STEPS):
        trials = []
        for role in ROLES:
            pool = candidates(role, role_current(role, core.itail, core.ip), design, technology)
            trials += [swapped(core, role, item) for item in neighbours(core.of(role), pool)]
        if not trials:
            return core
        result = solve(engine, trials, bias, loop, resistance, design, counter)
        better = [index for index in result.kept(design, design.limits)
                  if result.figures["idd_ua"][index].max() <= current * (1 + EQUAL_CURRENT) and trials[index].area < core.area]
        if not better:
            return core
        index = min(better, key=lambda index: (trials[index].area, index))
        core, current = trials[index], min(current, float(result.figures["idd_ua"][index].max()))
        say(f"size: step {step + 1} to a smaller core, area {core.area:.1f} um2")
    return core


def binding(engine, outcome, loop, resistance, design, technology, counter):
    """For each role: what fails when the chosen device is made narrower or shorter by one step of the search."""
    core = outcome.core
    swaps, labels = [], []
    for role in ROLES:
        chosen = core.of(role)
        pool = candidates(role, role_current(role, core.itail, core.ip), design, technology)
        for item in neighbours(chosen, pool):
            swaps.append(swapped(core, role, item))
            labels.append((role, item))
    result = solve(engine, swaps, outcome.bias, loop, resistance, design, counter) if swaps else None
    found = {}
    for role in ROLES:
        texts = []
        for index, (name, item) in enumerate(labels):
            if name != role:
                continue
            failures = result.failures(index, design, design.limits)
            change = "fewer fingers" if item.length == core.of(role).length else "shorter"
            if failures:
                texts.append(f"{change} ({item.fingers} x L {item.length:g} um): {failure_text(failures[0], engine.points)}")
            else:
                current = result.figures["idd_ua"][index].max()
                least = outcome.figures["idd_ua"].max()
                area, chosen_area = swaps[index].area, core.area
                if current > least * (1 + EQUAL_CURRENT):
                    reason = f"but draws {current:.2f} uA against {least:.2f} uA"
                elif area >= chosen_area:
                    reason = f"but the core is no smaller ({area:.1f} um2 against {chosen_area:.1f} um2)"
                else:
                    reason = "at an equal current in a smaller core, which the descent did not reach"
                texts.append(f"{change} ({item.fingers} x L {item.length:g} um) holds every target {reason}")
        found[role] = "; ".join(texts) or "the smallest candidate of the search"
    return found


# OUTPUTS

COMMAND = "nascol size specs/column.toml"
AC_HEADING = "## AC run of the sized core"  # written by nascol.acgrid, kept when the rest is rewritten


def ac_section_start(text):
    match = re.search(rf"^{re.escape(AC_HEADING)}[ \t]*$", text, re.MULTILINE)
    return match.start() if match else None


def kept_section(path):
    """Everything of an existing document from the AC heading on."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return ""
    start = ac_section_start(text)
    return "" if start is None else text[start:]


def write_doc(path, text):
    kept = kept_section(path)
    Path(path).write_text(text + ("\n" + kept if kept else ""))


def bias_items(outcome):
    core = outcome.core
    return cgm_bias.instances(outcome.sizing, core.sizes())


def sizes_text(outcome, design):
    core = outcome.core
    lines = [f"# Generated by {COMMAND} from {design.path}; every W, L and nf the tool chose.",
             "", "[core]", f"itail_ua = {core.itail * 1e6:.6g}", f"ip_ua = {core.ip * 1e6:.6g}",
             "", "[capacitors]", f"cs_ff = {design.cs * 1e15:.6g}", f"cf_ff = {design.cf * 1e15:.6g}",
             f"cc_ff = {outcome.cmfb.cc * 1e15:.6g}", f"refresh_ff = {outcome.cmfb.cr * 1e15:.6g}"]
    for name, item in core.sizes().items():
        lines += ["", "[[device]]", f'name = "{name}"', f'model = "sky130_fd_pr__{item.device}"',
                  f"w = {item.width:.6g}", f"l = {item.length:.6g}", f"nf = {item.fingers}"]
    for name, item in outcome.cmfb.items().items():
        model = item.kind if isinstance(item, cmfb_sizing.cells.Capacitor) else item.device
        lines += ["", "[[cmfb]]", f'name = "{name}"', f'model = "sky130_fd_pr__{model}"',
                  f"w = {item.width:.6g}", f"l = {item.length:.6g}"]
    for item in bias_items(outcome):
        size = item.size
        lines += ["", "[[bias]]", f'name = "{item.name}"']
        if isinstance(size, Size):
            lines += [f'model = "sky130_fd_pr__{size.device}"', f"w = {size.width:.6g}", f"l = {size.length:.6g}",
                      f"nf = {size.fingers}"]
        else:
            lines += [f'model = "sky130_fd_pr__res_{size.kind}"', f"w = {size.width:.6g}", f"l = {size.length:.6g}"]
    column = outcome.column
    lines += ["", "[column]", f"unit_w = {column.unit_side:.6g}", f"unit_l = {column.unit_side:.6g}",
              f"unit_ff = {column.unit * 1e15:.6g}", f"cs_units = {column.cs_units}", f"cf_units = {column.cf_units}"]
    for name, item in column.items().items():
        model = item.kind if isinstance(item, cmfb_sizing.cells.Capacitor) else item.device
        lines += ["", "[[column_device]]", f'name = "{name}"', f'model = "sky130_fd_pr__{model}"',
                  f"w = {item.width:.6g}", f"l = {item.length:.6g}"]
    return "\n".join(lines) + "\n"


def prediction_rows(outcome, design):
    """One row per point and swing: every figure of the chosen core."""
    figures, rows = outcome.figures, []
    shared = ("ugf_hz", "loop_ugf_hz", "fold_pole_hz", "settling_us", "offset_mv", "itail_ua", "ip_ua", "ip_itail",
              "cin_ff", "beta", "load_ff", "vcm", "vbn", "vbp", "vcp", "vcn", "vbcm")
    names = sorted({key.split("_")[1] for key in figures if key.startswith("margin_M")}, key=lambda name: int(name[1:]))
    for index, point in enumerate(design.grid):
        for swing in ("rest", "spread"):
            row = {"point": point.name, "process": point.process, "temp": point.temp, "vdd": point.vdd, "res": point.res,
                   "swing": swing, "outputs_v": 0.0 if swing == "rest" else design.swing,
                   "gain_db": figures["gain_db" if swing == "rest" else "gain_spread_db"][index],
                   "idd_ua": figures["idd_ua" if swing == "rest" else "idd_spread_ua"][index]}
            row.update({name: figures[name][index] for name in shared})
            if outcome.column is not None and outcome.column.loop is not None:
                row["az_pm_deg"] = outcome.column.loop.margins[index]
                row["az_ugf_hz"] = outcome.column.loop.crossovers[index]
            row.update({f"margin_{name}_mv": figures[f"margin_{name}_{swing}_mv"][index] for name in names})
            rows.append(row)
    return rows


def write_predictions(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def worst(values, points, sense):
    index = int(np.argmin(values) if sense == "min" else np.argmax(values))
    return float(values[index]), points[index]


def grid_text(design):
    head = "The grid holds each locked corner at each temperature and supply of the gain row, and the core was sized "
    if design.partial_grid:
        return (head + f"at only {len(design.grid)} of its points, those that search.grid of the design file lists. "
                "The figures above hold at those points alone.")
    return (head + 'at all of its points (search.grid = "all" in the design file). A list of points in search.grid, '
            'as in `grid = ["ss 125 C 1.62 V"]`, serves short runs and tests.')


SWITCH_NODES = {"out": "outp or outn and rtp or rtn", "vcm": "vcm and rtp or rtn", "cmfb": "cmfb and rbp or rbn",
                "vbcm": "vbcm and rbp or rbn"}


def cmfb_text(cmfb, design):
    lines = [
        "## CMFB", "",
        f"The sense capacitors Cc are {cmfb.cc_side:g} x {cmfb.cc_side:g} um and the refresh capacitors Cr "
        f"{cmfb.cr_side:g} x {cmfb.cr_side:g} um of cap_mim_m3_1, {cmfb.cc * 1e15:.1f} fF and {cmfb.cr * 1e15:.1f} fF at "
        f"the nominal capacitor corner. In phi2 each output carries both, up to {(cmfb.cc_largest + cmfb.cr_largest) * 1e15:.1f} fF "
        f"over the grid's capacitor corners, and the figures above count that much on each output. The search itself "
        f"loaded each output with cmfb.cc and cmfb.refresh of the design file ({(design.cc + design.refresh) * 1e15:g} fF).", "",
        f"The refresh brings the output common mode to where the sink gates meet vbcm, so vbcm's offset from the gate "
        f"voltage that the sinks need stays on the outputs. It is predicted at {cmfb.offset * 1e3:.2f} mV at most, at "
        f"{cmfb.offset_point}. Each refresh leaves Cc / (Cc + Cr) = {cmfb.ratio:.4f} of the rest of the error, against "
        f"at most {cmfb.ratio_limit:.4f} for {design.cmfb_start * 1e3:g} mV to fall within the "
        f"{(design.cmfb_residual - cmfb.offset) * 1e3:.2f} mV that the offset leaves of {design.cmfb_residual * 1e3:g} mV "
        f"in the {design.refresh_cycles} cycles of the preamble. It falls to {cmfb.residual * 1e3:.2f} mV. Cc is the "
        f"smallest square that, with its Cr, gives the control node a capacitive share 2 (Cc + Cr) / (2 (Cc + Cr) + Cg) "
        f"at which the common-mode loop crosses over at {design.cmfb_speed:g} times the differential loop's frequency "
        f"or above, Cg being the gate capacitance of M9 and M10. The least share is {cmfb.share_least:.3f} against "
        f"{cmfb.share_need:.3f} at {cmfb.share_point}.", "",
        f"Each switch is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt at the kit's shortest L. Its run takes "
        f"every candidate width through an operating point at every grid point, with the gates at vdd and 0 V, across "
        f"the nodes it passes there. Two switches in series charge Cr in one {design.refresh_phase * 1e9:g} ns phase of "
        f"the preamble, so each must stay under the phase time over 2 Cr ln(1/{cmfb_sizing.switch.RESIDUE:g}) with Cr "
        f"at the point's capacitor corner. The narrowest width that holds everywhere is kept.", "",
        "| switch | nodes | W (um) | worst on-resistance | at | limit there |", "|---|---|---|---|---|---|",
    ]
    for kind, run in cmfb.switches.items():
        names = ", ".join("/".join(entry[:2]) for name, entry in cmfb_sizing.cells.CMFB_SWITCHES.items()
                          if name.startswith(kind + "_"))
        lines.append(f"| {kind} ({names}) | {SWITCH_NODES[kind]} | {run.width:g} | {run.worst / 1e3:.1f} kohm | "
                     f"{run.point}, {run.node:.3f} V | {run.limit / 1e3:.0f} kohm |")
    return lines + [""]


def column_text(column, design):
    run = column.switch
    gates = ", ".join(f"{nmos}/{pmos} from {summing} to {feedback}"
                      for nmos, pmos, summing, feedback, _ in column_sizing.cells.AUTOZERO_SWITCHES.values())
    return [
        "## Column slice", "",
        f"Cs and Cf of each side of cds_column are drawn from one square unit of cap_mim_m3_1, {column.unit_side:g} x "
        f"{column.unit_side:g} um, the smallest on the grid that reaches column.unit_capacitor "
        f"({design.unit_capacitor * 1e15:g} fF) at the nominal capacitor corner. The unit gives {column.unit * 1e15:.1f} fF "
        f"there and up to {column.unit_largest * 1e15:.1f} fF over the grid's capacitor corners. Cs is {column.cs_units} "
        f"units and Cf {column.cf_units}, so Cs / Cf is {column.cs_units / column.cf_units:g} at every corner. The search "
        f"above took Cs and Cf at the design file's {design.cs * 1e15:g} fF and {design.cf * 1e15:g} fF.", "",
        f"Each autozero switch is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt at the kit's shortest L across "
        f"Cf ({gates}). It must clear Cf to {cmfb_sizing.switch.RESIDUE:g} of its charge in the "
        f"{design.autozero * 1e6:g} us autozero phase, so it must stay under the phase time over Cf "
        f"ln(1/{cmfb_sizing.switch.RESIDUE:g}), with Cf at the point's capacitor corner. Its run takes every candidate "
        f"width through an operating point at every grid point, with the gates at vdd and 0 V, at "
        f"{cmfb_sizing.OUTPUT_NODES} nodes from vcm - {design.swing * 1e3:g} mV to vcm + {design.swing * 1e3:g} mV, as "
        "the output comes back to vcm from either end of its swing. Both gates pass the same nodes, so one run serves "
        "both.", "",
        "In autozero each gate also closes the OTA's own loop, in parallel with Cf from an output to the opposite "
        "summing node, which Cs and the pair load. The gate's resistance puts a pole and a zero into the feedback "
        "factor, which falls from 1 towards Cf / (Cf + Cs + Cin) between them, and a crossover that falls between the "
        "two loses phase. The tool predicts that loop at every grid point from the core's gm, output resistance and "
        "folding pole, with the bench's load, the wiring and Cc on each output (phi1 holds Cr away from it), Cs, Cf and "
        "Cc at the point's capacitor corner, and the on-resistance of the gate at vcm from the same run. It keeps the "
        "narrowest width that clears Cf and gives the loop the design file's "
        f"{design.targets['phase_margin_autozero']:g} deg at every point. The phase_margin_autozero row asks for "
        f"{design.limits['phase_margin_autozero'].low:g} deg, and the margin is left for the wiring of the slice and the "
        "prediction's own error.", "",
        "| switch | nodes | W (um) | worst on-resistance | at | limit there |", "|---|---|---|---|---|---|",
        f"| autozero ({', '.join('/'.join(entry[:2]) for entry in column_sizing.cells.AUTOZERO_SWITCHES.values())}) | "
        f"sump and fbn, sumn and fbp | {run.width:g} | {run.worst / 1e3:.1f} kohm | {run.point}, {run.node:.3f} V | "
        f"{run.limit / 1e3:.0f} kohm |", "",
        "| W (um) | least predicted autozero phase margin | at | crossover there |", "|---|---|---|---|",
        *[f"| {each.width:g} | {each.least:.2f} deg | {design.grid[each.place]} | "
          f"{each.crossovers[each.place] / 1e6:.2f} MHz |" for each in column.tried], "",
    ]


def doc_text(outcome, design, plot_name, run):
    core, figures, points = outcome.core, outcome.figures, design.grid
    gain, gain_at = worst(figures["gain_swing_db"], points, "min")
    current, current_at = worst(figures["idd_ua"], points, "max")
    settling, settling_at = worst(figures["settling_us"], points, "max")
    offset, offset_at = worst(figures["offset_mv"], points, "max")
    margin, margin_at = worst(figures["margin_mv"], points, "min")
    margin_device = least_margin_device(figures, int(np.argmin(figures["margin_mv"])))
    lines = [
        "# Sizing of the OTA core", "",
        f"Generated by `{COMMAND}` (`make size`) from the design file and signoff/column.limits.toml. Do not edit; "
        "run the command again. The last section, on the AC run, is written by `python -m nascol.acgrid` "
        "(`make ac-grid`) and kept when the rest is rewritten.", "",
        f"The tool chose a tail of {core.itail * 1e6:g} uA and sources of {core.ip * 1e6:g} uA at tt, 27 C. Over the "
        f"{len(points)} grid points the core is predicted, on the lines of bias legs that copy its own devices, as follows.", "",
        "| figure | worst | at | design target |", "|---|---|---|---|",
        f"| gain over the swing | {gain:.2f} dB | {gain_at} | {design.targets['gain']:g} dB, predicted "
        f"{design.gain_allowance:g} dB above it |",
        f"| settling of the 1 V step to 0.1% | {settling * 1e3:.0f} ns | {settling_at} | {design.targets['settling'] * 1e9:g} ns |",
        f"| column offset sigma | {offset:.3f} mV | {offset_at} | {design.targets['offset'] * 1e3:g} mV |",
        f"| core supply current | {current:.2f} uA | {current_at} | {design.limits['supply_current'].high:g} uA (row) |",
        f"| least margin above VDSsat | {margin:.1f} mV ({margin_device}) | {margin_at} | {design.margin * 1e3:g} mV |",
        "", "## Devices", "",
        "| device | model | W (um) | L (um) | nf | IC at tt, 27 C | binding constraint |", "|---|---|---|---|---|---|---|",
    ]
    for role in ROLES:
        item = core.of(role)
        names = " and ".join(NAMES[role])
        lines.append(f"| {names} | {item.device} | {item.width:g} | {item.length:g} | {item.fingers} | "
                     f"{item.coefficient:.2g} | {outcome.binding.get(role, '')} |")
    sizing = outcome.sizing
    lines += [
        "", "The binding constraint is what the full solve reports when the device is made one step smaller in the "
        "search, with every other device kept.", "",
        "## Bias block", "",
        f"RB is {' + '.join(f'{part.kind} {part.width:g} x {part.length:g} um' for part in sizing.rb.segments)}, the vcm "
        f"resistor {' + '.join(f'{part.kind} {part.width:g} x {part.length:g} um' for part in sizing.rcm.segments)}, the "
        f"vcp diode L {sizing.vcp_length:g} um and the vcn diode L {sizing.vcn_length:g} um. Every leg copies the chosen "
        "core's devices, and build/sizing/sizes.toml lists each device of the block.", "",
        *cmfb_text(outcome.cmfb, design),
        *column_text(outcome.column, design),
        "## Search", "",
        grid_text(design), "",
        f"The run, {run}, screened {outcome.counter.screens} device points alone, solved {outcome.solved} assembled cores in full at "
        f"every point, at rest and with the outputs at plus and minus {design.swing * 1e3:g} mV, and kept "
        f"{len(outcome.kept)}. The bias block settled after {outcome.passes} pass{'es' if outcome.passes > 1 else ''}. "
        f"It made {outcome.counter.solves} solves against a limit of {design.solve_limit} and took "
        f"{outcome.seconds:.0f} s.", "",
        f"![worst-corner current against settling time of the cores kept]({plot_name})", "",
        "Each dot is a kept core, with its worst settling time and its worst-corner supply current over the grid. "
        "The ring marks the chosen core. Currents within 1% count as equal, and the smaller core wins among them.", "",
    ]
    return "\n".join(lines)


SCHEMATICS = ROOT / "xschem"


def schematic_items(outcome):
    """What each drawn schematic sizes: fc_ota's core and CMFB, every device and resistor of cgm_bias, and the
    capacitors and autozero gates of cds_column."""
    core = [cgm_bias.Instance(name, item, {}) for name, item in outcome.core.sizes().items()]
    core += [cgm_bias.Instance(name, item, {}) for name, item in outcome.cmfb.items().items()]
    column = [cgm_bias.Instance(name, item, {}) for name, item in outcome.column.items().items()]
    return {"fc_ota": core, "cgm_bias": bias_items(outcome), "cds_column": column}


def write_schematics(outcome, folder=SCHEMATICS):
    """Write the chosen W, L and nf into the drawn schematics in FOLDER; the cells that changed."""
    return [cell for cell, items in schematic_items(outcome).items()
            if cgm_bias.write_sizes(Path(folder) / f"{cell}.sch", items)]


def sized_schematics(outcome, folder, drawn=SCHEMATICS):
    """Copies of the drawn fc_ota and cgm_bias schematics with the chosen sizes, and their netlists."""
    from . import schematic

    folder = Path(folder)
    (folder / "xschem").mkdir(parents=True, exist_ok=True)
    paths = []
    for cell, items in schematic_items(outcome).items():
        text = (Path(drawn) / f"{cell}.sch").read_text()
        path = folder / "xschem" / f"{cell}.sch"
        path.write_text(cgm_bias.sized_schematic(text, items, str(Path(drawn) / f"{cell}.sch")))
        (folder / "xschem" / f"{cell}.sym").write_text((Path(drawn) / f"{cell}.sym").read_text())
        paths.append(schematic.netlist(path, folder / "netlist"))
    return paths


def write_outputs(outcome, design, out=OUT, doc=DOC, plot=PLOT, run="outside a named run"):
    from . import plots

    out, doc, plot = Path(out), Path(doc), Path(plot)
    out.mkdir(parents=True, exist_ok=True)
    sized_schematics(outcome, out)
    (out / "sizes.toml").write_text(sizes_text(outcome, design))
    write_predictions(prediction_rows(outcome, design), out / "predictions.csv")
    plot.parent.mkdir(parents=True, exist_ok=True)
    chosen = next(index for index, (core, _, _) in enumerate(outcome.kept) if core == outcome.core)
    plot.write_text(plots.scatter_svg([(settling, current) for _, current, settling in outcome.kept], chosen,
                                      "worst settling time (us)", "worst-corner supply current (uA)",
                                      design.targets["settling"] * 1e6, f"Generated by {COMMAND}"))
    write_doc(doc, doc_text(outcome, design, plot.relative_to(doc.parent).as_posix(), run))
