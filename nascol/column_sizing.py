import math
from dataclasses import dataclass, field

from . import cds, cmfb_sizing, design as cells, switch

TITLE = "autozero switches"
KIND = "autozero"  # both gates pass the same nodes, so one run serves them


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


def choose_switch(readings, limits, points, nodes):
    try:
        return cmfb_sizing.choose_switches(readings, limits, points, nodes, (KIND,))[KIND]
    except cmfb_sizing.CmfbError as error:
        raise ColumnError(str(error)) from None


def size(design, points, figures, folder, say=print, kit=None):
    """The unit capacitor and its counts, and the autozero gates from their run over the grid.

    FIGURES are the chosen core's figures over POINTS; the run takes vcm from them.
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
    readings = cmfb_sizing.measure_switches(points, nodes, folder, kinds=(KIND,), title=TITLE)
    run = choose_switch(readings, limits, points, nodes)
    gates = " and ".join(f"{nmos}/{pmos}" for nmos, pmos, *_ in cells.AUTOZERO_SWITCHES.values())
    say(f"size: autozero switches {gates} n {run.width:g}/{cmfb_sizing.SWITCH_LENGTHS['nfet_01v8_lvt']:g} p {run.width:g}/"
        f"{cmfb_sizing.SWITCH_LENGTHS['pfet_01v8_lvt']:g} um: worst {run.worst / 1e3:.1f} kohm at {run.point} and "
        f"{run.node:.3f} V, limit {run.limit / 1e3:.0f} kohm")
    return Column(side, unit, largest, cs_units, cf_units, run, limits)
