from dataclasses import dataclass, field

UNIT_NM = 5  # Magic internal unit with magscale 1 2

GENERATORS = {
    "nfet_01v8": "sky130::sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130::sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130::sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt": "sky130::sky130_fd_pr__pfet_01v8_lvt",
    "cap_mim_m3_1": "sky130::sky130_fd_pr__cap_mim_m3_1",
}

# GDS layers
DIFF = (65, 20)
POLY = (66, 20)
LI = (67, 20)
MET1 = (68, 20)
MET3 = (70, 20)
MET4 = (71, 20)
CAPM = (89, 44)


@dataclass(frozen=True)
class Spec:
    """One kind of drawn device: finger width and length in um, finger count, options."""

    model: str
    w: float
    l: float
    nf: int
    guard: bool
    gate: str = "top"  # side of the gate contacts

    def key(self):
        return f"{self.model}_w{self.w:g}_l{self.l:g}_nf{self.nf}_{'g' if self.guard else 'n'}{self.gate}"

    def parameters(self):
        if self.model not in GENERATORS:
            raise ValueError(f"no generator for device {self.model}")
        options = {
            "w": f"{self.w:g}", "l": f"{self.l:g}", "nf": str(self.nf), "m": "1",
            "guard": "1" if self.guard else "0",
            "topc": "1" if self.gate == "top" else "0",
            "botc": "1" if self.gate == "bottom" else "0",
            "full_metal": "1",
        }
        if self.guard:
            options.update(viagb="80", viagt="80", viagl="80", viagr="80")
        return " ".join(f"{name} {value}" for name, value in options.items())


@dataclass
class Geometry:
    """A generated device in its own coordinates (internal units)."""

    bbox: tuple
    diff: tuple
    stripes: list = field(default_factory=list)  # source and drain met1, left to right
    pads: list = field(default_factory=list)  # gate contact met1
    ring: list = field(default_factory=list)  # guard ring met1


def to_units(box):
    values = (box.left, box.bottom, box.right, box.top)
    if any(value % UNIT_NM for value in values):
        raise ValueError(f"shape {box} is off the 5 nm grid")
    return tuple(value // UNIT_NM for value in values)


def read_geometry(layout, cell_name):
    import klayout.db as db

    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"generated device {cell_name} is not in the probe GDS")

    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return [to_units(polygon.bbox()) for polygon in region.each()]

    diffs = shapes(DIFF)
    if len(diffs) != 1:
        raise ValueError(f"{cell_name}: expected one diffusion, found {len(diffs)}")
    diff = diffs[0]
    geometry = Geometry(bbox=to_units(cell.bbox()), diff=diff)

    fingers = shapes(POLY)
    index = layout.find_layer(*MET1)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    for polygon in region.each():
        box = to_units(polygon.bbox())
        x0, y0, x1, y1 = box
        inside_x = x0 >= diff[0] - 10 and x1 <= diff[2] + 10
        if inside_x and y0 >= diff[1] - 10 and y1 <= diff[3] + 10 and y1 - y0 > x1 - x0:
            geometry.stripes.append(box)
        elif (y0 >= diff[3] or y1 <= diff[1]) and any(x0 >= f[0] - 10 and x1 <= f[2] + 10 for f in fingers):
            geometry.pads.append(box)
        else:
            geometry.ring.append(box)
    geometry.stripes.sort()
    geometry.pads.sort()
    return geometry


@dataclass(frozen=True)
class CapSpec:
    """One MIM capacitor: W across and L up, in um."""

    model: str
    w: float
    l: float

    def key(self):
        return f"{self.model}_w{self.w:g}_l{self.l:g}"

    def parameters(self):
        if self.model not in GENERATORS:
            raise ValueError(f"no generator for device {self.model}")
        return (f"w {self.w:g} l {self.l:g} nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1")


@dataclass
class CapGeometry:
    """A generated MIM capacitor in its own coordinates (internal units)."""

    bbox: tuple
    plate: tuple  # met3 bottom plate
    capm: tuple
    top: tuple  # met4 over capm
    strip: tuple  # met4 that the generator joins to the bottom plate


def read_cap_geometry(layout, cell_name):
    import klayout.db as db

    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"generated capacitor {cell_name} is not in the probe GDS")

    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return sorted(to_units(polygon.bbox()) for polygon in region.each())

    plates, capms, metal4 = shapes(MET3), shapes(CAPM), shapes(MET4)
    if len(plates) != 1 or len(capms) != 1 or len(metal4) != 2:
        raise ValueError(f"{cell_name}: expected one met3 plate, one capm and two met4 shapes, found "
                         f"{len(plates)}, {len(capms)} and {len(metal4)}")
    capm = capms[0]
    over = [box for box in metal4 if box[0] < capm[2] and box[2] > capm[0]]
    if len(over) != 1:
        raise ValueError(f"{cell_name}: no single met4 top plate over the capm")
    strip = next(box for box in metal4 if box is not over[0])
    return CapGeometry(bbox=to_units(cell.bbox()), plate=plates[0], capm=capm, top=over[0], strip=strip)
