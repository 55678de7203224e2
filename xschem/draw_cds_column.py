"""Types out the records of xschem/cds_column.sch and xschem/cds_column.sym; nascol size rewrites the sizes."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CS_UNITS = 4  # units of Cs on each side, gain times the units of Cf
CF_UNITS = 1
UNIT_SIDE = 7  # um, first value
PORTS = [  # symbol of the port, net
    ("ipin", "colp"), ("ipin", "refn"), ("opin", "outp"), ("opin", "outn"), ("iopin", "fbp"), ("iopin", "fbn"),
    ("iopin", "sump"), ("iopin", "sumn"), ("iopin", "vdd"), ("iopin", "vss"), ("ipin", "vbn"), ("ipin", "vbp"),
    ("ipin", "vcp"), ("ipin", "vcn"), ("iopin", "cmfb"), ("ipin", "vcm"), ("ipin", "vbcm"), ("ipin", "phi1"),
    ("ipin", "phi1_b"), ("ipin", "phi2"), ("ipin", "phi2_b"), ("ipin", "phi_az"), ("ipin", "phi_az_b"),
]

records = []
labels = [0]


def text(x, y, words, size):
    records.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def wire(x1, y1, x2, y2, net):
    records.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")


def lab(x, y, flip, net):
    labels[0] += 1
    records.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{labels[0]} sig_type=std_logic lab={net}}}")


def fet(kind, name, x, y, width, length):
    records.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nW={width}\nL={length}\nnf=1\nmult=1\n"
                   "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                   "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                   "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
                   f"model={kind}\nspiceprefix=X\n}}")


def cap(name, x, y, rotation):
    # the top plate c0 is up at rotation 0, down at 2 and left at 3
    records.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} {rotation} 0 "
                   f"{{name={name} model=cap_mim_m3_1 W={UNIT_SIDE} L={UNIT_SIDE} MF=1 spiceprefix=X}}")


def half(side, sign, line, summing, feedback):
    """One side of the column, drawn above the OTA (sign -1) or mirrored below it (sign 1)."""
    def at(y):
        return sign * y

    # input capacitor Cs, its units in a row between the line and the summing node
    columns = [300 + 160 * index for index in range(CS_UNITS)]
    for index, column in enumerate(columns):
        cap(f"CS{side.upper()}{index + 1}", column, at(130), 0 if sign < 0 else 2)
    for left, right in zip(columns, columns[1:]):
        wire(left, at(100), right, at(100), line)
        wire(left, at(160), right, at(160), summing)
    wire(200, at(100), columns[0], at(100), line)
    lab(200, at(100), 0, line)
    wire(columns[-1], at(160), 960, at(160), summing)

    # summing node; Cf lies nearer the OTA above it and the gate below it, so that no text runs into the gate
    cf_row, gate_row = (380, 500) if sign < 0 else (500, 380)
    joints = sorted({40, 160, cf_row, gate_row - 30})
    for upper, lower in zip(joints, joints[1:]):
        wire(960, at(upper), 960, at(lower), summing)
    wire(960, at(40), 1240, at(40), summing)
    wire(920, at(40), 960, at(40), summing)
    lab(920, at(40), 0, summing)

    # feedback capacitor Cf
    for index in range(CF_UNITS):
        cap(f"CF{side.upper()}{index + 1}", 1160, at(cf_row) - 60 * index, 3)
    wire(960, at(cf_row), 1130, at(cf_row), summing)
    wire(1190, at(cf_row), 1560, at(cf_row), feedback)

    # autozero gate
    nmos, pmos = f"MN{side.upper()}", f"MP{side.upper()}"
    fet("nfet_01v8_lvt", nmos, 1120, at(gate_row), 0.42, 0.15)
    fet("pfet_01v8_lvt", pmos, 1320, at(gate_row), 0.42, 0.35)
    summing_row, feedback_row = at(gate_row - 30), at(gate_row + 30)
    wire(960, summing_row, 1140, summing_row, summing)
    wire(1140, summing_row, 1340, summing_row, summing)
    wire(1140, feedback_row, 1340, feedback_row, feedback)
    wire(1340, feedback_row, 1560, feedback_row, feedback)
    wire(1560, feedback_row, 1560, at(cf_row), feedback)
    wire(1560, at(cf_row), 1600, at(cf_row), feedback)
    lab(1600, at(cf_row), 1, feedback)
    wire(1140, at(gate_row), 1170, at(gate_row), "vss")
    lab(1170, at(gate_row), 1, "vss")
    wire(1340, at(gate_row), 1370, at(gate_row), "vdd")
    lab(1370, at(gate_row), 1, "vdd")
    lab(1100, at(gate_row), 0, "phi_az")
    lab(1300, at(gate_row), 0, "phi_az_b")


def ota():
    records.append("C {fc_ota.sym} 1360 0 0 0 {name=xota}")
    for x, length, flip, net in ((1300, 20, 0, "phi1"), (1320, 40, 0, "phi1_b"), (1360, 20, 0, "vdd"),
                                 (1400, 20, 1, "phi2"), (1420, 40, 1, "phi2_b")):
        wire(x, -100 - length, x, -100, net)
        lab(x, -100 - length, flip, net)
    for x, length, flip, net in ((1300, 80, 0, "vbn"), (1320, 60, 0, "vbp"), (1340, 40, 0, "vcp"), (1360, 20, 0, "vcn"),
                                 (1380, 20, 1, "vcm"), (1400, 40, 1, "vbcm"), (1420, 60, 1, "vss")):
        wire(x, 100, x, 100 + length, net)
        lab(x, 100 + length, flip, net)
    for y, end, net in ((-40, 1600, "outp"), (0, 1520, "cmfb"), (40, 1600, "outn")):
        wire(1480, y, end, y, net)
        lab(end, y, 1, net)


def schematic():
    records.clear()
    labels[0] = 0
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    text(0, -780, "cds_column: autozeroed CDS amplifier with a gain of Cs / Cf = 4", 0.6)
    text(0, -720, f"Cs is {CS_UNITS} units and Cf {CF_UNITS} unit of one cap_mim_m3_1 on each side, with the top "
         "plate (c0) on the summing node.", 0.25)
    text(0, -695, "The loop closes outside the cell: the parent ties fbp to outp and fbn to outn, and ac_loop "
         "breaks it there.", 0.25)
    text(0, -670, "Records typed out by xschem/draw_cds_column.py; nascol size writes the W and L of every device.",
         0.25)
    text(0, -620, "PORTS", 0.4)
    text(260, -260, "Cs, p side", 0.4)
    text(1040, -620, "Cf and autozero gate, p side", 0.4)
    text(260, 220, "Cs, n side", 0.4)
    text(1040, 660, "Cf and autozero gate, n side", 0.4)
    text(1260, -210, "OTA with its SC CMFB", 0.4)
    for index, (kind, net) in enumerate(PORTS):
        flip = 1 if kind == "iopin" else 0
        records.append(f"C {{devices/{kind}.sym}} 40 {-570 + 30 * index} 0 {flip} {{name=p{index + 1} lab={net}}}")
    half("p", -1, "colp", "sump", "fbn")
    half("n", 1, "refn", "sumn", "fbp")
    ota()
    return "\n".join(header + records) + "\n"


def symbol():
    left = [("colp", -80, "in"), ("refn", -40, "in"), ("sump", 40, "inout"), ("sumn", 80, "inout")]
    right = [("outp", -80, "out"), ("outn", -40, "out"), ("cmfb", 0, "inout"), ("fbp", 40, "inout"),
             ("fbn", 80, "inout")]
    top = [("phi1", -100), ("phi1_b", -80), ("phi2", -60), ("phi2_b", -40), ("vdd", 0), ("phi_az", 60),
           ("phi_az_b", 80)]
    bottom = [("vbn", -100), ("vbp", -80), ("vcp", -60), ("vcn", -40), ("vcm", -20), ("vbcm", 0), ("vss", 60)]
    directions = {"vdd": "inout", "vss": "inout"}
    place = {}
    lines = ["L 4 -140 -120 140 -120 {}", "L 4 140 -120 140 120 {}", "L 4 -140 120 140 120 {}",
             "L 4 -140 -120 -140 120 {}"]
    texts = ["T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}", "T {@name} 145 -140 0 0 0.2 0.2 {}"]
    for name, y, direction in left:
        lines.append(f"L 4 -160 {y} -140 {y} {{}}")
        place[name] = (-160, y, direction)
        texts.append(f"T {{{name}}} -135 {y - 6} 0 0 0.2 0.2 {{}}")
    for name, y, direction in right:
        lines.append(f"L 4 140 {y} 160 {y} {{}}")
        place[name] = (160, y, direction)
        texts.append(f"T {{{name}}} 135 {y - 6} 0 1 0.2 0.2 {{}}")
    for name, x in top:
        lines.append(f"L 4 {x} -140 {x} -120 {{}}")
        place[name] = (x, -140, directions.get(name, "in"))
        texts.append(f"T {{{name}}} {x + 6} -115 1 1 0.2 0.2 {{}}")
    for name, x in bottom:
        lines.append(f"L 4 {x} 120 {x} 140 {{}}")
        place[name] = (x, 140, directions.get(name, "in"))
        texts.append(f"T {{{name}}} {x + 6} 115 3 0 0.2 0.2 {{}}")
    pins = []
    for _, net in PORTS:
        x, y, direction = place[net]
        pins.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
              'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    return "\n".join(header + lines + pins + texts) + "\n"


if __name__ == "__main__":
    (HERE / "cds_column.sch").write_text(schematic())
    (HERE / "cds_column.sym").write_text(symbol())
    sys.exit(0)
