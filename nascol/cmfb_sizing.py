import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import design as cells, pdk, spice, switch

MIM_STEP = 0.05  # um, side grid of the square capacitors
MIM_SMALLEST = 2.0  # um side
SWITCH_WIDTHS = (0.42, 0.5, 0.64, 0.84, 1.0, 1.26, 1.68, 2.1)  # um, both halves of a gate
SWITCH_LENGTHS = {"nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}  # um, the kit's shortest
OUTPUT_NODES = 5  # across the swing
KINDS = ("out", "vcm", "cmfb", "vbcm")  # the switches of one half, by the node they pass


class CmfbError(ValueError):
    pass


# MIM CAPACITORS

@dataclass(frozen=True)
class Mim:
    """cap_mim_m3_1 of one capacitor corner: C = area * (W + grow) * (L + grow), as the kit's model."""
    corner: str
    area: float  # F/um2
    grow: float  # um, added to each side

    def capacitance(self, width, length):
        return self.area * (width + self.grow) * (length + self.grow)

    def side_for(self, target):
        """The smallest square side on the grid whose capacitance reaches TARGET."""
        side = max(MIM_SMALLEST, math.sqrt(target / self.area) - self.grow)
        side = math.ceil(side / MIM_STEP - 1e-9) * MIM_STEP
        while self.capacitance(side, side) < target * (1 - 1e-12):
            side += MIM_STEP
        return round(side, 4)


def mim(corner="nom", kit=None):
    try:
        return Mim(corner, *pdk.mim_parameters(corner, kit))
    except ValueError as error:
        raise CmfbError(str(error)) from None


# REFRESH

def largest_ratio(start, residual, cycles):
    """The largest Cc / (Cc + Cr) that brings a common-mode error of START within RESIDUAL in CYCLES refreshes.

    Each phi2 shares the charge of Cr, set to vcm - vbcm in phi1, with Cc. The loop holds the control node,
    so its gate capacitance drops out and the error falls by Cc / (Cc + Cr) per cycle.
    """
    if not (start > 0 and residual > 0 and cycles >= 1):
        raise CmfbError(f"start {start!r} V, residual {residual!r} V and {cycles!r} cycles cannot set a ratio")
    if residual >= start:
        return 1.0
    return (residual / start) ** (1 / cycles)


def residual_after(start, ratio, cycles):
    return start * ratio ** cycles


def refresh_side(cc_side, ratio, mims):
    """The smallest Cr side whose Cc / (Cc + Cr) is at most RATIO at every capacitor corner of MIMS."""
    side = MIM_SMALLEST
    while True:
        if all(m.capacitance(cc_side, cc_side) / (m.capacitance(cc_side, cc_side) + m.capacitance(side, side)) <= ratio
               for m in mims):
            return round(side, 4)
        side = round(side + MIM_STEP, 4)
        if side > 10 * cc_side + 10:
            raise CmfbError(f"no refresh capacitor brings Cc / (Cc + Cr) to {ratio:.4f}")


# COMMON-MODE LOOP

def needed_share(beta, gm_pair, gm_sink, speed):
    """The least capacitive share 2 (Cc + Cr) / (2 (Cc + Cr) + Cg) on the control node at each point.

    The common-mode loop then crosses over at SPEED times the differential loop's beta gm / C, on the same load.
    """
    with np.errstate(divide="ignore", invalid="ignore"):
        values = speed * np.asarray(beta, float) * np.asarray(gm_pair, float) / np.asarray(gm_sink, float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise CmfbError("the loop figures give no positive share")
    if np.any(values >= 1):
        raise CmfbError(f"the sinks' gm cannot give the common-mode loop {speed:g} times the differential loop's "
                        "speed with any capacitor")
    return values


def share(cc, cr, cgg):
    return 2 * (cc + cr) / (2 * (cc + cr) + cgg)


def worst(values, points, sense):
    """The least (sense "min") or greatest value and its point."""
    values = np.asarray(values, float)
    if values.size == 0 or len(points) != values.size:
        raise CmfbError("no values to pick from, or one per point is missing")
    if not np.all(np.isfinite(values)):
        raise CmfbError("a value is not a number")
    index = int(np.argmin(values) if sense == "min" else np.argmax(values))
    return float(values[index]), points[index]


# SWITCHES

def switch_limit(cr, phase):
    """Largest on-resistance of each of the two switches in series that charge Cr to RESIDUE in one phase."""
    return phase / (2 * cr * math.log(1 / switch.RESIDUE))


def node_ranges(vcm, vbcm, swing):
    """The nodes each switch of a half passes at one point, in V."""
    return {"out": [float(value) for value in np.linspace(vcm - swing, vcm + swing, OUTPUT_NODES)],
            "vcm": [float(vcm)], "cmfb": [float(vbcm)], "vbcm": [float(vbcm)]}


def gate_of(width):
    return switch.Gate(f"w{width:g}", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", wn=width,
                       ln=SWITCH_LENGTHS["nfet_01v8_lvt"], wp=width, lp=SWITCH_LENGTHS["pfet_01v8_lvt"])


def label(kind, width, index):
    return f"ron_{kind}_{round(width * 100):03d}_{index}"


def point_deck(point, nodes, kinds=KINDS, title="cmfb switches"):
    """Every candidate gate at every node of every switch at one grid point, in one operating point."""
    lines = [f"{title} at {point.name}", pdk.model_header(point.process, point.temp),
             f"vdd vdd 0 {point.vdd:g}", f"vphi phi 0 {point.vdd:g}", "vphib phib 0 0"]
    prints = []
    for kind in kinds:
        for index, node in enumerate(nodes[kind]):
            for width in SWITCH_WIDTHS:
                name = label(kind, width, index)
                gate = gate_of(width)
                lines += [f"vl_{name} l_{name} 0 {node:g}", f"vr_{name} r_{name} 0 {node - switch.STEP:g}",
                          f"xn_{name} l_{name} phi r_{name} 0 {gate.nmos} w={gate.wn:g} l={gate.ln:g} nf=1",
                          f"xp_{name} l_{name} phib r_{name} vdd {gate.pmos} w={gate.wp:g} l={gate.lp:g} nf=1"]
                prints += [f"let {name} = {switch.STEP:g} / (-i(vl_{name}))", f'echo "{name} = $&{name}"']
    return "\n".join(lines + [".control", "op", *prints, ".endc", ".end", ""])


@dataclass
class SwitchRun:
    kind: str
    width: float
    limit: float  # ohm, at the worst point
    worst: float  # ohm, of the chosen width
    point: object
    node: float  # V


def choose_switches(readings, limits, points, nodes, kinds=KINDS, widths=SWITCH_WIDTHS):
    """The narrowest of WIDTHS for each kind that holds its limit at every point and node.

    READINGS[point][(kind, width, index)] is an on-resistance; LIMITS[point] the limit there.
    """
    runs = {}
    for kind in kinds:
        chosen = None
        for width in widths:
            found = []
            for place, point in enumerate(points):
                for index, node in enumerate(nodes[place][kind]):
                    ron = readings[place].get((kind, width, index))
                    if ron is None or not math.isfinite(ron) or ron <= 0:
                        raise CmfbError(f"switch {kind} W {width:g} um at {point} and {node:g} V: no on-resistance")
                    found.append((ron / limits[place], ron, point, node, limits[place]))
            ratio, ron, point, node, limit = max(found, key=lambda item: item[0])
            if ratio <= 1:
                chosen = SwitchRun(kind, width, limit, ron, point, node)
                break
        if chosen is None:
            raise CmfbError(f"switch {kind}: no width up to {widths[-1]:g} um holds "
                            f"{limit / 1e3:.1f} kohm at {point} and {node:g} V ({ron / 1e3:.1f} kohm)")
        runs[kind] = chosen
    return runs


def measure_switches(points, nodes, folder, workers=4, kinds=KINDS, title="cmfb switches"):
    """On-resistance of every candidate at every node of each point; one ngspice run per point."""
    def one(place):
        point = points[place]
        wanted = {label(kind, width, index): (kind, width, index) for kind in kinds
                  for index in range(len(nodes[place][kind])) for width in SWITCH_WIDTHS}
        values = spice.run(point_deck(point, nodes[place], kinds, title), Path(folder) / point.name, list(wanted))
        return {key: values[name] for name, key in wanted.items()}

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, range(len(points))))


# SIZING

@dataclass
class Cmfb:
    cc_side: float  # um, square
    cr_side: float
    cc: float  # F, at the nominal capacitor corner
    cr: float
    cc_largest: float  # F, over the grid's capacitor corners
    cr_largest: float
    ratio: float  # Cc / (Cc + Cr), largest over the corners
    ratio_limit: float
    residual: float  # V after the preamble, from the design file's start error
    share_least: float  # 2 (Cc + Cr) / (2 (Cc + Cr) + Cg), least over the grid, against the need there
    share_need: float
    share_point: object
    offset: float  # V, largest |sink gate - vbcm| over the grid
    offset_point: object
    switches: dict = field(default_factory=dict)  # kind -> SwitchRun

    def items(self):
        """The drawn CMFB devices of fc_ota with their sizes."""
        found = {name: cells.Capacitor("cap_mim_m3_1", self.cc_side, self.cc_side) for name in ("CCP", "CCN")}
        found.update({name: cells.Capacitor("cap_mim_m3_1", self.cr_side, self.cr_side) for name in ("CRP", "CRN")})
        for name, (nmos, pmos, *_) in cells.CMFB_SWITCHES.items():
            width = self.switches[name.split("_")[0]].width
            found[nmos] = cells.Size(nmos, "nfet_01v8_lvt", width, SWITCH_LENGTHS["nfet_01v8_lvt"], 1)
            found[pmos] = cells.Size(pmos, "pfet_01v8_lvt", width, SWITCH_LENGTHS["pfet_01v8_lvt"], 1)
        return found


def size(design, points, figures, folder, say=print, kit=None):
    """Cc from the common-mode loop's speed, Cr from the refresh count, each switch from its run.

    FIGURES are the chosen core's figures over POINTS (beta, gm_pair_us, gm_sink_us, cgg_sink_ff, vcm, vbcm,
    vbcm_error_mv).
    """
    mims = {corner: mim(corner, kit) for corner in sorted({point.cap for point in points})}
    nominal = mim("nom", kit)

    # The refresh settles the output common mode where the sink gate meets vbcm, so vbcm's offset from the gate
    # that the sinks need stays after any number of cycles, and the decaying part gets what is left.
    offset, offset_point = worst(np.abs(figures["vbcm_error_mv"]) * 1e-3, points, "max")
    if offset >= design.cmfb_residual:
        raise CmfbError(f"vbcm stands {offset * 1e3:.2f} mV from the sink gate voltage at {offset_point}, which leaves "
                        f"nothing of the {design.cmfb_residual * 1e3:g} mV residual for the refresh")
    ratio_limit = largest_ratio(design.cmfb_start, design.cmfb_residual - offset, design.refresh_cycles)
    need = needed_share(figures["beta"], figures["gm_pair_us"], figures["gm_sink_us"], design.cmfb_speed)
    cgg = np.asarray(figures["cgg_sink_ff"], float) * 1e-15

    side = MIM_SMALLEST
    while True:
        cr_side = refresh_side(side, ratio_limit, list(mims.values()))
        have = np.array([share(mims[point.cap].capacitance(side, side), mims[point.cap].capacitance(cr_side, cr_side),
                               cgg[place]) for place, point in enumerate(points)])
        if np.all(have >= need):
            break
        side = round(side + MIM_STEP, 4)
        if side > 50:
            raise CmfbError("no sense capacitor up to 50 um square gives the common-mode loop its speed")
    margin = have / need
    place = int(np.argmin(margin))

    cc, cr = nominal.capacitance(side, side), nominal.capacitance(cr_side, cr_side)
    cc_largest = max(m.capacitance(side, side) for m in mims.values())
    cr_largest = max(m.capacitance(cr_side, cr_side) for m in mims.values())
    allowance = design.cc + design.refresh
    if cc_largest + cr_largest > allowance * (1 + 1e-9):
        raise CmfbError(f"the CMFB puts {(cc_largest + cr_largest) * 1e15:.1f} fF on each output, more than the "
                        f"{allowance * 1e15:g} fF of cmfb.cc and cmfb.refresh that the search loaded it with")
    ratio = max(m.capacitance(side, side) / (m.capacitance(side, side) + m.capacitance(cr_side, cr_side))
                for m in mims.values())
    found = Cmfb(side, cr_side, cc, cr, cc_largest, cr_largest, ratio, ratio_limit,
                 residual_after(design.cmfb_start, ratio, design.refresh_cycles), float(have[place]),
                 float(need[place]), points[place], offset, offset_point)
    say(f"size: CMFB Cc {side:g} x {side:g} um ({cc * 1e15:.1f} fF), Cr {cr_side:g} x {cr_side:g} um ({cr * 1e15:.1f} fF): "
        f"{ratio:.4f} of the error left per refresh (at most {ratio_limit:.4f}), {found.residual * 1e3:.2f} mV after "
        f"{design.refresh_cycles} cycles beside vbcm's {offset * 1e3:.2f} mV offset at {offset_point}; control-node share {found.share_least:.3f} against {found.share_need:.3f} "
        f"at {found.share_point}")

    # switches
    nodes = [node_ranges(figures["vcm"][place], figures["vbcm"][place], design.swing) for place in range(len(points))]
    limits = [switch_limit(mims[point.cap].capacitance(cr_side, cr_side), design.refresh_phase) for point in points]
    readings = measure_switches(points, nodes, folder)
    found.switches = choose_switches(readings, limits, points, nodes)
    for kind, run in found.switches.items():
        say(f"size: switch {kind:4s} n {run.width:g}/{SWITCH_LENGTHS['nfet_01v8_lvt']:g} p {run.width:g}/"
            f"{SWITCH_LENGTHS['pfet_01v8_lvt']:g} um: worst {run.worst / 1e3:.1f} kohm at {run.point} and "
            f"{run.node:.3f} V, limit {run.limit / 1e3:.0f} kohm")
    return found
