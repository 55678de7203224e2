import argparse
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

# LAYERS
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NSDM = (93, 44)
PSDM = (94, 20)
METALS = [(67, 20), (68, 20), (69, 20), (70, 20), (71, 20)]  # li1, met1 .. met4
CUTS = [(67, 44), (68, 44), (69, 44), (70, 44)]  # mcon, via, via2, via3
LABELS = {
    (67, 20): [(67, 5), (67, 16)],
    (68, 20): [(68, 5), (68, 16)],
    (69, 20): [(69, 5), (69, 16)],
    (70, 20): [(70, 5), (70, 16)],
    (71, 20): [(71, 5), (71, 16)],
}

# NETS AND LIMITS
PAIR_NETS = {"M1": "inp", "M2": "inn"}
DUMMY_NET = "vss"
CENTROID_LIMIT = Fraction(5, 1000)  # um, one grid step

GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutCheckError(Exception):
    pass


@dataclass
class Gate:
    net: str
    polygon: kdb.Polygon = field(repr=False)
    area: Fraction  # dbu^2
    x: Fraction  # centroid, um
    y: Fraction
    bottom: int  # dbu
    top: int


@dataclass
class Row:
    number: int  # counted from the bottom, starting at 1
    bottom: Fraction  # um
    top: Fraction
    gates: list  # sorted by x


@dataclass
class CheckResult:
    name: str
    passed: bool
    message: str

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return f"{self.name:<9} {verdict}  {self.message}"


@dataclass
class Report:
    gds: str
    cell: str
    fingers: dict  # device name -> finger count
    dummies: int
    rows: list
    ring_net: str | None
    ring_enclosed: int  # pair and dummy gates inside the best p-tap opening
    ring_total: int
    centroids: dict  # device name -> (x, y) in um
    dx: Fraction
    dy: Fraction
    checks: list = field(default_factory=list)

    @property
    def offset(self):
        return max(self.dx, self.dy)

    @property
    def passed(self):
        return bool(self.checks) and all(check.passed for check in self.checks)

    def check_named(self, name):
        return next(check for check in self.checks if check.name == name)

    def summary(self):
        return (f"cell {self.cell}: M1 {self.fingers['M1']} fingers on {PAIR_NETS['M1']}, "
                f"M2 {self.fingers['M2']} fingers on {PAIR_NETS['M2']}, "
                f"{self.dummies} dummies on {DUMMY_NET}, {len(self.rows)} rows")


# INPUT
def read_layout(gds_path):
    """The layout of a GDS file; a missing file, another format or a file klayout cannot read fails."""
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutCheckError(f"{gds_path}: no such GDS file")

    # klayout guesses the format from the content and accepts several text
    # formats, so the GDSII header record is checked first.
    try:
        with open(path, "rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise LayoutCheckError(f"{gds_path}: cannot read ({error})") from None
    if start != GDS_HEADER:
        raise LayoutCheckError(f"{gds_path}: not a GDS file (no GDSII header record)")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"{gds_path}: cannot read GDS ({error})") from None
    return layout


def _top_cell(layout, gds_path, cell_name):
    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise LayoutCheckError(f"{gds_path}: no cell named {cell_name}")
        return layout.cell(cell_name)

    tops = layout.top_cells()
    if not tops:
        raise LayoutCheckError(f"{gds_path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise LayoutCheckError(f"{gds_path}: several top cells ({names}), choose one with --cell")
    return tops[0]


def _flat_copy(layout, cell):
    work = layout.dup()
    top = work.cell(cell.name)

    # Drop labels below the top cell before flattening. Labels in device
    # subcells name local nodes and would otherwise rename top-level nets.
    label_layers = [work.layer(*label) for labels in LABELS.values() for label in labels]
    for other in work.each_cell():
        if other.cell_index() == top.cell_index():
            continue
        for layer in label_layers:
            texts = [shape for shape in other.shapes(layer).each() if shape.is_text()]
            for shape in texts:
                other.shapes(layer).erase(shape)

    top.flatten(-1, True)
    return work, top


# GEOMETRY
def _moments(polygon):
    """Twice the area and six times the first moments, in dbu, holes subtracted."""
    area2 = moment_x = moment_y = 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for index, points in enumerate(contours):
        a = sx = sy = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            a += cross
            sx += (p.x + q.x) * cross
            sy += (p.y + q.y) * cross
        sign = 1 if a > 0 else -1
        if index:
            sign = -sign
        area2 += sign * a
        moment_x += sign * sx
        moment_y += sign * sy
    return area2, moment_x, moment_y


def _interior_point(polygon, dbu):
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return kdb.DPoint(x * dbu, y * dbu)


def _centroid(gates):
    area = sum(gate.area for gate in gates)
    x = sum(gate.x * gate.area for gate in gates) / area
    y = sum(gate.y * gate.area for gate in gates) / area
    return x, y


# CONNECTIVITY
class _Nets:
    def __init__(self, layout, top):
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        l2n = self.l2n

        def drawn(spec):
            return l2n.make_polygon_layer(layout.layer(*spec), f"{spec[0]}_{spec[1]}")

        diff = drawn(DIFF)
        tap = drawn(TAP)
        psdm = drawn(PSDM)
        self.poly = drawn(POLY)
        licon = drawn(LICON)
        metals = [drawn(spec) for spec in METALS]
        cuts = [drawn(spec) for spec in CUTS]

        # Gates stay apart from the diffusion, so source and drain are diff
        # minus poly. P-tap and n-tap are separate conductors to avoid
        # merging nets through a butted tap.
        source_drain = diff - self.poly
        self.ptap = tap & psdm
        ntap = tap - psdm
        l2n.register(source_drain, "source_drain")
        l2n.register(self.ptap, "ptap")
        l2n.register(ntap, "ntap")

        for conductor in [self.poly, source_drain, self.ptap, ntap, licon] + metals + cuts:
            l2n.connect(conductor)
        for lower in [self.poly, source_drain, self.ptap, ntap]:
            l2n.connect(lower, licon)
        l2n.connect(licon, metals[0])
        for lower, cut, upper in zip(metals, cuts, metals[1:]):
            l2n.connect(lower, cut)
            l2n.connect(cut, upper)

        for metal, labels in zip(metals, LABELS.values()):
            for label in labels:
                texts = l2n.make_text_layer(layout.layer(*label), f"{label[0]}_{label[1]}")
                l2n.connect(metal, texts)

        l2n.extract_netlist()

    def name_at(self, layer, point):
        net = self.l2n.probe_net(layer, point)
        if net is None:
            raise LayoutCheckError(f"no net found at ({point.x:.3f}, {point.y:.3f}) um")
        names = {name for name in net.name.split(",") if name} if net.name else set()
        known = names & {*PAIR_NETS.values(), DUMMY_NET}
        if len(known) > 1:
            raise LayoutCheckError(
                f"net short at ({point.x:.3f}, {point.y:.3f}) um: one net carries labels "
                + ", ".join(sorted(known)))
        if known:
            return known.pop()
        return net.name or f"unlabelled net {net.expanded_name()}"


# GATES AND ROWS
def _flat(layout, top, spec):
    return kdb.Region(top.begin_shapes_rec(layout.layer(*spec)))


def _find_gates(layout, top, nets):
    dbu = Fraction(str(layout.dbu))
    poly, diff, nsdm = (_flat(layout, top, spec) for spec in (POLY, DIFF, NSDM))
    nmos_gates = (poly & diff).inside(nsdm)
    gates = []
    for polygon in nmos_gates.each_merged():
        area2, moment_x, moment_y = _moments(polygon)
        box = polygon.bbox()
        net = nets.name_at(nets.poly, _interior_point(polygon, layout.dbu))
        gates.append(Gate(net=net, polygon=polygon, area=Fraction(area2, 2),
                          x=Fraction(moment_x, 3 * area2) * dbu,
                          y=Fraction(moment_y, 3 * area2) * dbu,
                          bottom=box.bottom, top=box.top))
    return gates


def _rows(gates, dbu):
    ordered = sorted(gates, key=lambda gate: (gate.bottom, gate.top))
    groups = []
    for gate in ordered:
        if groups and gate.bottom < groups[-1][1]:
            groups[-1][1] = max(groups[-1][1], gate.top)
            groups[-1][2].append(gate)
        else:
            groups.append([gate.bottom, gate.top, [gate]])
    pair_nets = set(PAIR_NETS.values())
    rows = []
    for bottom, top, members in groups:
        if not any(gate.net in pair_nets for gate in members):
            continue
        rows.append(Row(number=len(rows) + 1, bottom=bottom * dbu, top=top * dbu,
                        gates=sorted(members, key=lambda gate: gate.x)))
    return rows


# CHECKS
def _check_ring(layout, top, nets, gates):
    total = len(gates)
    gate_polygons = kdb.Region([gate.polygon for gate in gates])
    ptap = (_flat(layout, top, TAP) & _flat(layout, top, PSDM)).merged()
    best = 0
    ring_nets = []
    for polygon in ptap.each():
        for hole in range(polygon.holes()):
            opening = kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole))))
            enclosed = gate_polygons.inside(opening).count()
            best = max(best, enclosed)
            if enclosed == total:
                ring_nets.append(nets.name_at(nets.ptap, _interior_point(polygon, layout.dbu)))

    if not ring_nets:
        message = (f"guard ring open or missing: no closed p-tap ring encloses all {total} "
                   f"pair and dummy gates (the best encloses {best})")
        return CheckResult("ring", False, message), None, best
    if DUMMY_NET in ring_nets:
        message = f"closed p-tap ring on {DUMMY_NET} encloses {total} of {total} pair and dummy gates"
        return CheckResult("ring", True, message), DUMMY_NET, best
    found = ", ".join(str(name) for name in ring_nets)
    message = f"guard ring on wrong net: the closed p-tap ring around the pair is on {found}, not {DUMMY_NET}"
    return CheckResult("ring", False, message), ring_nets[0], best


def _check_dummies(rows):
    problems = []
    for row in rows:
        place = f"row {row.number} (y {float(row.bottom):.3f} to {float(row.top):.3f} um)"
        for end, gate in (("left", row.gates[0]), ("right", row.gates[-1])):
            if gate.net != DUMMY_NET:
                problems.append(f"{place} has no dummy at the {end} end "
                                f"({end}-most gate at x {float(gate.x):.3f} um is on {gate.net})")
    if problems:
        return CheckResult("dummies", False, "; ".join(problems))
    return CheckResult("dummies", True,
                       f"{len(rows)} rows, each with a dummy on {DUMMY_NET} at both ends")


def _check_centroid(centroids, dx, dy):
    (x1, y1), (x2, y2) = centroids["M1"], centroids["M2"]
    measured = (f"M1 ({float(x1):.4f}, {float(y1):.4f}) um, M2 ({float(x2):.4f}, {float(y2):.4f}) um, "
                f"dx {float(dx):.4f} um, dy {float(dy):.4f} um, limit {float(CENTROID_LIMIT):.3f} um")
    passed = dx <= CENTROID_LIMIT and dy <= CENTROID_LIMIT
    if passed:
        return CheckResult("centroid", True, measured)
    return CheckResult("centroid", False, f"M1 and M2 centroids too far apart: {measured}")


def check(gds_path, cell=None):
    layout = read_layout(gds_path)
    source_cell = _top_cell(layout, gds_path, cell)
    work, top = _flat_copy(layout, source_cell)
    dbu = Fraction(str(work.dbu))
    nets = _Nets(work, top)

    # Pair and dummy fingers
    gates = _find_gates(work, top, nets)
    pair = {device: [gate for gate in gates if gate.net == net] for device, net in PAIR_NETS.items()}
    missing = [PAIR_NETS[device] for device, members in pair.items() if not members]
    if missing:
        raise LayoutCheckError(f"no input pair gates found: no NMOS gate on net {' or '.join(missing)}")
    if len(pair["M1"]) != len(pair["M2"]):
        raise LayoutCheckError(
            f"unequal pair: M1 has {len(pair['M1'])} fingers on {PAIR_NETS['M1']}, "
            f"M2 has {len(pair['M2'])} on {PAIR_NETS['M2']}")

    rows = _rows([gate for gate in gates if gate.net in {*PAIR_NETS.values(), DUMMY_NET}], dbu)
    members = [gate for row in rows for gate in row.gates]
    dummies = [gate for gate in members if gate.net == DUMMY_NET]

    # Ring
    ring, ring_net, enclosed = _check_ring(work, top, nets, members)

    # Centroid
    centroids = {device: _centroid(fingers) for device, fingers in pair.items()}
    dx = abs(centroids["M1"][0] - centroids["M2"][0])
    dy = abs(centroids["M1"][1] - centroids["M2"][1])

    report = Report(gds=str(gds_path), cell=source_cell.name,
                    fingers={device: len(fingers) for device, fingers in pair.items()},
                    dummies=len(dummies), rows=rows, ring_net=ring_net, ring_enclosed=enclosed,
                    ring_total=len(members), centroids=centroids, dx=dx, dy=dy)
    report.checks = [ring, _check_dummies(rows), _check_centroid(centroids, dx, dy)]
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m nascol.layoutcheck",
        description="Check the guard ring, dummies and common centroid of the fc_ota input pair.")
    parser.add_argument("gds", help="GDS file with sky130 layer numbers")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        report = check(arguments.gds, arguments.cell)
    except (LayoutCheckError, RuntimeError) as error:
        print(f"layoutcheck: error: {error}", file=sys.stderr)
        return 2

    print(report.summary())
    for result in report.checks:
        print(result.line())
    return 0 if report.passed else 1


if __name__ == "__main__":
    sys.exit(main())
