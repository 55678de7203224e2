import math
from dataclasses import dataclass, field

from . import cds, cmfb_sizing, design as cells, switch

TITLE = "autozero switches"
KIND = "autozero"  # both gates pass the same nodes, so one run serves them
VCM_NODE = cmfb_sizing.OUTPUT_NODES // 2  # the middle of the gate's nodes, at vcm


class ColumnError(ValueError):
    pass


@dataclass
class Column:
    unit_side: float  # um, square
    unit: float  # F at the nominal capacitor corner
    unit_largest: float  # F over the grid's capacitor corners
    cs_units: int  # each side
    cf_units: int
    switch: object  # cmfb_sizing.SwitchRun of the autozero gates
    limits: list = field(default_factory=list)  # ohm at each grid point
    loop: object = None  # Loop of the chosen width
    tried: list = field(default_factory=list)  # Loop of each width up to the chosen one

    @property
    def cs(self):
        return self.cs_units * self.unit

    @property
    def cf(self):
        return self.cf_units * self.unit

    def items(self):
        """The drawn devices of cds_column with their sizes."""
        found = {}
        for side in ("P", "N"):
            unit = cells.Capacitor("cap_mim_m3_1", self.unit_side, self.unit_side)
            found.update({f"CS{side}{index}": unit for index in range(1, self.cs_units + 1)})
            found.update({f"CF{side}{index}": unit for index in range(1, self.cf_units + 1)})
        for nmos, pmos, *_ in cells.AUTOZERO_SWITCHES.values():
            width = self.switch.width
            found[nmos] = cells.Size(nmos, "nfet_01v8_lvt", width, cmfb_sizing.SWITCH_LENGTHS["nfet_01v8_lvt"], 1)
            found[pmos] = cells.Size(pmos, "pfet_01v8_lvt", width, cmfb_sizing.SWITCH_LENGTHS["pfet_01v8_lvt"], 1)
        return found


def units(design):
    """Units of Cs and of Cf on each side; a gain that is not a whole number of Cf units fails."""
    try:
        return cds.unit_counts(design.cs, design.cf, design.unit_capacitor)
    except ValueError as error:
        raise ColumnError(f"Cs = {design.gain:g} Cf: {error}") from None


def autozero_limit(cf, phase):
    """Largest on-resistance of the gate across Cf that clears it to RESIDUE in the autozero phase."""
    if not (cf > 0 and phase > 0):
        raise ColumnError(f"Cf {cf!r} F and an autozero phase of {phase!r} s give no limit")
    return phase / (cf * math.log(1 / switch.RESIDUE))


def autozero_nodes(vcm, swing):
    """The nodes the gate passes at one point: the output comes back to vcm from either end of its swing."""
    return {KIND: cmfb_sizing.node_ranges(vcm, vcm, swing)["out"]}


def choose_switch(readings, limits, points, nodes, widths=cmfb_sizing.SWITCH_WIDTHS):
    try:
        return cmfb_sizing.choose_switches(readings, limits, points, nodes, (KIND,), widths)[KIND]
    except cmfb_sizing.CmfbError as error:
        raise ColumnError(str(error)) from None


# AUTOZERO LOOP

@dataclass
class Loop:
    """The autozero loop of one gate width over the grid."""
    width: float  # um
    margins: list  # deg at each point
    crossovers: list  # Hz at each point
    target: float  # deg

    @property
    def least(self):
        return min(self.margins)

    @property
    def place(self):
        return self.margins.index(self.least)

    @property
    def holds(self):
        return self.least >= self.target


def loop_inputs(design, points, figures, cmfb, mims, side):
    """At each point: gm, ro, folding pole, output load, Cs, Cf and Cin of the autozero loop but the gate.

    In autozero phi1 holds Cr between vcm and vbcm, so only Cc of the CMFB loads the output.
    """
    found = []
    for place, point in enumerate(points):
        try:
            gm = float(figures["gm_pair_us"][place]) * 1e-6
            gain = float(figures["gain_db"][place])
            pole = float(figures["fold_pole_hz"][place])
            cin = float(figures["cin_ff"][place]) * 1e-15
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise ColumnError(f"the core's figures at {point} lack what the autozero loop needs ({error})") from None
        if not all(math.isfinite(value) and value > 0 for value in (gm, gain, pole, cin)):
            raise ColumnError(f"the core's figures at {point} give no autozero loop: gm {gm:g} S, gain {gain:g} dB, "
                              f"folding pole {pole:g} Hz, Cin {cin:g} F")
        unit = mims[point.cap].capacitance(side, side)
        cc = mims[point.cap].capacitance(cmfb.cc_side, cmfb.cc_side)
        found.append({"gm": gm, "ro": 10 ** (gain / 20) / gm, "pole": pole, "cl": design.load + design.wiring + cc,
                      "cs": design.gain * design.cf_units * unit, "cf": design.cf_units * unit, "cin": cin})
    return found


def loop_of(width, readings, inputs, points, target):
    """The autozero loop of WIDTH at each point, with the gate's on-resistance where both its ends sit, at vcm."""
    margins, crossovers = [], []
    for place, point in enumerate(points):
        ron = readings[place].get((KIND, width, VCM_NODE))
        if ron is None or not math.isfinite(ron) or ron <= 0:
            raise ColumnError(f"switch {KIND} W {width:g} um at {point} and vcm: no on-resistance")
        try:
            crossover, margin = cds.autozero_margin(ron=ron, **inputs[place])
        except ValueError as error:
            raise ColumnError(f"autozero loop of W {width:g} um at {point}: {error}") from None
        margins.append(margin)
        crossovers.append(crossover)
    return Loop(width, margins, crossovers, target)


def choose_loop(readings, inputs, points, target, widths=cmfb_sizing.SWITCH_WIDTHS):
    """The narrowest width whose autozero loop holds TARGET (deg) at every point, and the loops of those before it."""
    tried = []
    for width in widths:
        loop = loop_of(width, readings, inputs, points, target)
        tried.append(loop)
        if loop.holds:
            return loop, tried
    last = tried[-1]
    raise ColumnError(f"phase_margin_autozero: no gate width up to {widths[-1]:g} um gives the autozero loop "
                      f"{target:g} deg at every point; {widths[-1]:g} um reads {last.least:.2f} deg at {points[last.place]}")


def size(design, points, figures, folder, cmfb, say=print, kit=None):
    """The unit capacitor and its counts, and the autozero gates from their run over the grid.

    FIGURES are the chosen core's figures over POINTS, CMFB its sized CMFB. The gate must clear Cf in the
    autozero phase and give the autozero loop its phase margin target at every point.
    """
    try:
        mims = {corner: cmfb_sizing.mim(corner, kit) for corner in sorted({point.cap for point in points} | {"nom"})}
    except cmfb_sizing.CmfbError as error:
        raise ColumnError(str(error)) from None
    cs_units, cf_units = units(design)
    side = mims["nom"].side_for(design.unit_capacitor)
    unit = mims["nom"].capacitance(side, side)
    largest = max(mims[point.cap].capacitance(side, side) for point in points)
    say(f"size: column unit capacitor {side:g} x {side:g} um ({unit * 1e15:.1f} fF, up to {largest * 1e15:.1f} fF over "
        f"the grid), Cs {cs_units} units and Cf {cf_units} on each side")

    # autozero gates
    limits = [autozero_limit(cf_units * mims[point.cap].capacitance(side, side), design.autozero) for point in points]
    nodes = [autozero_nodes(float(figures["vcm"][place]), design.swing) for place in range(len(points))]
    inputs = loop_inputs(design, points, figures, cmfb, mims, side)
    readings = cmfb_sizing.measure_switches(points, nodes, folder, kinds=(KIND,), title=TITLE)
    cleared = choose_switch(readings, limits, points, nodes)
    target = design.targets["phase_margin_autozero"]
    widths = [width for width in cmfb_sizing.SWITCH_WIDTHS if width >= cleared.width]
    loop, tried = choose_loop(readings, inputs, points, target, widths)
    for each in tried:
        say(f"size: autozero loop with gates of {each.width:g} um: least {each.least:.2f} deg at {points[each.place]}, "
            f"target {target:g} deg")
    run = choose_switch(readings, limits, points, nodes, [loop.width])
    gates = " and ".join(f"{nmos}/{pmos}" for nmos, pmos, *_ in cells.AUTOZERO_SWITCHES.values())
    say(f"size: autozero switches {gates} n {run.width:g}/{cmfb_sizing.SWITCH_LENGTHS['nfet_01v8_lvt']:g} p {run.width:g}/"
        f"{cmfb_sizing.SWITCH_LENGTHS['pfet_01v8_lvt']:g} um: worst {run.worst / 1e3:.1f} kohm at {run.point} and "
        f"{run.node:.3f} V, limit {run.limit / 1e3:.0f} kohm")
    return Column(side, unit, largest, cs_units, cf_units, run, limits, loop, tried)
