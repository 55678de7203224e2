import argparse
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from nascol.design import CORE_PORTS as PORTS, PAIR_UNIT
from nascol.layout import magic
from nascol.layout.devices import GENERATORS, Spec, read_geometry
from nascol.netlist import read_subcircuit

CELL = "fc_ota"
INTERNAL = ["tail", "fn", "fp", "sn", "sp"]
UM = 200  # internal units per um

# ROUTING RULES (internal units)
VIA1 = 52
VIA2 = 56
VIA3 = 64
STRAP = 64  # met2 strap height
STUB = 80  # met3 stub width
TRUNK = 80  # met4 trunk width
MET3_SPACE = 60
MET4_SPACE = 60
STRAP_INSET = 40  # strap centre from the diffusion edge
LANDING = 720  # shortest strap, for five met3 stubs side by side

# PLACEMENT (internal units)
UNIT_GAP = 80  # diffusion gap between pair fingers
ROW_GAP = 100  # between the two pair rows
RING_CLEAR = 80  # pair fingers to the inner edge of the ring metal
RING_METAL = 46
DEVICE_GAP = 160  # between guard rings of neighbouring devices
WELL_GAP = 300  # between the p-tap of an NMOS ring and an nwell

# PAIR ARRAY
UNIT_ROWS = ("ABBA", "BAAB")  # one unit, bottom row first: A is M1 and B is M2

# Column arrangement, bottom row first; the pair array sits in the middle of the second row
ROWS = [["XM9", "XM0", "XM10"], ["XM7", "pair", "XM8"], ["XM5", None, "XM6"], ["XM3", None, "XM4"]]
PMOS_ROWS = {2, 3}


def um(value):
    return int(round(value * UM))


def shift(rect, dx, dy):
    x0, y0, x1, y1 = rect
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def centred(x, y, size_x, size_y=None):
    size_y = size_x if size_y is None else size_y
    return (x - size_x // 2, y - size_y // 2, x - size_x // 2 + size_x, y - size_y // 2 + size_y)


@dataclass
class Terminal:
    net: str
    y: int  # centre line
    x0: int  # range where a stub may land
    x1: int
    on_met1: bool = False  # a ring side, which needs its own via1 and met2 pad
    ring: str = ""  # device whose ring this side belongs to


# SIZES FROM THE SCHEMATIC

def device_specs(netlist):
    circuit = read_subcircuit(netlist, CELL)
    if circuit.ports != list(PORTS):
        raise ValueError(f"{CELL} ports are {circuit.ports}, expected {PORTS}")
    expected = {f"XM{n}" for n in range(11)}
    if set(circuit.devices) != expected:
        raise ValueError(f"{CELL} devices are {sorted(circuit.devices)}, expected XM0 to XM10")
    specs = {}
    for name, device in circuit.devices.items():
        width = device.number("w")
        length = device.number("l")
        fingers = int(round(device.number("nf"))) if "nf" in device.params else 1
        if device.params.get("mult", "1") not in ("1", "1.0") or device.params.get("m", "1") not in ("1", "1.0"):
            raise ValueError(f"{name} has a multiplier; repeat the instance instead")
        finger = round(width / fingers, 3)
        if abs(finger * fingers - width) > 1e-6 or round(finger * 1000) % 5:
            raise ValueError(f"{name}: W {width} is not {fingers} whole fingers on the 5 nm grid")
        if finger < 1.0:
            raise ValueError(f"{name}: finger width {finger} um is below the 1 um that the straps need")
        specs[name] = (device, Spec(device.model, finger, length, fingers, guard=True))
    pair = [specs["XM1"][1], specs["XM2"][1]]
    if pair[0] != pair[1]:
        sizes = [f"W={spec.w * spec.nf:g} L={spec.l:g} nf={spec.nf}" for spec in pair]
        raise ValueError(f"M1 and M2 must be equal, not {sizes[0]} and {sizes[1]}")
    if pair[0].nf % PAIR_UNIT:
        raise ValueError(f"M1 and M2 have nf={pair[0].nf} each, which is not a multiple of {PAIR_UNIT}: "
                         f"the pair is drawn in ABBA over BAAB units of {PAIR_UNIT} fingers each")
    if pair[0].w < 1.4:
        raise ValueError("pair fingers must be at least 1.4 um wide for three straps")
    return circuit, specs


# PROBE: GENERATE EVERY DEVICE ONCE AND READ ITS GEOMETRY

def probe(specs, workdir):
    import klayout.db as db

    tcl = magic.Tcl()
    tcl.add("load probe -force")
    tcl.add("snap internal")
    for index, spec in enumerate(specs):
        tcl.add(f"box {index * 4000} 0 {index * 4000} 0")
        tcl.add(f"magic::gencell {spec_generator(spec)} dev{index} {spec.parameters()}")
        tcl.add(f'puts "DEF {spec.key()} [instance list celldef dev{index}]"')
    tcl.add("save probe")
    tcl.add("gds write probe.gds")
    Path(workdir).mkdir(parents=True, exist_ok=True)
    script = Path(workdir) / "probe.tcl"
    script.write_text(tcl.text())
    output = magic.run(script, workdir)
    names = dict(re.findall(r"^DEF (\S+) (\S+)$", output, re.M))
    layout = db.Layout()
    layout.read(str(Path(workdir) / "probe.gds"))
    return {spec.key(): (names[spec.key()], read_geometry(layout, names[spec.key()])) for spec in specs}


def spec_generator(spec):
    return GENERATORS[spec.model]


# LAYOUT

class Builder:
    def __init__(self, geometry):
        self.geometry = geometry
        self.tcl = magic.Tcl()
        self.places = []  # (spec, origin x, origin y)
        self.met1 = []
        self.met2 = []
        self.met3 = []  # (rect, net)
        self.met4 = []
        self.vias = []  # (layer, rect)
        self.terminals = []
        self.rings = []  # pair ring: centre x, centre y, width, height
        self.extent = None

    def geom(self, spec):
        return self.geometry[spec.key()][1]

    def place(self, spec, ox, oy):
        self.places.append((spec, ox, oy))

    # MULTI-FINGER DEVICE

    def strap_span(self, spec):
        """Left and right ends of the straps in device coordinates, widened to LANDING.

        A narrow device offers too few places for the stubs of its own nets and of the nets that
        pass over it. Room for three stubs left a column of single-finger devices unroutable.
        """
        stripes = self.geom(spec).stripes
        x0, x1 = stripes[0][0], stripes[-1][2]
        short = LANDING - (x1 - x0)
        if short > 0:
            x0 -= short // 2
            x1 = x0 + LANDING
        return x0, x1

    def device_size(self, spec):
        x0, y0, x1, y1 = self.geom(spec).bbox
        left, right = self.strap_span(spec)
        return max(x1, right + 10) - min(x0, left - 10), y1 - y0

    def draw_device(self, name, device, spec, x, y):
        """Place a device with its footprint's lower left at x, y and strap it."""
        geometry = self.geom(spec)
        left, _ = self.strap_span(spec)
        ox, oy = x - min(geometry.bbox[0], left - 10), y - geometry.bbox[1]
        self.place(spec, ox, oy)
        drain, gate, source, bulk = device.pins
        diff = shift(geometry.diff, ox, oy)
        stripes = [shift(s, ox, oy) for s in geometry.stripes]
        pads = [shift(p, ox, oy) for p in geometry.pads]
        if len(stripes) != spec.nf + 1 or len(pads) != spec.nf:
            raise ValueError(f"{name}: found {len(stripes)} stripes and {len(pads)} gate pads for nf {spec.nf}")

        # source and drain straps
        lower = diff[1] + STRAP_INSET
        upper = diff[3] - STRAP_INSET
        x0, x1 = (end + ox for end in self.strap_span(spec))
        for net, y, chosen in ((source, lower, stripes[0::2]), (drain, upper, stripes[1::2])):
            self.met2.append((x0 - 10, y - STRAP // 2, x1 + 10, y + STRAP // 2))
            for stripe in chosen:
                via1(self, (stripe[0] + stripe[2]) // 2, y, vertical=True)
            self.terminals.append(Terminal(net, y, x0, x1))

        # gate bar over the contact pads
        py0, py1 = pads[0][1], pads[0][3]
        yc = (py0 + py1) // 2
        self.met1.append((pads[0][0], py0, pads[-1][2], py1))
        self.met2.append((x0 - 10, yc - STRAP // 2, x1 + 10, yc + STRAP // 2))
        for pad in pads:
            via1(self, (pad[0] + pad[2]) // 2, yc, vertical=False)
        self.terminals.append(Terminal(gate, yc, x0, x1))

        # guard ring to the bulk net
        self.ring_terminals(name, bulk, [shift(r, ox, oy) for r in geometry.ring])

    def ring_terminals(self, owner, net, pieces):
        """Offer the bottom and top sides of a guard ring as landing places."""
        sides = [p for p in pieces if p[2] - p[0] > p[3] - p[1]]
        if not sides:
            raise ValueError(f"no horizontal guard ring side on {net}")
        for side in (min(sides, key=lambda p: p[1]), max(sides, key=lambda p: p[3])):
            x0, y0, x1, y1 = side
            self.terminals.append(Terminal(net, (y0 + y1) // 2, x0 + 40, x1 - 40, on_met1=True, ring=owner))

    # INPUT PAIR

    def pair_size(self, spec):
        a = self.geom(self.pair_spec(spec, "top"))
        b = self.geom(self.pair_spec(spec, "bottom"))
        width = a.diff[2] - a.diff[0]
        above = max(a.bbox[3] - a.diff[3], b.bbox[3] - b.diff[3])
        below = max(a.diff[1] - a.bbox[1], b.diff[1] - b.bbox[1])
        height = a.diff[3] - a.diff[1]
        pitch_x = width + UNIT_GAP
        pitch_y = height + above + below + ROW_GAP
        inner_w = (spec.nf + 2) * pitch_x - UNIT_GAP + 2 * max(a.diff[0] - a.bbox[0], 0)
        inner_h = 2 * pitch_y - ROW_GAP
        ring = 2 * (RING_CLEAR + RING_METAL)
        return inner_w + ring, inner_h + ring, (pitch_x, pitch_y, above, below)

    @staticmethod
    def pair_spec(spec, gate):
        return Spec(spec.model, spec.w, spec.l, 1, guard=False, gate=gate)

    def draw_pair(self, spec, x, y):
        """Draw the pair as ABBA groups over BAAB groups with dummies and a p-tap ring, lower left at x, y."""
        total_w, total_h, (pitch_x, pitch_y, above, below) = self.pair_size(spec)
        a_spec, b_spec = self.pair_spec(spec, "top"), self.pair_spec(spec, "bottom")
        a, b = self.geom(a_spec), self.geom(b_spec)
        edge = RING_CLEAR + RING_METAL
        side = max(a.diff[0] - a.bbox[0], 0)
        for row, pattern in enumerate(pair_rows(spec.nf)):
            diff_y = y + edge + below + row * pitch_y
            placed = []
            for k, kind in enumerate(pattern):
                unit_spec, unit = (b_spec, b) if kind == "B" else (a_spec, a)
                diff_x = x + edge + side + k * pitch_x
                ox, oy = diff_x - unit.diff[0], diff_y - unit.diff[1]
                self.place(unit_spec, ox, oy)
                placed.append((kind, [shift(s, ox, oy) for s in unit.stripes], [shift(p, ox, oy) for p in unit.pads],
                               shift(unit.diff, ox, oy)))
            self.strap_pair_row(placed, x, total_w)
        cx, cy = x + total_w // 2, y + total_h // 2
        gw = total_w - RING_METAL
        gh = total_h - RING_METAL
        # keep the ring centre lines on the grid
        gw -= gw % 2
        gh -= gh % 2
        self.rings.append((cx, cy, gw, gh))
        # the ring metal covers the middle 80% of each side
        half = (gw * 8 // 10) // 2 - 40
        sides = [(cx - half, cy + dy - RING_METAL // 2, cx + half, cy + dy + RING_METAL // 2) for dy in (-gh // 2, gh // 2)]
        self.ring_terminals("pair", "vss", sides)

    def strap_pair_row(self, placed, ring_x, total_w):
        diff = placed[1][3]
        lower, upper = diff[1] + STRAP_INSET, diff[3] - STRAP_INSET
        middle = (diff[1] + diff[3]) // 2
        inner = placed[1:-1]
        x0, x1 = inner[0][1][0][0], inner[-1][1][-1][2]

        # tail on the left stripe of every finger, fn on A drains, fp on B drains
        for net, y, kinds, stripe_index in (("tail", lower, "AB", 0), ("fn", upper, "A", 1), ("fp", middle, "B", 1)):
            self.met2.append((x0 - 10, y - STRAP // 2, x1 + 10, y + STRAP // 2))
            for kind, stripes, _, _ in inner:
                if kind in kinds:
                    stripe = stripes[stripe_index]
                    via1(self, (stripe[0] + stripe[2]) // 2, y, vertical=True)
            self.terminals.append(Terminal(net, y, x0, x1))

        # gate bars, inp on top and inn below
        for net, kind in (("inp", "A"), ("inn", "B")):
            pads = [unit[2][0] for unit in inner if unit[0] == kind]
            py0, py1 = pads[0][1], pads[0][3]
            yc = (py0 + py1) // 2
            self.met1.append((pads[0][0], py0, pads[-1][2], py1))
            self.met2.append((x0 - 10, yc - STRAP // 2, x1 + 10, yc + STRAP // 2))
            for pad in pads:
                via1(self, (pad[0] + pad[2]) // 2, yc, vertical=False)
            self.terminals.append(Terminal(net, yc, x0, x1))

        # dummies: gate, source and drain on the ring
        for index, toward in ((0, "left"), (-1, "right")):
            kind, stripes, pads, _ = placed[index]
            if kind != "D":
                raise ValueError("pair row does not end in a dummy")
            pad = pads[0]
            self.met1.append((stripes[0][0], stripes[0][3] - 20, stripes[1][2], pad[3]))
            stripe = stripes[0] if toward == "left" else stripes[1]
            ym = (stripe[1] + stripe[3]) // 2
            if toward == "left":
                self.met1.append((ring_x + RING_METAL // 2, ym - 30, stripe[2], ym + 30))
            else:
                self.met1.append((stripe[0], ym - 30, ring_x + total_w - RING_METAL // 2, ym + 30))

    # FLOORPLAN

    def floorplan(self, specs):
        pair_spec = specs["XM1"][1]
        size = {}
        for name, (_, spec) in specs.items():
            size[name] = self.device_size(spec)
        pair_w, pair_h, _ = self.pair_size(pair_spec)
        size["pair"] = (pair_w, pair_h)

        columns = 3
        col_w = [max(size[row[c]][0] for row in ROWS if row[c]) for c in range(columns)]
        row_h = [max(size[name][1] for name in row if name) for row in ROWS]
        gaps = []
        for index in range(len(ROWS) - 1):
            crossing = (index + 1 in PMOS_ROWS) != (index in PMOS_ROWS)
            gaps.append(WELL_GAP if crossing else (0 if index in PMOS_ROWS else DEVICE_GAP))
        col_x = [0]
        for c in range(1, columns):
            col_x.append(col_x[-1] + col_w[c - 1] + WELL_GAP)
        row_y = [0]
        for r in range(1, len(ROWS)):
            row_y.append(row_y[-1] + row_h[r - 1] + gaps[r - 1])

        for r, row in enumerate(ROWS):
            for c, name in enumerate(row):
                if not name:
                    continue
                w, h = size[name]
                x = col_x[c] + (col_w[c] - w) // 2
                # PMOS of a column stack so that their wells merge
                y = row_y[r] if r in PMOS_ROWS else row_y[r] + (row_h[r] - h) // 2
                x -= x % 2
                y -= y % 2
                if name == "pair":
                    self.draw_pair(pair_spec, x, y)
                else:
                    device, spec = specs[name]
                    self.draw_device(name, device, spec, x, y)
        self.extent = (0, 0, col_x[-1] + col_w[-1], row_y[-1] + row_h[-1])

    # ROUTING: met2 straps, met3 stubs, met4 trunks

    def route(self):
        nets = {}
        for terminal in self.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        order = sorted(nets, key=lambda net: (min(t.x1 - t.x0 for t in nets[net]), -len(nets[net]), net))
        self.trunks = {}
        for net in order:
            self.route_net(net, nets[net])

    def stub_free(self, rect, net):
        x0, y0, x1, y1 = rect
        for other, other_net in self.met3:
            if other_net == net:
                continue
            if x0 < other[2] + MET3_SPACE and other[0] < x1 + MET3_SPACE and y0 < other[3] + MET3_SPACE and other[1] < y1 + MET3_SPACE:
                return False
        return True

    def trunk_free(self, rect, net):
        x0, y0, x1, y1 = rect
        for other, other_net in self.met4:
            if other_net == net:
                continue
            if x0 < other[2] + MET4_SPACE and other[0] < x1 + MET4_SPACE and y0 < other[3] + MET4_SPACE and other[1] < y1 + MET4_SPACE:
                return False
        return True

    def route_net(self, net, terminals):
        ys = sorted(t.y for t in terminals)
        target = ys[len(ys) // 2]
        candidates = sorted(range(self.extent[1] - 400, self.extent[3] + 400, 20), key=lambda y: (abs(y - target), y))
        for trunk_y in candidates:
            plan = self.plan_net(net, terminals, trunk_y)
            if plan is not None:
                stubs, trunk = plan
                self.met3.extend((stub, net) for stub, _, _ in stubs)
                self.met4.append((trunk, net))
                for stub, terminal, x in stubs:
                    if terminal.on_met1:
                        self.met2.append(centred(x, terminal.y, STRAP + 16, STRAP))
                        via1(self, x, terminal.y, vertical=False)
                    self.vias.append(("via2", centred(x, terminal.y, VIA2)))
                    self.vias.append(("via3", centred(x, trunk_y, VIA3)))
                self.trunks[net] = trunk
                return
        raise RuntimeError(f"no route for net {net}")

    def plan_net(self, net, terminals, trunk_y):
        # one ring side of each ring is enough: take the side nearer the trunk
        chosen = []
        rings = {}
        for terminal in terminals:
            if terminal.on_met1:
                best = rings.get(terminal.ring)
                if best is None or abs(terminal.y - trunk_y) < abs(best.y - trunk_y):
                    rings[terminal.ring] = terminal
            else:
                chosen.append(terminal)
        chosen.extend(rings.values())

        stubs = []
        for terminal in sorted(chosen, key=lambda t: (t.x1 - t.x0, t.x0)):
            y0 = min(terminal.y, trunk_y) - 50
            y1 = max(terminal.y, trunk_y) + 50
            if y1 - y0 < 160:
                y1 = y0 + 160
            middle = (terminal.x0 + terminal.x1) // 2
            low, high = terminal.x0 + 40, terminal.x1 - 40
            options = sorted(range(low - low % 2, high + 1, 20), key=lambda x: (abs(x - middle), x))
            if not options:
                options = [middle - middle % 2]
            for x in options:
                rect = (x - STUB // 2, y0, x + STUB // 2, y1)
                if self.stub_free(rect, net):
                    stubs.append((rect, terminal, x))
                    break
            else:
                return None
        xs = [x for _, _, x in stubs]
        x0, x1 = min(xs) - TRUNK // 2, max(xs) + TRUNK // 2
        if x1 - x0 < 240:
            x1 = x0 + 240
        trunk = (x0, trunk_y - TRUNK // 2, x1, trunk_y + TRUNK // 2)
        if not self.trunk_free(trunk, net):
            return None
        return stubs, trunk

    # OUTPUT

    def script(self, ports=PORTS, internal=INTERNAL):
        tcl = self.tcl
        tcl.add(f"load {CELL} -force")
        tcl.add("snap internal")
        tcl.add("box 0 0 0 0")
        defs = {}
        for spec, _, _ in self.places:
            if spec.key() not in defs:
                defs[spec.key()] = spec
        for index, spec in enumerate(defs.values()):
            tcl.add(f"magic::gencell {spec_generator(spec)} gen{index} {spec.parameters()}")
            tcl.add(f"set def({spec.key()}) [instance list celldef gen{index}]")
            tcl.add(f"select cell gen{index}")
            tcl.add("delete")
        tcl.add("select clear")
        for index, (spec, ox, oy) in enumerate(self.places):
            tcl.add("box 0 0 0 0")
            tcl.add(f"getcell $def({spec.key()}) child 0 0 parent {ox} {oy}")
        tcl.add("select clear")

        # RINGS
        for cx, cy, gw, gh in self.rings:
            tcl.add(f"box {cx} {cy} {cx} {cy}")
            params = ("plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1 "
                      "viagb 80 viagt 80 viagl 80 viagr 80")
            tcl.add(f"sky130::guard_ring {gw / UM:.3f} {gh / UM:.3f} [dict merge $sky130::ruleset [dict create {params}]]")

        # METALS, THEN CONTACTS
        for rect in self.met1:
            tcl.paint("metal1", rect)
        for rect in self.met2:
            tcl.paint("metal2", rect)
        for rect, _ in self.met3:
            tcl.paint("metal3", rect)
        for rect, _ in self.met4:
            tcl.paint("metal4", rect)
        for layer, rect in self.vias:
            tcl.paint(layer, rect)

        # LABELS
        for index, net in enumerate(ports, start=1):
            x0, y0, x1, y1 = self.trunks[net]
            tcl.box((x0, y0, x0 + TRUNK, y1))
            tcl.add(f"label {net} c metal4")
            tcl.add(f"port make {index}")
            if net == "vdd":
                tcl.add("port use power")
                tcl.add("port class inout")
            elif net == "vss":
                tcl.add("port use ground")
                tcl.add("port class inout")
            elif net in ("outp", "outn"):
                tcl.add("port class output")
            else:
                tcl.add("port class input")
        for net in internal:
            x0, y0, x1, y1 = self.trunks[net]
            tcl.box((x0, y0, x0 + TRUNK, y1))
            tcl.add(f"label {net} c metal4")
        # the kit's ring procedure leaves its own box as the cell's fixed size, which the LEF would take
        tcl.add('property FIXED_BBOX ""')
        tcl.add("select top cell")
        tcl.add("writeall force")
        tcl.add(f"gds write {CELL}.gds")
        tcl.add(f"lef write {CELL}.lef")
        return tcl.text()


def pair_rows(fingers):
    """Finger order of the two pair rows, bottom first: A is M1, B is M2 and D a dummy."""
    if fingers % PAIR_UNIT:
        raise ValueError(f"a pair of nf={fingers} is not a whole number of units of {PAIR_UNIT} fingers")
    units = fingers // PAIR_UNIT
    return ["D" + unit * units + "D" for unit in UNIT_ROWS]


def via1(builder, x, y, vertical):
    """A via1 with the met1 run-on that Magic's one-direction enclosure rule wants."""
    builder.vias.append(("via1", centred(x, y, VIA1)))
    if vertical:
        builder.met1.append(centred(x, y, VIA1, VIA1 + 12))
    else:
        builder.met1.append(centred(x, y, VIA1 + 12, VIA1))


def overlaps(a, b, space):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def build(netlist, build_dir):
    build_dir = Path(build_dir)
    work = build_dir / "layout" / CELL
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    _, specs = device_specs(netlist)
    pair = specs["XM1"][1]
    kinds = {spec.key(): spec for _, spec in specs.values()}
    for gate in ("top", "bottom"):
        unit = Builder.pair_spec(pair, gate)
        kinds[unit.key()] = unit
    geometry = probe(list(kinds.values()), work / "probe")
    builder = Builder(geometry)
    builder.floorplan(specs)
    builder.route()
    script = work / f"{CELL}.tcl"
    script.write_text(builder.script())
    magic.run(script, work)
    for folder, suffix in (("mag", ".mag"), ("gds", ".gds"), ("lef", ".lef")):
        target = build_dir / folder
        target.mkdir(parents=True, exist_ok=True)
        source = work / f"{CELL}{suffix}"
        if not source.is_file():
            raise magic.MagicError(f"magic wrote no {source.name}")
        shutil.copy(source, target / source.name)
    for sub in work.glob("sky130_fd_pr__*.mag"):
        shutil.copy(sub, build_dir / "mag" / sub.name)
    return build_dir / "gds" / f"{CELL}.gds"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nascol.layout.fc_ota")
    parser.add_argument("netlist", help="xschem netlist with the fc_ota subcircuit")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        gds = build(args.netlist, args.build)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"layout of {CELL} failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
