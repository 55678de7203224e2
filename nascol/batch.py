import math
from dataclasses import dataclass

import numpy as np

from . import lookup, sweep

NAMES = ("vgs", "id", "gm", "gds", "gmb", "cgg", "vdsat")
LOGS = ("id", "gm", "gds", "gmb", "cgg")  # stored by their logarithm, as in the lookup's grid
SCALED = ("id", "gm", "gds", "gmb", "cgg")  # per finger in the tables, times the fingers of a device
VDS_AXIS = np.array(sweep.VDS)
VSB_AXIS = np.array(sweep.VSB)
VGS_AXIS = np.array(sweep.VGS)


class BatchRangeError(ValueError):
    pass


# STACKED TABLES

class Stack:
    """One device's tables at a set of corners, temperatures and lengths, for lookups at many rows at once.

    The values are those of the scalar lookup's grid (logarithms but for vgs and vdsat), so a row gives the
    same number as lookup.Tables.point to rounding. Lengths off the swept axis are interpolated once, along
    log L, when the stack is built.
    """

    def __init__(self, table, device, keys, lengths):
        self.device = device
        self.keys = {(corner, float(temp)): index for index, (corner, temp) in enumerate(keys)}
        self.lengths = {round(float(length), 6): index for index, length in enumerate(lengths)}
        rows = [lookup.INDEX[name] for name in NAMES]
        values, slopes = [], []
        for corner, temp in keys:
            grid = table.grid(device, corner, float(temp))
            part_values, part_slopes = [], []
            for length in lengths:
                place = np.searchsorted(grid.lengths, length)
                if place < len(grid.lengths) and abs(grid.lengths[place] - length) < 1e-9:
                    part_values.append(grid.values[place][:, :, rows])
                    part_slopes.append(grid.slopes[place][:, :, rows])
                    continue
                lookup.check_range("l", length, grid.lengths[0], grid.lengths[-1])
                at_length = lookup.pchip_at(grid.log_lengths, grid.values[:, :, :, rows], math.log(length))
                part_values.append(at_length)
                part_slopes.append(lookup.pchip_slopes(VDS_AXIS, at_length))
            values.append(part_values)
            slopes.append(part_slopes)
        values, slopes = np.array(values), np.array(slopes)  # key, L, VDS, VSB, quantity, VGS
        self.shape = values.shape
        self.values = values.reshape(-1, len(VGS_AXIS))
        self.slopes = slopes.reshape(-1, len(VGS_AXIS))
        self.finger = sweep.FINGER_WIDTH[device]

    def key_index(self, corner, temp):
        try:
            return self.keys[(corner, float(temp))]
        except KeyError:
            raise BatchRangeError(f"{self.device} stack holds no {corner} {temp:g} C") from None

    def length_index(self, length):
        try:
            return self.lengths[round(float(length), 6)]
        except KeyError:
            raise BatchRangeError(f"{self.device} stack holds no L = {length:g} um") from None

    def rows(self, key, length, vds_index, vsb_index, quantity):
        _, lengths, vdss, vsbs, quantities, _ = self.shape
        return (((key * lengths + length) * vdss + vds_index) * vsbs + vsb_index) * quantities + quantity


@dataclass
class Place:
    """Where a set of rows sits on the stack: key and length index, VDS and VSB brackets and weights."""
    key: np.ndarray
    length: np.ndarray
    vds_index: np.ndarray
    vds: np.ndarray
    vsb_index: np.ndarray
    vsb_weight: np.ndarray
    outside: np.ndarray  # VDS or VSB beyond the swept range


def bracket(axis, values):
    index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
    fraction = np.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
    return index, fraction


def place(key, length, vds, vsb):
    vds, vsb = np.asarray(vds, dtype=float), np.asarray(vsb, dtype=float)
    slack = lookup.SLACK
    outside = ((vds < VDS_AXIS[0] - slack) | (vds > VDS_AXIS[-1] + slack) | (vsb < VSB_AXIS[0] - slack)
               | (vsb > VSB_AXIS[-1] + slack) | ~np.isfinite(vds) | ~np.isfinite(vsb))
    vds_index, _ = bracket(VDS_AXIS, vds)
    vsb_index, vsb_weight = bracket(VSB_AXIS, vsb)
    return Place(key, length, vds_index, np.clip(vds, VDS_AXIS[0], VDS_AXIS[-1]), vsb_index, vsb_weight, outside)


def along_vds(stack, where, quantities, columns=None):
    """Rows of the given quantities, Hermite along VDS and linear along VSB, at the given VGS columns (or all).

    Returns an array of row, quantity and column.
    """
    x0, x1 = VDS_AXIS[where.vds_index], VDS_AXIS[where.vds_index + 1]
    step = x1 - x0
    t = (where.vds - x0) / step
    h00, h10, h01, h11 = 2 * t**3 - 3 * t**2 + 1, t**3 - 2 * t**2 + t, -2 * t**3 + 3 * t**2, t**3 - t**2
    weights = [h[:, None, None] for h in (h00, h10 * step, h01, h11 * step)]
    quantities = np.asarray(quantities)[None, :]
    mixed = []
    for offset in (0, 1):
        near = stack.rows(where.key, where.length, where.vds_index, where.vsb_index + offset, 0)[:, None] + quantities
        far = stack.rows(where.key, where.length, where.vds_index + 1, where.vsb_index + offset, 0)[:, None] + quantities
        if columns is None:
            parts = (stack.values[near], stack.slopes[near], stack.values[far], stack.slopes[far])
        else:
            picked = columns[:, None, :]
            parts = (stack.values[near[..., None], picked], stack.slopes[near[..., None], picked],
                     stack.values[far[..., None], picked], stack.slopes[far[..., None], picked])
        mixed.append(sum(weight * part for weight, part in zip(weights, parts)))
    share = where.vsb_weight[:, None, None]
    return mixed[0] * (1 - share) + mixed[1] * share


def branch_slopes(x, y, index, low, high):
    """PCHIP slopes at columns index and index + 1 of the branch [low, high], as lookup.pchip_slopes gives them.

    x and y hold the columns index - 1 to index + 2, clipped to the branch, along their last axis.
    """
    def secant(a, b):
        step = x[:, b] - x[:, a]
        with np.errstate(divide="ignore", invalid="ignore"):
            return step, (y[..., b] - y[..., a]) / step[:, None] if y.ndim == 3 else (y[:, b] - y[:, a]) / step

    def interior(h0, h1, m0, m1):
        right, left = 2 * h1 + h0, h1 + 2 * h0
        if m0.ndim == 2:
            right, left = right[:, None], left[:, None]
        same = (np.sign(m0) == np.sign(m1)) & (m0 != 0) & (m1 != 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            mean = (right + left) / (right / m0 + left / m1)
        return np.where(same, mean, 0.0)

    def edge(h0, h1, m0, m1):
        if m0.ndim == 2:
            h0, h1 = h0[:, None], h1[:, None]
        return lookup.edge_slope(h0, h1, m0, m1)

    # columns 0..3 are index-1, index, index+1, index+2
    h_left, m_left = secant(0, 1)
    h_mid, m_mid = secant(1, 2)
    h_right, m_right = secant(2, 3)
    length = high - low + 1
    expand = (lambda mask: mask[:, None]) if y.ndim == 3 else (lambda mask: mask)

    at_start, at_end = index == low, index + 1 == high
    start = np.where(expand(length == 2), m_mid,
                     np.where(expand(at_start), edge(h_mid, h_right, m_mid, m_right), interior(h_left, h_mid, m_left, m_mid)))
    end = np.where(expand(length == 2), m_mid,
                   np.where(expand(at_end), edge(h_mid, h_left, m_mid, m_left), interior(h_mid, h_right, m_mid, m_right)))
    return start, end


def hermite(x0, x1, y0, y1, slope0, slope1, position):
    step = x1 - x0
    t = (position - x0) / step
    if y0.ndim == 2:
        step, t = step[:, None], t[:, None]
    return ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * step * slope0
            + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * step * slope1)


@dataclass
class Found:
    """Quantities of a batch lookup, scaled to whole devices, and the rows that fell outside the tables."""
    values: dict
    outside: np.ndarray

    def __getitem__(self, name):
        return self.values[name]


def lookup_rows(stack, where, fingers, quantities=NAMES, vgs=None, current=None):
    """Quantities at rows given VGS or the whole device's drain current (one of them)."""
    count = len(where.key)
    fingers = np.broadcast_to(np.asarray(fingers, dtype=float), (count,))
    outside = where.outside.copy()
    columns_all = len(VGS_AXIS)
    id_row = NAMES.index("id")

    if vgs is not None:
        vgs = np.asarray(vgs, dtype=float)
        outside |= (vgs < VGS_AXIS[0] - lookup.SLACK) | (vgs > VGS_AXIS[-1] + lookup.SLACK) | ~np.isfinite(vgs)
        position = np.clip(np.nan_to_num(vgs), VGS_AXIS[0], VGS_AXIS[-1])
        index = np.clip(np.searchsorted(VGS_AXIS, position, side="right") - 1, 0, columns_all - 2)
        low = np.zeros(count, dtype=int)
        high = np.full(count, columns_all - 1)
        columns = np.clip(index[:, None] + np.arange(-1, 3), low[:, None], high[:, None])
        x = VGS_AXIS[columns]
    else:
        # The branch next to strong inversion, where the current rises monotonically, as the scalar lookup takes it
        curve = along_vds(stack, where, [id_row])[:, 0]
        falling = np.diff(curve, axis=1) <= 0
        last = columns_all - 2 - np.argmax(falling[:, ::-1], axis=1)
        low = np.where(falling.any(axis=1), last + 1, 0)
        high = np.full(count, columns_all - 1)
        target = np.log(np.maximum(np.asarray(current, dtype=float), 1e-300) / fingers)
        first = np.take_along_axis(curve, low[:, None], axis=1)[:, 0]
        outside |= (low > columns_all - 2) | ~(np.asarray(current) > 0)
        outside |= (target < first - lookup.SLACK) | (target > curve[:, -1] + lookup.SLACK)
        above = (curve <= target[:, None]) & (np.arange(columns_all)[None, :] >= low[:, None])
        index = np.clip(low + above.sum(axis=1) - 1, low, columns_all - 2)
        low = np.minimum(low, columns_all - 2)
        columns = np.clip(index[:, None] + np.arange(-1, 3), low[:, None], high[:, None])
        x = np.take_along_axis(curve, columns, axis=1)
        position = np.clip(target, x[:, 1], x[:, 2])

    wanted = [name for name in quantities if name != ("vgs" if vgs is not None else None)]
    rows = [NAMES.index(name) for name in wanted]
    y = along_vds(stack, where, rows, columns)
    start, end = branch_slopes(x, y, index, low, high)
    found = hermite(x[:, 1], x[:, 2], y[..., 1], y[..., 2], start, end, position)

    values = {}
    for column, name in enumerate(wanted):
        value = found[:, column]
        if name in LOGS:
            value = np.exp(value)
        if name in SCALED:
            value = value * fingers
        values[name] = value
    if vgs is not None and "vgs" in quantities:
        values["vgs"] = np.asarray(vgs, dtype=float) * np.ones(count)
    return Found(values, outside)


# DEVICES OVER ROWS

@dataclass
class Role:
    """One device of every row: its stack, length index on the stack and fingers."""
    stack: Stack
    length: np.ndarray
    fingers: np.ndarray

    def take(self, rows):
        return Role(self.stack, self.length[rows], self.fingers[rows])


def role(stack, lengths, fingers, count):
    """A role from per-row (or single) lengths in um and fingers."""
    lengths = np.broadcast_to(np.asarray(lengths, dtype=float), (count,))
    index = np.array([stack.length_index(length) for length in np.unique(lengths)])
    positions = np.searchsorted(np.unique(lengths), lengths)
    return Role(stack, index[positions], np.broadcast_to(np.asarray(fingers, dtype=float), (count,)).copy())


class Rows:
    """Grid points of many rows at once, the rows that left the tables or did not settle, and a solve count."""

    def __init__(self, key, vdd):
        self.key = np.asarray(key)
        self.vdd = np.asarray(vdd, dtype=float)
        self.count = len(self.key)
        self.bad = np.zeros(self.count, dtype=bool)
        self.why = np.full(self.count, "", dtype=object)

    def flag(self, mask, reason):
        fresh = mask & ~self.bad
        self.why[fresh] = reason
        self.bad |= mask

    def look(self, device, vds, vsb, quantities=NAMES, what="", **by):
        where = place(self.key, device.length, np.broadcast_to(vds, (self.count,)), np.broadcast_to(vsb, (self.count,)))
        found = lookup_rows(device.stack, where, device.fingers, quantities, **by)
        self.flag(found.outside, f"{what} outside the tables")
        return found

    def vgs(self, device, current, vds, vsb, what=""):
        return self.look(device, vds, vsb, ("vgs",), what, current=current)["vgs"]

    def current(self, device, vgs, vds, vsb, what=""):
        return self.look(device, vds, vsb, ("id",), what, vgs=vgs)["id"]


TOLERANCE = 1e-7  # V, as the scalar solver
ITERATIONS = 200


def settle(rows, step, state, what):
    """Fixed-point iteration of arrays; rows that have not settled after ITERATIONS are flagged."""
    for _ in range(ITERATIONS):
        new = step(state)
        change = np.zeros(rows.count)
        for old, value in zip(state, new):
            change = np.maximum(change, np.abs(value - old))
        state = tuple(np.where(rows.bad, old, value) for old, value in zip(state, new))
        if not np.any((change >= TOLERANCE) & ~rows.bad):
            return state
    rows.flag(change >= TOLERANCE, f"{what} did not settle")
    return state


def low_vds(value):
    return np.maximum(value, VDS_AXIS[0])


# BIAS LEGS

def block_lines(rows, legs, core, loop_nb, loop_pb, rcm):
    """Lines of the bias legs that copy each row's core, as cgm_bias.predict_block solves them one at a time.

    legs holds the mirror roles (tail, branch_sink, pair_sink, vcp_sink, vcn_source, vcm_source)
    and the two cascode diodes (vcp_diode, vcn_diode); core holds M0, M1, M3, M5, M7 and M9, which the legs copy; loop_nb and loop_pb
    are the loop's gate lines at each row's point and rcm the vcm resistor there.
    """
    vdd = rows.vdd
    source_gate = vdd - loop_pb

    def sink(name, node):
        return rows.current(legs[name], loop_nb, low_vds(node), 0.0, name)

    def source(name, node):
        return rows.current(legs[name], source_gate, low_vds(vdd - node), 0.0, name)

    lines = {}

    def vcm_step(state):
        vcm, gate = state
        current = source("vcm_source", vcm)
        bottom = current * rcm
        gate = rows.vgs(core["M1"], current, low_vds(gate), bottom, "vcm replica")
        return bottom + gate, gate

    lines["vcm"], _ = settle(rows, vcm_step, (np.full(rows.count, 0.8), np.full(rows.count, 0.7)), "vcm leg")

    def tail_step(state):
        vbn, node = state
        current = source("tail", vbn)
        vbn = rows.vgs(core["M0"], current, low_vds(node), 0.0, "tail replica")
        node = lines["vcm"] - rows.vgs(core["M1"], current / 2, low_vds(vbn - node), node, "pair replica")
        return vbn, node

    lines["vbn"], _ = settle(rows, tail_step, (np.full(rows.count, 0.6), np.full(rows.count, 0.2)), "vbn leg")

    def vcp_step(state):
        vcp, gate = state
        gate = rows.vgs(legs["vcp_diode"], sink("vcp_sink", vcp), low_vds(gate), 0.0, "vcp diode")
        return vdd - gate, gate

    lines["vcp"], _ = settle(rows, vcp_step, (vdd - 0.9, np.full(rows.count, 0.9)), "vcp leg")

    def vcn_step(state):
        vcn, = state
        return (rows.vgs(legs["vcn_diode"], source("vcn_source", vcn), low_vds(vcn), 0.0, "vcn diode"),)

    lines["vcn"], = settle(rows, vcn_step, (np.full(rows.count, 1.0),), "vcn leg")

    def vbp_step(state):
        vbp, fold = state
        branch = sink("branch_sink", vbp)
        fold = lines["vcp"] + rows.vgs(core["M5"], branch, low_vds(fold - vbp), vdd - fold, "cascode replica")
        top = branch + sink("pair_sink", fold)
        vbp = vdd - rows.vgs(core["M3"], top, low_vds(vdd - fold), 0.0, "source replica")
        return vbp, fold

    lines["vbp"], _ = settle(rows, vbp_step, (vdd - 1.1, vdd - 0.3), "vbp leg")

    # vbcm: one half of the core with its output on the sink gate
    def vbcm_step(state):
        vbcm, fold, sink_node, tail_node = state
        tail = rows.current(core["M0"], lines["vbn"], low_vds(tail_node), 0.0, "tail replica")
        tail_node = lines["vcm"] - rows.vgs(core["M1"], tail / 2, low_vds(fold - tail_node), tail_node, "pair replica")
        top = rows.current(core["M3"], vdd - lines["vbp"], low_vds(vdd - fold), 0.0, "source replica")
        branch = top - tail / 2
        fold = lines["vcp"] + rows.vgs(core["M5"], branch, low_vds(fold - vbcm), vdd - fold, "cascode replica")
        sink_node = lines["vcn"] - rows.vgs(core["M7"], branch, low_vds(vbcm - sink_node), sink_node, "cascode replica")
        vbcm = rows.vgs(core["M9"], branch, low_vds(sink_node), 0.0, "sink replica")
        return vbcm, fold, sink_node, tail_node

    # half steps, as cgm_bias.replica_vbcm takes them
    def half_step(state):
        return tuple(old + (new - old) / 2 for old, new in zip(state, vbcm_step(state)))

    start = (np.full(rows.count, 0.6), vdd - 0.3, np.full(rows.count, 0.25), np.full(rows.count, 0.2))
    lines["vbcm"], _, _, _ = settle(rows, half_step, start, "vbcm leg")
    return lines


# CORE

@dataclass
class Core:
    """Operating point of the core at every row: nodes, currents and the small-signal values of each device."""
    tail_node: np.ndarray
    itail: np.ndarray
    gate: np.ndarray
    outputs: tuple  # outn, outp
    folds: tuple
    sources: tuple
    devices: dict  # name (M0, M1..M10) -> Found values

    @property
    def supply_current(self):
        return self.devices["M3"]["id"] + self.devices["M4"]["id"]


SIDES = (("M1", "M3", "M5", "M7", "M9"), ("M2", "M4", "M6", "M8", "M10"))


def core_point(rows, core, lines, spread=0.0, rest=None):
    """The core with its outputs at vcm -+ spread/2 (outn, outp), as fc_ota.operating_point solves it.

    The tail and its node come from the core at rest (rest=None solves it first), because a spread of the
    outputs moves the pair by a fraction of a millivolt.
    """
    vdd, vcm = rows.vdd, lines["vcm"]
    source_gate = vdd - lines["vbp"]

    if rest is None:
        def tail_step(state):
            node, fold, source = state
            itail = rows.current(core["M0"], lines["vbn"], low_vds(node), 0.0, "M0")
            top = rows.current(core["M3"], source_gate, low_vds(vdd - fold), 0.0, "M3")
            branch = top - itail / 2
            node = vcm - rows.vgs(core["M1"], itail / 2, fold - node, node, "M1")
            fold = lines["vcp"] + rows.vgs(core["M5"], branch, low_vds(fold - vcm), vdd - fold, "M5")
            source = lines["vcn"] - rows.vgs(core["M7"], branch, low_vds(vcm - source), source, "M7")
            return node, fold, source

        start = (np.full(rows.count, 0.2), vdd - 0.3, np.full(rows.count, 0.3))
        tail_node, _, _ = settle(rows, tail_step, start, "tail and folding nodes")
        itail = rows.current(core["M0"], lines["vbn"], low_vds(tail_node), 0.0, "M0")
        gate = lines["vbcm"].copy()
    else:
        tail_node, itail, gate = rest.tail_node, rest.itail, rest.gate.copy()

    outputs = (vcm - spread / 2, vcm + spread / 2)

    def step(state):
        gate, fold_n, source_n, fold_p, source_p = state
        folds, sources, slope, imbalance = [], [], 0.0, -itail
        for names, output, fold, source in zip(SIDES, outputs, (fold_n, fold_p), (source_n, source_p)):
            sink = rows.look(core[names[4]], low_vds(source), 0.0, ("id", "gm"), names[4], vgs=gate)
            current = sink["id"]
            folds.append(lines["vcp"] + rows.vgs(core[names[2]], current, low_vds(fold - output), vdd - fold, names[2]))
            sources.append(lines["vcn"] - rows.vgs(core[names[3]], current, low_vds(output - source), source, names[3]))
            top = rows.current(core[names[1]], source_gate, low_vds(vdd - fold), 0.0, names[1])
            imbalance = imbalance + top - current
            slope = slope + sink["gm"]
        gate = gate + np.clip(imbalance / slope, -0.05, 0.05)
        return gate, folds[0], sources[0], folds[1], sources[1]

    start = (gate, vdd - 0.3, np.full(rows.count, 0.3), vdd - 0.3, np.full(rows.count, 0.3))
    gate, fold_n, source_n, fold_p, source_p = settle(rows, step, start, "sink gate and branches")

    devices = {"M0": rows.look(core["M0"], low_vds(tail_node), 0.0, vgs=lines["vbn"], what="M0").values}
    folds, sources = (fold_n, fold_p), (source_n, source_p)
    for names, output, fold, source in zip(SIDES, outputs, folds, sources):
        sink = rows.look(core[names[4]], low_vds(source), 0.0, vgs=gate, what=names[4]).values
        top = rows.look(core[names[1]], low_vds(vdd - fold), 0.0, vgs=source_gate, what=names[1]).values
        current = sink["id"]
        devices[names[4]], devices[names[1]] = sink, top
        devices[names[2]] = rows.look(core[names[2]], low_vds(fold - output), vdd - fold, current=current, what=names[2]).values
        devices[names[3]] = rows.look(core[names[3]], low_vds(output - source), source, current=current, what=names[3]).values
        pair = top["id"] - current
        rows.flag(~(pair > 0), f"{names[0]} carries no current")
        devices[names[0]] = rows.look(core[names[0]], fold - tail_node, tail_node, current=np.maximum(pair, 1e-12),
                                      what=names[0]).values
    return Core(tail_node, itail, gate, outputs, folds, sources, devices)


# FIGURES

def branch_resistance(devices, names):
    """Output resistance of one branch: up into the PMOS cascode and down into the NMOS cascode, with gmb."""
    pair, top, cascode_p, cascode_n, sink = (devices[name] for name in names)
    below = 1 / (top["gds"] + pair["gds"])
    ro = 1 / cascode_p["gds"]
    up = ro + below + (cascode_p["gm"] + cascode_p["gmb"]) * ro * below
    ro7, ro9 = 1 / cascode_n["gds"], 1 / sink["gds"]
    down = ro7 + ro9 + (cascode_n["gm"] + cascode_n["gmb"]) * ro7 * ro9
    return up * down / (up + down)


def gain(point):
    """gm1 times the output resistance, averaged over both branches, as fc_ota.gain_full."""
    devices = point.devices
    gm = (devices["M1"]["gm"] + devices["M2"]["gm"]) / 2
    return gm * (branch_resistance(devices, SIDES[0]) + branch_resistance(devices, SIDES[1])) / 2


def margins(point, vdd):
    """|VDS| - |VDSsat| of every device, in V."""
    devices = point.devices
    found = {"M0": point.tail_node - devices["M0"]["vdsat"]}
    for names, output, fold, source in zip(SIDES, point.outputs, point.folds, point.sources):
        pair, top, cascode_p, cascode_n, sink = names
        found[pair] = fold - point.tail_node - devices[pair]["vdsat"]
        found[top] = vdd - fold - devices[top]["vdsat"]
        found[cascode_p] = fold - output - devices[cascode_p]["vdsat"]
        found[cascode_n] = output - source - devices[cascode_n]["vdsat"]
        found[sink] = source - devices[sink]["vdsat"]
    return found
