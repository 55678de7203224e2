"""Typed out the SC CMFB records that were appended once to xschem/fc_ota.sch: its two halves, each with a
sense capacitor, a refresh capacitor and four transmission gates, and the six new ports. nascol size rewrites the
device attributes afterwards, and the rtp, rbp, rtn and rbn wire labels were added to the drawing by hand."""
import sys
def fet(kind, name, x, y, w, l):
    return (f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name}\nW={w}\nL={l}\nnf=1\nmult=1\n"
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\npd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\nps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
            f"model={kind}\nspiceprefix=X\n}}")
records = []
label_count = [100]
def lab(x, y, flip, name):
    label_count[0] += 1
    records.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label_count[0]} sig_type=std_logic lab={name}}}")
def wire(x1, y1, x2, y2, net):
    records.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")
def gate(nmos, pmos, x, y, phase, top, bottom):
    records.append(fet("nfet_01v8_lvt", nmos, x, y, 0.42, 0.15))
    records.append(fet("pfet_01v8_lvt", pmos, x + 200, y, 0.42, 0.35))
    wire(x + 20, y - 30, x + 220, y - 30, top)
    wire(x + 20, y + 30, x + 220, y + 30, bottom)
    wire(x + 20, y, x + 50, y, "vss")
    lab(x + 50, y, 1, "vss")
    wire(x + 220, y, x + 250, y, "vdd")
    lab(x + 250, y, 1, "vdd")
    lab(x - 20, y, 0, phase)
    lab(x + 180, y, 0, phase + "_b")
def cap(name, x, y):
    records.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 2 0 {{name={name} model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}}")
def half(side, dy, first):
    out, top, bottom = f"out{side}", f"rt{side}", f"rb{side}"
    names = [f"M{number}" for number in range(first, first + 8)]
    # sense capacitor, bottom plate on the output
    lab(1240, -600 + dy, 0, out)
    wire(1240, -600 + dy, 1280, -600 + dy, out)
    wire(1280, -600 + dy, 1420, -600 + dy, out)
    wire(1280, -600 + dy, 1280, -450 + dy, out)
    cap(f"CC{side.upper()}", 1280, -420 + dy)
    wire(1280, -390 + dy, 1280, -240 + dy, "cmfb")
    wire(1240, -240 + dy, 1280, -240 + dy, "cmfb")
    wire(1280, -240 + dy, 1420, -240 + dy, "cmfb")
    lab(1240, -240 + dy, 0, "cmfb")
    # phi2 switches from the output and the control node
    wire(1420, -600 + dy, 1420, -570 + dy, out)
    gate(names[0], names[1], 1400, -540 + dy, "phi2", out, top)
    gate(names[4], names[5], 1400, -300 + dy, "phi2", bottom, "cmfb")
    wire(1420, -270 + dy, 1420, -240 + dy, "cmfb")
    # phi1 switches from vcm and vbcm
    lab(1820, -600 + dy, 1, "vcm")
    wire(1820, -600 + dy, 1820, -570 + dy, "vcm")
    gate(names[2], names[3], 1800, -540 + dy, "phi1", "vcm", top)
    gate(names[6], names[7], 1800, -300 + dy, "phi1", bottom, "vbcm")
    wire(1820, -270 + dy, 1820, -240 + dy, "vbcm")
    lab(1820, -240 + dy, 1, "vbcm")
    # refresh capacitor, bottom plate on the output side
    wire(1420, -510 + dy, 1420, -480 + dy, top)
    wire(1420, -480 + dy, 1620, -480 + dy, top)
    wire(1620, -480 + dy, 1820, -480 + dy, top)
    wire(1820, -480 + dy, 1820, -510 + dy, top)
    wire(1620, -480 + dy, 1620, -450 + dy, top)
    cap(f"CR{side.upper()}", 1620, -420 + dy)
    wire(1620, -390 + dy, 1620, -360 + dy, bottom)
    wire(1420, -360 + dy, 1620, -360 + dy, bottom)
    wire(1620, -360 + dy, 1820, -360 + dy, bottom)
    wire(1420, -360 + dy, 1420, -330 + dy, bottom)
    wire(1820, -360 + dy, 1820, -330 + dy, bottom)
half("p", 0, 11)
half("n", 420, 19)
ports = [("ipin", "p12", -220, "vcm"), ("ipin", "p13", -190, "vbcm"), ("ipin", "p14", -150, "phi1"),
         ("ipin", "p15", -120, "phi1_b"), ("ipin", "p16", -90, "phi2"), ("ipin", "p17", -60, "phi2_b")]
for kind, name, y, net in ports:
    records.append(f"C {{devices/{kind}.sym}} 100 {y} 0 0 {{name={name} lab={net}}}")
sys.stdout.write("\n".join(records) + "\n")
