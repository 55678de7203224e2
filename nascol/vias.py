import argparse
import re
import sys
from dataclasses import dataclass

import klayout.db as kdb

from nascol import layoutcheck
from nascol.netlist import KIT_PREFIX, read_subcircuit

# GDS LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
PSDM = (94, 20)
CAPM = (89, 44)
METALS = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20)]  # li1, met1 to met4
CUTS = [(67, 44), (68, 44), (69, 44), (70, 44)]  # mcon, via1 to via3
LABEL_TYPES = (5, 16)

TERMINALS = ("gate", "source", "drain")
DEVICE_CELL = re.compile(rf"^{KIT_PREFIX}(\w+)_[0-9A-Z]{{6}}$")


class ViaCountError(Exception):
    pass


@dataclass
class Placed:
    model: str
    poly: kdb.Region
    source_drain: kdb.Region
    tap: kdb.Region
    where: str
    device: str | None = None  # None for a dummy


@dataclass
class Count:
    devices: dict  # device -> {terminal: via1}
    rings: dict  # devices inside the ring, as a tuple -> via1
    dummies: int
    capacitors: tuple = ()  # MIM capacitors, which have no via1 to count
    joined: tuple = ()  # groups of device rings that met1 joins into one

    def least(self, kind):
        if kind == "ring":
            values = {"/".join(map(label, owners)): total for owners, total in self.rings.items()}
        else:
            values = {label(device): counts[kind] for device, counts in self.devices.items()}
        if not values:
            raise ViaCountError(f"no {kind} connection to count")
        fewest = min(values.values())
        return fewest, [name for name, value in values.items() if value == fewest]

    def lines(self):
        ring_of = {device: total for owners, total in self.rings.items() for device in owners}
        rows = [f"{'device':<8}{'gate':>6}{'source':>8}{'drain':>7}{'ring':>6}"]
        for device, counts in self.devices.items():
            rows.append(f"{label(device):<8}{counts['gate']:>6}{counts['source']:>8}{counts['drain']:>7}"
                        f"{ring_of.get(device, '-'):>6}")
        for owners in self.rings:
            if len(owners) > 1 and owners in self.joined:
                rows.append(f"the rings of {', '.join(map(label, owners))} are joined on met1")
            elif len(owners) > 1:
                rows.append(f"{' and '.join(map(label, owners))} share one ring")
        terminals = sum(sum(counts.values()) for counts in self.devices.values())
        rings = sum(self.rings.values())
        sets = " (a set of rings joined on met1 counts as one)" if self.joined else ""
        rows.append(f"{terminals} via1 on terminals and {rings} on {len(self.rings)} rings{sets}, "
                    f"{self.dummies} dummies")
        if self.capacitors:
            rows.append(f"left out: {', '.join(map(label, self.capacitors))}, MIM capacitors, whose plates "
                        f"are met3 and met4 and carry no via1")
        for kind in (*TERMINALS, "ring"):
            fewest, names = self.least(kind)
            rows.append(f"least {kind} via1: {fewest} at {', '.join(names)}")
        return rows


def label(device):
    return device[1:] if device[:1] == "X" and len(device) > 1 else device


def device_order(name):
    digits = re.sub(r"\D", "", name)
    return (int(digits) if digits else -1, name)


def where(point):
    return f"({point.x:.3f}, {point.y:.3f}) um"


def inside(polygon, dbu):
    corners = list(polygon.decompose_trapezoids()[0].each_point())
    return kdb.DPoint(sum(p.x for p in corners) / len(corners) * dbu, sum(p.y for p in corners) / len(corners) * dbu)


# INPUT

def read_layout(gds_path, cell):
    try:
        layout = layoutcheck.read_layout(gds_path)
    except layoutcheck.LayoutCheckError as error:
        raise ViaCountError(str(error)) from None
    if not layout.has_cell(cell):
        raise ViaCountError(f"{gds_path}: no cell named {cell}")
    return layout, layout.cell(cell)


def placed_devices(layout, top):
    """The generated transistors of the top cell, and the number of generated MIM capacitors."""
    def region(cell, spec, trans):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*spec))).transformed(trans).merged()

    placed = []
    capacitors = 0
    for instance in top.each_inst():
        cell = instance.cell
        match = DEVICE_CELL.match(cell.name)
        if not match:
            raise ViaCountError(f"{top.name} holds {cell.name}, which is not a generated kit device")
        if match.group(1).startswith("cap_mim_"):
            capacitors += instance.cell_inst.size()
            continue
        for trans in instance.cell_inst.each_cplx_trans():
            poly = region(cell, POLY, trans)
            box = cell.bbox().transformed(trans)
            corner = kdb.DPoint(box.left * layout.dbu, box.bottom * layout.dbu)
            placed.append(Placed(match.group(1), poly, (region(cell, DIFF, trans) - poly).merged(),
                                 region(cell, TAP, trans), f"{cell.name} at {where(corner)}"))
    return placed, capacitors


# CONNECTIVITY

class Nets:
    def __init__(self, layout, top, metals, labels):
        self.l2n = l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))

        def drawn(spec):
            return l2n.make_polygon_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}")

        diff, tap, psdm, licon = drawn(DIFF), drawn(TAP), drawn(PSDM), drawn(LICON)
        self.poly = drawn(POLY)
        self.metals = [drawn(spec) for spec in METALS[:metals]]
        self.cuts = [drawn(spec) for spec in CUTS[:metals - 1]]

        # a via3 over capm joins the top plate to met4 and never touches the met3 bottom plate
        plates = []
        if metals == len(METALS):
            capm = drawn(CAPM)
            plates = [capm, self.cuts[-1] & capm]
            self.cuts[-1] = self.cuts[-1] - capm
            l2n.register(plates[1], "via3_capm")
            l2n.register(self.cuts[-1], "via3_met3")

        # p-tap and n-tap are kept apart so that a butted tap does not join two nets
        self.source_drain = diff - self.poly
        self.taps = [tap & psdm, tap - psdm]
        for index, region in enumerate([self.source_drain, *self.taps]):
            l2n.register(region, f"derived{index}")

        for lower in [self.poly, self.source_drain, *self.taps]:
            l2n.connect(lower)
            l2n.connect(lower, licon)
        l2n.connect(licon)
        l2n.connect(licon, self.metals[0])
        for metal in self.metals:
            l2n.connect(metal)
        for lower, cut, upper in zip(self.metals, self.cuts, self.metals[1:]):
            l2n.connect(cut)
            l2n.connect(lower, cut)
            l2n.connect(cut, upper)
        for plate, cut in zip(plates[:1], plates[1:]):
            l2n.connect(plate)
            l2n.connect(cut)
            l2n.connect(plate, cut)
            l2n.connect(cut, self.metals[-1])

        if labels:
            for metal, spec in zip(self.metals, METALS):
                for datatype in LABEL_TYPES:
                    l2n.connect(metal, l2n.make_text_layer(layout.layer(spec[0], datatype), f"{spec[0]}_{datatype}"))
        l2n.extract_netlist()

    def name_at(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        if net is None:
            raise ViaCountError(f"no net at {where(point)}")
        names = sorted({name for name in (net.name or "").split(",") if name})
        if len(names) > 1:
            raise ViaCountError(f"short at {where(point)}: one net carries {', '.join(names)}")
        return names[0] if names else None

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, layer, True)


# DEVICES AND RINGS

def is_capacitor(device):
    return device.model.startswith("cap_mim_")



def match_devices(placed, circuit, nets, dbu):
    """Give each placed cell the netlist device of the same model and nets, or count it a dummy."""
    dummies = 0
    for item in placed:
        gates = {nets.name_at(nets.poly, inside(polygon, dbu)) for polygon in item.poly.each()}
        sides = {nets.name_at(nets.source_drain, inside(polygon, dbu)) for polygon in item.source_drain.each()}
        if not gates or not sides or None in gates | sides:
            raise ViaCountError(f"{item.where} has a gate, source or drain without a labelled net")
        if len(gates | sides) == 1:
            dummies += 1
            continue
        found = [name for name, device in circuit.devices.items() if device.model == item.model
                 and {device.pins[1]} == gates and {device.pins[0], device.pins[2]} == sides]
        if len(found) != 1:
            raise ViaCountError(f"{item.where} (gate {', '.join(sorted(gates))}, source and drain "
                                f"{', '.join(sorted(sides))}) matches {' and '.join(found) or 'no'} device")
        item.device = found[0]
    transistors = {name for name, device in circuit.devices.items() if not is_capacitor(device)}
    missing = sorted(transistors - {item.device for item in placed}, key=device_order)
    if missing:
        raise ViaCountError(f"no placed cell for {', '.join(missing)}")
    return dummies


def top_rings(tap, placed):
    """Each piece of tap drawn in the top cell, with the devices that stand in its openings."""
    rings = []
    for polygon in tap.each():
        openings = kdb.Region([kdb.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])
        owners = {item.device for item in placed if item.device and item.source_drain.inside(openings).count()}
        rings.append((kdb.Region(polygon), tuple(sorted(owners, key=device_order))))
    return rings


def joined_rings(nets, placed, dbu):
    """The devices whose own rings li1 and met1 join, as one tuple per group."""
    groups = set()
    for item in placed:
        if not item.device or item.tap.is_empty():
            continue
        point = inside(next(item.tap.each()), dbu)
        net = next((found for found in (nets.l2n.probe_net(layer, point) for layer in nets.taps) if found), None)
        if net is None:
            raise ViaCountError(f"no net on the ring of {label(item.device)} at {where(point)}")
        tap = kdb.Region()
        for layer in nets.taps:
            tap += nets.shapes(net, layer)
        members = {other.device for other in placed if other.device and other.tap.interacting(tap).count()}
        groups.add(tuple(sorted(members, key=device_order)))
    return groups


def attribute(base, nets, placed, rings, place):
    """What the met1 under a via1 reaches: ("gate" or "diffusion", device) or ("ring", devices inside it)."""
    poly = nets.shapes(base, nets.poly)
    source_drain = nets.shapes(base, nets.source_drain)
    tap = kdb.Region()
    for layer in nets.taps:
        tap += nets.shapes(base, layer)
    gates = {item.device for item in placed if item.poly.interacting(poly).count()}
    sides = {item.device for item in placed if item.source_drain.interacting(source_drain).count()}

    # dummies join their ring on met1, so a ring may reach their gate, source and drain
    if not tap.is_empty():
        owners = {item.device for item in placed if item.tap.interacting(tap).count()}
        groups = {devices for region, devices in rings if region.interacting(tap).count()}
        terminals = (gates | sides) - {None}
        if terminals or None in owners or len(groups) > 1 or (groups and owners) or not (groups or owners):
            raise ViaCountError(f"via1 at {place} reaches tap that is not the ring of one device or group, "
                                f"or a ring and a terminal")
        return "ring", groups.pop() if groups else tuple(sorted(owners, key=device_order))

    if gates and sides:
        raise ViaCountError(f"via1 at {place} reaches both a gate and a source or drain")
    if not gates and not sides:
        raise ViaCountError(f"via1 at {place} reaches no gate, source, drain or ring")
    kind, owners = ("gate", gates) if gates else ("diffusion", sides)
    if len(owners) != 1 or None in owners:
        raise ViaCountError(f"via1 at {place} reaches a {kind} of more than one device or of a dummy")
    return kind, owners.pop()


# COUNT

def count(gds_path, netlist_path, cell="fc_ota"):
    layout, top = read_layout(gds_path, cell)
    try:
        circuit = read_subcircuit(netlist_path, cell)
    except (OSError, ValueError) as error:
        raise ViaCountError(str(error)) from None
    placed, capacitor_cells = placed_devices(layout, top)
    capacitors = tuple(sorted((name for name, device in circuit.devices.items() if is_capacitor(device)),
                              key=device_order))
    if capacitor_cells != len(capacitors):
        raise ViaCountError(f"{cell} has {capacitor_cells} generated MIM capacitors and its netlist {len(capacitors)}")
    own_tap = kdb.Region(top.shapes(layout.layer(*TAP))).merged()

    # labels inside device cells name local nodes, so only the top cell's labels name nets
    label_layers = [layout.layer(spec[0], datatype) for spec in METALS for datatype in LABEL_TYPES]
    for other in layout.each_cell():
        if other.cell_index() != top.cell_index():
            for layer in label_layers:
                other.shapes(layer).clear()
    top.flatten(-1, True)
    dbu = layout.dbu

    full = Nets(layout, top, metals=len(METALS), labels=True)
    below = Nets(layout, top, metals=2, labels=False)  # li1 and met1, on which each via1 stands
    dummies = match_devices(placed, circuit, full, dbu)
    rings = [(ring, owners) for ring, owners in top_rings(own_tap, placed) if owners]

    devices = {name: dict.fromkeys(TERMINALS, 0) for name in sorted(circuit.devices, key=device_order)
               if name not in capacitors}
    joined = joined_rings(below, placed, dbu)
    ring_vias = dict.fromkeys(joined, 0)
    ring_vias.update({owners: 0 for _, owners in rings})
    cuts = kdb.Region(top.shapes(layout.layer(*CUTS[1]))).merged()
    if cuts.is_empty():
        raise ViaCountError(f"{gds_path}: no via1 in {cell}")

    for cut in cuts.each():
        point = inside(cut, dbu)
        base = below.l2n.probe_net(below.metals[1], point)
        if base is None:
            raise ViaCountError(f"via1 at {where(point)} stands on no met1")
        kind, owner = attribute(base, below, placed, rings, where(point))
        net = full.name_at(full.cuts[1], point)

        if kind == "ring":
            bulks = {circuit.devices[device].pins[3] for device in owner}
            if bulks != {net}:
                raise ViaCountError(f"via1 at {where(point)} on a ring of {bulks.pop()} is on net {net}")
            ring_vias[owner] += 1
            continue
        drain, gate, source, _ = circuit.devices[owner].pins
        if kind == "gate":
            terminal = "gate" if net == gate else None
        else:
            terminal = {source: "source", drain: "drain"}.get(net) if source != drain else None
        if terminal is None:
            raise ViaCountError(f"via1 at {where(point)} on a {kind} of {label(owner)} is on net {net}")
        devices[owner][terminal] += 1

    ordered = dict(sorted(ring_vias.items(), key=lambda item: device_order(item[0][0])))
    return Count(devices, ordered, dummies, capacitors, tuple(group for group in joined if len(group) > 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nascol.vias",
                                     description="Count the via1 on each gate, source, drain and guard ring of a cell.")
    parser.add_argument("gds")
    parser.add_argument("--netlist", required=True, help="SPICE netlist holding the cell's subcircuit")
    parser.add_argument("--cell", default="fc_ota")
    arguments = parser.parse_args(argv)
    try:
        result = count(arguments.gds, arguments.netlist, arguments.cell)
    except (ViaCountError, RuntimeError) as error:
        print(f"vias: {error}", file=sys.stderr)
        return 2
    print(f"via1 of {arguments.cell} in {arguments.gds}")
    print("\n".join(result.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
