import argparse
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from nascol.design import CMFB_CAPACITORS, CMFB_SWITCHES, CORE_PORTS as PORTS, PAIR_UNIT, SWITCH_MODELS
from nascol.layout import magic
from nascol.layout.devices import GENERATORS, CapSpec, Spec, read_cap_geometry, read_geometry
from nascol.netlist import read_subcircuit

CELL = "fc_ota"
INTERNAL = ["tail", "fn", "fp", "sn", "sp", "rtp", "rbp", "rtn", "rbn"]
UM = 200  # internal units per um

# ROUTING RULES (internal units)
VIA1 = 52
VIA2 = 56
VIA3 = 64
CUT_SPACE = {"via2": 24, "via3": 16}  # between contact areas, from the cut spacing less both enclosures
STRAP = 64  # met2 strap height
STUB = 80  # met3 stub width
TRUNK = 80  # met4 trunk width
MET3_SPACE = 60
MET4_SPACE = 60
STRAP_INSET = 40  # strap centre from the diffusion edge
LANDING = 720  # shortest strap, for five met3 stubs side by side
SIDE_STRAPS_BELOW = 1.0  # um of finger width; narrower switches take their source and drain straps out sideways
SIDE_REACH = 200  # side strap beyond the device footprint

# PLACEMENT (internal units)
UNIT_GAP = 80  # diffusion gap between pair fingers
ROW_GAP = 100  # between the two pair rows
RING_CLEAR = 80  # pair fingers to the inner edge of the ring metal
RING_METAL = 46
DEVICE_GAP = 160  # between guard rings of neighbouring devices
WELL_GAP = 300  # between the p-tap of an NMOS ring and an nwell

# CMFB BLOCK, right of the core (internal units)
SWITCH_GAP = 160  # between switch footprints in a row
CAP_GAP = 300  # between capacitor plates
CAP_CHANNEL = 600  # least gap from the PMOS switch row to the capacitor tabs
TAB_SPACE = 260  # met3 plate edge to the end of a top plate's stub
PLATE_CLEAR = 250  # unrelated met3 to a bottom plate (capm.2b_a asks 1.2 um, capm.11 1.34 um from the capm)
TAB_WIDTH = 100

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
    layer: str = "met2"  # met3 for a bottom plate, met4 for a top plate tab


class NoRoute(RuntimeError):
    def __init__(self, net, detail=""):
        super().__init__(f"no route for net {net}" + (f" {detail}" if detail else ""))
        self.net = net


# SIZES FROM THE SCHEMATIC

SWITCHES = [f"X{name}" for switch in CMFB_SWITCHES.values() for name in switch[:2]]
CAPACITORS = [f"X{name}" for name in CMFB_CAPACITORS]


def device_specs(netlist):
    circuit = read_subcircuit(netlist, CELL)
    if circuit.ports != list(PORTS):
        raise ValueError(f"{CELL} ports are {circuit.ports}, expected {PORTS}")
    expected = {f"XM{n}" for n in range(11)} | set(SWITCHES) | set(CAPACITORS)
    if set(circuit.devices) != expected:
        missing = sorted(expected - set(circuit.devices))
        extra = sorted(set(circuit.devices) - expected)
        raise ValueError(f"{CELL} devices differ from the core and its CMFB: missing {missing}, extra {extra}")
    specs = {}
    for name, device in circuit.devices.items():
        if name in CAPACITORS:
            specs[name] = (device, capacitor_spec(name, device))
            continue
        width = device.number("w")
        length = device.number("l")
        fingers = int(round(device.number("nf"))) if "nf" in device.params else 1
        if device.params.get("mult", "1") not in ("1", "1.0") or device.params.get("m", "1") not in ("1", "1.0"):
            raise ValueError(f"{name} has a multiplier; repeat the instance instead")
        finger = round(width / fingers, 3)
        if abs(finger * fingers - width) > 1e-6 or round(finger * 1000) % 5:
            raise ValueError(f"{name}: W {width} is not {fingers} whole fingers on the 5 nm grid")
        if name in SWITCHES:
            if device.model not in SWITCH_MODELS or fingers != 1:
                raise ValueError(f"{name}: a CMFB switch is one finger of {' or '.join(SWITCH_MODELS)}")
            if finger < 0.42:
                raise ValueError(f"{name}: finger width {finger} um is below the 0.42 um of the low-threshold devices")
        elif finger < SIDE_STRAPS_BELOW:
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


def capacitor_spec(name, device):
    if device.model != "cap_mim_m3_1":
        raise ValueError(f"{name} is {device.model}, not cap_mim_m3_1")
    width, length = device.number("w"), device.number("l")
    for value in (width, length):
        if abs(value * 100 - round(value * 100)) > 1e-6:
            raise ValueError(f"{name}: W and L must be whole multiples of 0.01 um, not {width:g} and {length:g}")
        if not 2.0 <= value <= 30.0:
            raise ValueError(f"{name}: W and L must lie between 2 um and 30 um, not {width:g} and {length:g}")
    return CapSpec(device.model, width, length)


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
    found = {}
    for spec in specs:
        name = names[spec.key()]
        reader = read_cap_geometry if isinstance(spec, CapSpec) else read_geometry
        found[spec.key()] = (name, reader(layout, name))
    return found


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
        self.blocked3 = []  # (rect, net) drawn by a generator: capacitor plates
        self.blocked4 = []
        self.vias = []  # (layer, rect)
        self.terminals = []
        self.ring_pieces = {}
        self.ring_owner = {}  # device: the group of rings joined on met1 that it belongs to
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
        geometry = self.geom(spec)
        if spec.w < SIDE_STRAPS_BELOW:
            return geometry.bbox[0] - SIDE_REACH, geometry.bbox[2] + SIDE_REACH
        stripes = geometry.stripes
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
        if spec.w < SIDE_STRAPS_BELOW:
            # both halves of a transmission gate put the same node on the left, so one stub serves both
            ends = next(((a, b) for *_, a, b, _ in CMFB_SWITCHES.values() if {a, b} == {source, drain}),
                        (source, drain))
            self.side_straps(*ends, diff, stripes, x0, x1)
        else:
            for net, y, chosen in ((source, lower, stripes[0::2]), (drain, upper, stripes[1::2])):
                self.met2.append((x0 - 10, y - STRAP // 2, x1 + 10, y + STRAP // 2))
                for stripe in chosen:
                    via1(self, (stripe[0] + stripe[2]) // 2, y, vertical=True)
                self.terminals.append(Terminal(net, y, x0, x1))

        # gate bars over the contact pads
        # Below about 0.3 um of L the generator puts every other gate contact under the diffusion, so
        # each row of pads gets its own bar and strap.
        rows = {}
        for pad in pads:
            rows.setdefault((pad[1], pad[3]), []).append(pad)
        for (py0, py1), row in rows.items():
            yc = (py0 + py1) // 2
            self.met1.append((row[0][0], py0, row[-1][2], py1))
            self.met2.append((x0 - 10, yc - STRAP // 2, x1 + 10, yc + STRAP // 2))
            for pad in row:
                via1(self, (pad[0] + pad[2]) // 2, yc, vertical=False)
            self.terminals.append(Terminal(gate, yc, x0, x1))

        # guard ring to the bulk net
        pieces = [shift(r, ox, oy) for r in geometry.ring]
        self.ring_pieces[name] = pieces
        self.ring_terminals(self.ring_owner.get(name, name), bulk, pieces)

    def side_straps(self, left_net, right_net, diff, stripes, x0, x1):
        """One strap out to the left and one out to the right, both on the diffusion's centre line.

        A finger under 1 um has no room for two straps one above the other.
        """
        if len(stripes) != 2:
            raise ValueError("side straps need a single finger")
        y = (diff[1] + diff[3]) // 2
        left, right = ((stripe[0] + stripe[2]) // 2 for stripe in stripes)
        for x in (left, right):
            via1(self, x, y, vertical=True)
        self.met2.append((x0 - 10, y - STRAP // 2, left + VIA1 // 2, y + STRAP // 2))
        self.met2.append((right - VIA1 // 2, y - STRAP // 2, x1 + 10, y + STRAP // 2))
        self.terminals.append(Terminal(left_net, y, x0, left + VIA1 // 2))
        self.terminals.append(Terminal(right_net, y, right - VIA1 // 2, x1))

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
        for name in (name for row in ROWS for name in row if name and name != "pair"):
            size[name] = self.device_size(specs[name][1])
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
        right, top = self.floorplan_cmfb(specs, col_x[-1] + col_w[-1] + WELL_GAP, row_y[-1] + row_h[-1])
        self.extent = (0, 0, right, top)

    def floorplan_cmfb(self, specs, x, top):
        """Switches in an NMOS row under a PMOS row, one column per switch, and the capacitors in a row above.

        The capacitors stand beside the core, because the core routes on met3 and met4 over its devices.
        Returns the right and top edges of the block.
        """
        columns = [(f"X{nmos}", f"X{pmos}") for nmos, pmos, *_ in CMFB_SWITCHES.values()]
        for row, group in enumerate(("nmos switches", "pmos switches")):
            self.ring_owner.update({column[row]: group for column in columns})
        size = {name: self.device_size(specs[name][1]) for column in columns for name in column}
        slot = max(width for width, _ in size.values())
        heights = [max(size[column[row]][1] for column in columns) for row in (0, 1)]
        rows_y = [0, heights[0] + WELL_GAP]
        for index, column in enumerate(columns):
            left = x + index * (slot + SWITCH_GAP)
            for row, name in enumerate(column):
                width, height = size[name]
                device_x = left + (slot - width) // 2
                device_y = rows_y[row] + (heights[row] - height) // 2
                device, spec = specs[name]
                self.draw_device(name, device, spec, device_x - device_x % 2, device_y - device_y % 2)
        right = x + len(columns) * (slot + SWITCH_GAP) - SWITCH_GAP

        # The generator leaves the met1 sides of a small ring 0.08 um apart at the corners, closer than
        # met1.2 allows, so the ring is closed with a frame of met1.
        for name in (name for column in columns for name in column):
            sides = self.ring_pieces[name]
            west, east = min(sides, key=lambda piece: piece[0]), max(sides, key=lambda piece: piece[2])
            south, north = min(sides, key=lambda piece: piece[1]), max(sides, key=lambda piece: piece[3])
            self.met1.extend([(west[0], south[1], east[2], south[3]), (west[0], north[1], east[2], north[3]),
                              (west[0], south[1], west[2], north[3]), (east[0], south[1], east[2], north[3])])

        # neighbouring rings of a row join on met1, so each row needs one stub to its bulk
        for row in (0, 1):
            for first, second in zip(columns, columns[1:]):
                near = max(self.ring_pieces[first[row]], key=lambda piece: piece[2])
                far = min(self.ring_pieces[second[row]], key=lambda piece: piece[0])
                low, high = max(near[1], far[1]), min(near[3], far[3])
                middle = (low + high) // 2
                self.met1.append((near[2] - 20, middle - 40, far[0] + 20, middle + 40))

        # capacitors, bottoms aligned, with their tabs reaching down toward the switches
        order = ["XCCP", "XCRP", "XCRN", "XCCN"]
        boxes = {name: self.geom(specs[name][1]).bbox for name in order}
        row_height = max(box[3] - box[1] for box in boxes.values())
        bottom = max(top - row_height, rows_y[1] + heights[1] + CAP_CHANNEL + TAB_SPACE + 2 * TAB_WIDTH)
        bottom -= bottom % 2
        left = x
        for name in order:
            device, spec = specs[name]
            self.draw_capacitor(device, spec, left, bottom)
            left += boxes[name][2] - boxes[name][0] + CAP_GAP
        return max(right, left - CAP_GAP), max(top, bottom + row_height)

    def draw_capacitor(self, device, spec, x, y):
        """Place a MIM capacitor with its lower left at x, y and offer both plates to the router.

        The bottom plate is reached by a met3 stub that runs into it from below. The top plate gets a met4
        tab down past the bottom plate, where a via3 drops to the stub.
        """
        geometry = self.geom(spec)
        ox, oy = x - geometry.bbox[0], y - geometry.bbox[1]
        self.place(spec, ox, oy)
        top_net, bottom_net = device.pins
        plate, top, strip = (shift(box, ox, oy) for box in (geometry.plate, geometry.top, geometry.strip))
        self.blocked3.append((plate, bottom_net))
        self.blocked4.extend([(top, top_net), (strip, bottom_net)])

        middle = (top[0] + top[2]) // 2
        self.terminals.append(Terminal(bottom_net, plate[1] + 60, plate[0], middle - 60, layer="met3"))
        landing = plate[1] - TAB_SPACE - TAB_WIDTH // 2
        tab = (middle + 60, landing - TAB_WIDTH // 2, top[2], top[1] + 20)
        self.met4.append((tab, top_net))
        self.terminals.append(Terminal(top_net, landing, tab[0], tab[2], layer="met4"))

    # ROUTING: met2 straps, met3 stubs, met4 trunks

    def route(self):
        """Route every net in turn, narrowest landing first.

        Each net takes the first stubs and trunk that fit, so a net can find its way shut by the nets before
        it. Such a net moves to the head of the order and the routing starts again from the placed devices,
        at most once for each net.
        """
        nets = {}
        for terminal in self.terminals:
            nets.setdefault(terminal.net, []).append(terminal)
        order = sorted(nets, key=lambda net: (min(t.x1 - t.x0 for t in nets[net]), -len(nets[net]), net))
        placed = [list(shapes) for shapes in (self.met1, self.met2, self.met3, self.met4, self.vias)]
        for _ in range(len(order)):
            self.met1, self.met2, self.met3, self.met4, self.vias = (list(shapes) for shapes in placed)
            self.trunks = {}
            try:
                for net in order:
                    self.route_net(net, nets[net])
                self.vias = join_close_vias(self.vias)
                return order
            except NoRoute as error:
                order.remove(error.net)
                order.insert(0, error.net)
        raise NoRoute(order[0], f"after {len(order)} orders")

    def stub_free(self, rect, net, planned=()):
        shapes = [(other, other_net, MET3_SPACE) for other, other_net in self.met3]
        shapes += [(other, net, MET3_SPACE) for other in planned]
        shapes += [(plate, plate_net, PLATE_CLEAR) for plate, plate_net in self.blocked3]
        return all(clear(rect, net, *shape) for shape in shapes)

    def trunk_free(self, rect, net):
        shapes = [(other, other_net, MET4_SPACE) for other, other_net in self.met4 + self.blocked4]
        return all(clear(rect, net, *shape) for shape in shapes)

    def route_net(self, net, terminals):
        ys = sorted(t.y for t in terminals)
        target = ys[len(ys) // 2]
        candidates = sorted(range(self.extent[1] - 400, self.extent[3] + 400, 20), key=lambda y: (abs(y - target), y))
        for trunk_y in candidates:
            plan = self.plan_net(net, terminals, trunk_y)
            if plan is not None:
                stubs, trunk = plan
                self.met3.extend((stub, net) for stub, _, _ in stubs if stub)
                self.met4.append((trunk, net))
                for stub, terminal, x in stubs:
                    if stub is None:
                        self.vias.append(("via2", centred(x, terminal.y, VIA2)))
                        continue
                    if terminal.on_met1:
                        self.met2.append(centred(x, terminal.y, STRAP + 16, STRAP))
                        via1(self, x, terminal.y, vertical=False)
                    if terminal.layer == "met4":
                        self.vias.append(("via3", centred(x, terminal.y, VIA3)))
                    elif terminal.layer == "met2":
                        self.vias.append(("via2", centred(x, terminal.y, VIA2)))
                    self.vias.append(("via3", centred(x, trunk_y, VIA3)))
                self.trunks[net] = trunk
                return
        raise NoRoute(net)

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
            # a strap that a stub of its net already crosses takes a via2 on that stub
            crossed = [x for rect, _, x in stubs if rect and rect[1] + 50 <= terminal.y <= rect[3] - 50
                       and terminal.x0 + 40 <= x <= terminal.x1 - 40]
            if crossed and terminal.layer == "met2" and not terminal.on_met1:
                stubs.append((None, terminal, crossed[0]))
                continue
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
                if self.stub_free(rect, net, [stub for stub, _, _ in stubs if stub]):
                    stubs.append((rect, terminal, x))
                    break
            else:
                return None
        xs = [x for rect, _, x in stubs if rect]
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


def join_close_vias(vias):
    """Draw two contact areas of one layer in one row or column, closer than their spacing, as one.

    Two stubs of one net may overlap by less than a via, which leaves their via2 or via3 too close to
    each other. The stubs and the strap, trunk or tab under them already cover the gap, so the contact
    area spans it and Magic places the cuts.
    """
    joined = list(vias)
    merged = True
    while merged:
        merged = False
        for first, (layer, a) in enumerate(joined):
            space = CUT_SPACE.get(layer)
            for second in range(first + 1, len(joined)):
                other_layer, b = joined[second]
                in_line = (a[1], a[3]) == (b[1], b[3]) or (a[0], a[2]) == (b[0], b[2])
                if other_layer != layer or not space or not in_line:
                    continue
                if overlaps(a, b, space) and not overlaps(a, b, 0):
                    joined[first] = (layer, (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])))
                    del joined[second]
                    merged = True
                    break
            if merged:
                break
    return joined


def overlaps(a, b, space):
    return a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space


def clear(rect, net, other, other_net, space):
    """A new shape keeps its spacing to another net, and to its own net unless the two shapes overlap."""
    if not overlaps(rect, other, space):
        return True
    return other_net == net and overlaps(rect, other, 0)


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
