"""Types out xschem/benches/ac_loop.sch, its second source ac_loop_lc.sch and the autozero-phase bench ac_loop_az.sch."""
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent / "benches"
HEADER = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

OPERATING_POINT = r"""
.option gmin=1e-15 itl1=500

.control
set num_threads=1
op

* OPERATING POINT
let in_cm_mv = ((v(sump) + v(sumn)) / 2 - v(vcm)) * 1000
let out_cm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
let out_diff_mv = (v(outp) - v(outn)) * 1000
print in_cm_mv
print out_cm_mv
print out_diff_mv
let sink = v(cmfb)
let supply = v(vdd)

* A run whose summing nodes sit more than 30 mV from vcm, whose outputs miss their servos by more than 1 mV
* or whose cmfb leaves the rails prints no loop figure, so it fails.
if abs(in_cm_mv) <= 30 & abs(out_cm_mv) <= 1 & abs(out_diff_mv) <= 1 & sink > 0 & sink < supply
"""

MIDDLEBROOK = r"""
  * VOLTAGE RUN
  ac dec 20 1 1g
  let tv = -(v(outp) - v(outn)) / (v(fbp) - v(fbn))

  * CURRENT RUN
  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = 1
  ac dec 20 1 1g
  * i(vprobe) is the part of the injected current that turns into the output; the rest enters fbp or fbn.
  let returned = i(vprobe_p) - i(vprobe_n)
  let ti = returned / (2 - returned)

  * LOOP GAIN
  let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
"""

INDUCTOR_BREAK = r"""
  * LOOP GAIN
  ac dec 20 1 1g
  let loop = -(v(outp) - v(outn)) / (v(fbp) - v(fbn))
"""

MEASURES = r"""
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac loop_gain_db find loop_db at=1
  meas ac loop_ugf_hz when loop_db=0
  meas ac loop_deg_at_ugf find loop_deg at=$&loop_ugf_hz
  let pm_deg = 180 + loop_deg_at_ugf
  print pm_deg
else
  echo BENCH: the operating point is off its servos, so no loop figure is printed
end
.endc
"""

# clock levels of each phase state
AMPLIFY = (("phi1", "0"), ("phi1_b", "\\{vdd\\}"), ("phi2", "\\{vdd\\}"), ("phi2_b", "0"), ("phi_az", "0"),
           ("phi_az_b", "\\{vdd\\}"))
AUTOZERO = (("phi1", "\\{vdd\\}"), ("phi1_b", "0"), ("phi2", "0"), ("phi2_b", "\\{vdd\\}"), ("phi_az", "\\{vdd\\}"),
            ("phi_az_b", "0"))


class Drawing:
    def __init__(self):
        self.texts, self.wires, self.parts = [], [], []
        self.labels = 0

    def text(self, x, y, words, size=0.4):
        self.texts.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def lab(self, x, y, net, flip=0):
        self.labels += 1
        self.parts.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def gnd(self, x, y):
        self.labels += 1
        self.parts.append(f"C {{devices/gnd.sym}} {x} {y} 0 0 {{name=l{self.labels} lab=GND}}")

    def part(self, symbol, x, y, attributes, rotation=0):
        self.parts.append(f"C {{{symbol}}} {x} {y} {rotation} 0 {{{attributes}}}")

    def source(self, x, y, name, value, top, bottom):
        """A vertical source with a short wire and a label at each end."""
        self.part("devices/vsource.sym", x, y, f"name={name} value={value} savecurrent=false")
        self.wire(x, y - 50, x, y - 30, top)
        self.lab(x, y - 50, top)
        self.wire(x, y + 30, x, y + 50, bottom)
        if bottom == "GND":
            self.gnd(x, y + 50)
        else:
            self.lab(x, y + 50, bottom)

    def text_block(self, x, y, control):
        escaped = control.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')
        return f'C {{devices/code_shown.sym}} {x} {y} 0 0 {{name=control only_toplevel=false value="{escaped}"}}'


def common(drawing, clocks=AMPLIFY, servo=True):
    drawing.text(-1000, -780, "SUPPLY")
    drawing.source(-960, -670, "vdd", "\\{vdd\\}", "vdd", "vss")
    drawing.source(-860, -670, "vss", "0", "vss", "GND")

    drawing.text(-740, -780, f"CLOCKS ({'amplify' if clocks is AMPLIFY else 'autozero'} state)")
    for index, (net, value) in enumerate(clocks):
        drawing.source(-700 + 100 * index, -670, f"v{net}", value, net, "vss")

    drawing.text(-80, -780, "LINES (colp and refn held at vcm)")
    for x, net in ((0, "colp"), (160, "refn")):
        drawing.part("devices/vcvs.sym", x, -670, f"name=e{net} value=1")
        drawing.wire(x, -720, x, -700, net)
        drawing.lab(x, -720, net)
        drawing.wire(x, -640, x, -620, "vss")
        drawing.lab(x, -620, "vss")
        drawing.wire(x - 60, -690, x - 40, -690, "vcm")
        drawing.lab(x - 60, -690, "vcm")
        drawing.wire(x - 60, -650, x - 40, -650, "vss")
        drawing.lab(x - 60, -650, "vss")

    drawing.text(-1000, -300, "BIAS")
    drawing.part("cgm_bias.sym", -800, 0, "name=xbias")
    drawing.wire(-800, -140, -800, -120, "vdd")
    drawing.lab(-800, -140, "vdd")
    drawing.wire(-800, 120, -800, 140, "vss")
    drawing.lab(-800, 140, "vss")
    for index, net in enumerate(("vbn", "vbp", "vcp", "vcn", "vcm", "vbcm")):
        y = -60 + 20 * index
        drawing.wire(-700, y, -680, y, net)
        drawing.lab(-680, y, net, 1)

    drawing.text(-480, -300, "COLUMN")
    drawing.part("cds_column.sym", -300, 0, "name=xcol")
    for y, net in ((-80, "colp"), (-40, "refn"), (40, "sump"), (80, "sumn")):
        drawing.wire(-460, y, -500, y, net)
        drawing.lab(-500, y, net)
    for y, net in ((-80, "outp"), (-40, "outn"), (0, "cmfb"), (40, "fbp"), (80, "fbn")):
        drawing.wire(-140, y, -100, y, net)
        drawing.lab(-100, y, net, 1)
    for x, end, net, flip in ((-400, -160, "phi1", 0), (-380, -180, "phi1_b", 0), (-360, -200, "phi2", 0),
                              (-340, -220, "phi2_b", 0), (-300, -160, "vdd", 1), (-240, -180, "phi_az", 1),
                              (-220, -160, "phi_az_b", 1)):
        drawing.wire(x, -140, x, end, net)
        drawing.lab(x, end, net, flip)
    for x, end, net, flip in ((-400, 160, "vbn", 0), (-380, 180, "vbp", 0), (-360, 200, "vcp", 0),
                              (-340, 220, "vcn", 0), (-320, 240, "vcm", 0), (-300, 180, "vbcm", 1),
                              (-240, 160, "vss", 1)):
        drawing.wire(x, 140, x, end, net)
        drawing.lab(x, end, net, flip)

    if servo:
        summing_servo(drawing)

    drawing.text(-300, 300, "COMMON-MODE SERVO (1 Tohm into cmfb)")
    drawing.part("devices/bsource.sym", -260, 480, 'name=bcme VAR=V FUNC="(v(outp) + v(outn)) / 2 - v(vcm)" m=1')
    drawing.wire(-260, 450, -260, 420, "#net2")
    drawing.wire(-260, 420, -160, 420, "#net2")
    drawing.part("devices/res.sym", -160, 450, "name=rcme value=1T footprint=1206 device=resistor m=1")
    drawing.wire(-160, 480, -160, 500, "cfil")
    drawing.wire(-160, 500, -60, 500, "cfil")
    drawing.lab(-160, 500, "cfil")
    drawing.part("devices/capa.sym", -60, 530, 'name=ccme m=1 value=1 footprint=1206 device="ceramic capacitor"')
    drawing.wire(-260, 510, -260, 530, "vss")
    drawing.lab(-260, 530, "vss")
    drawing.wire(-60, 560, -60, 580, "vss")
    drawing.lab(-60, 580, "vss")
    drawing.part("devices/bsource.sym", 100, 480, 'name=bcm VAR=V FUNC="max(-100, min(100, v(vbcm) + 1000 * v(cfil)))" m=1')
    drawing.part("devices/res.sym", 100, 400, "name=rcm value=1T footprint=1206 device=resistor m=1")
    drawing.wire(100, 430, 100, 450, "#net3")
    drawing.wire(100, 370, 100, 350, "cmfb")
    drawing.lab(100, 350, "cmfb")
    drawing.wire(100, 510, 100, 530, "vss")
    drawing.lab(100, 530, "vss")


def summing_servo(drawing):
    drawing.text(-1000, 300, "SUMMING-NODE SERVO")
    drawing.text(-1000, 340, "1 Gohm without noise in series with 1e13 H, so it conducts at DC only", 0.25)
    drawing.part("devices/bsource.sym", -960, 460, 'name=bdiff VAR=V FUNC="max(-0.5, min(0.5, 10 * (v(outp) - v(outn))))" m=1')
    drawing.wire(-960, 430, -960, 400, "#net1")
    drawing.wire(-960, 400, -860, 400, "#net1")
    drawing.part("devices/res.sym", -860, 430, "name=rdiff value=1T footprint=1206 device=resistor m=1")
    drawing.wire(-860, 460, -860, 480, "dfil")
    drawing.wire(-860, 480, -760, 480, "dfil")
    drawing.lab(-860, 480, "dfil")
    drawing.part("devices/capa.sym", -760, 510, 'name=cdiff m=1 value=1 footprint=1206 device="ceramic capacitor"')
    drawing.wire(-960, 490, -960, 510, "vss")
    drawing.lab(-960, 510, "vss")
    drawing.wire(-760, 540, -760, 560, "vss")
    drawing.lab(-760, 560, "vss")
    for x, half, sign in ((-620, "p", "-"), (-480, "n", "+")):
        drawing.part("devices/bsource.sym", x, 480, f'name=bsum_{half} VAR=V FUNC="v(vcm) {sign} 0.5 * v(dfil)" m=1')
        drawing.part("devices/res.sym", x, 400, f'name=rsum_{half} value="1G noisy=0" footprint=1206 device=resistor m=1')
        drawing.part("devices/ind.sym", x, 320, f"name=lsum_{half} m=1 value=1e13 footprint=1206 device=inductor")
        drawing.wire(x, 430, x, 450, f"#net_{half}1")
        drawing.wire(x, 350, x, 370, f"#net_{half}2")
        drawing.wire(x, 290, x, 270, f"sum{half}")
        drawing.lab(x, 270, f"sum{half}")
        drawing.wire(x, 510, x, 530, "vss")
        drawing.lab(x, 530, "vss")


def loads(drawing, dx, out, half):
    x = 60 + dx
    drawing.part("devices/capa.sym", x, -150, f'name=cl{half} m=1 value=500f footprint=1206 device="ceramic capacitor"')
    drawing.wire(x, -200, x, -180, out)
    drawing.wire(x, -200, x + 100, -200, out)
    drawing.wire(x + 100, -200, x + 100, -180, out)
    drawing.lab(x, -200, out)
    drawing.wire(x, -120, x, -100, "vss")
    drawing.lab(x, -100, "vss")


def feedback_node(drawing, x, feedback):
    drawing.wire(x, -120, x, -80, feedback)
    drawing.wire(x, -80, x + 100, -80, feedback)
    drawing.wire(x, -80, x, -60, feedback)
    drawing.lab(x, -60, feedback)


def middlebrook(name="ac_loop", clocks=AMPLIFY):
    drawing = Drawing()
    if clocks is AMPLIFY:
        drawing.text(-1000, -900, f"{name}: loop gain of cds_column in amplify, broken at fbp and fbn by a Middlebrook "
                     "probe in each half", 0.6)
    else:
        drawing.text(-1000, -900, f"{name}: loop gain of cds_column in autozero, through Cf and the autozero gates, "
                     "broken at fbp and fbn by a Middlebrook probe in each half", 0.6)
    drawing.text(-1000, -840, "Records typed out by xschem/draw_ac_loop.py", 0.25)
    # In autozero the gates tie each summing node to its feedback port, so the loop itself holds them.
    common(drawing, clocks, servo=clocks is AMPLIFY)
    drawing.text(0, -300, "LOADS AND PROBES (driven in antiphase)")
    drawing.text(0, -260, "a voltage run, then a current run; the control combines them", 0.25)
    for dx, out, feedback, half, phase in ((0, "outp", "fbp", "p", ""), (300, "outn", "fbn", "n", " 180")):
        loads(drawing, dx, out, half)
        x = 160 + dx
        drawing.part("devices/vsource.sym", x, -150, f'name=vprobe_{half} value="dc 0 ac 1{phase}" savecurrent=false', 2)
        feedback_node(drawing, x, feedback)
        drawing.part("devices/isource.sym", x + 100, -50, f'name=iprobe_{half} value="dc 0 ac 0{phase}"', 2)
        drawing.wire(x + 100, -20, x + 100, 0, "vss")
        drawing.lab(x + 100, 0, "vss")
    return drawing, OPERATING_POINT + MIDDLEBROOK + MEASURES.replace("BENCH", name)


def autozero():
    return middlebrook("ac_loop_az", AUTOZERO)


def inductor_break():
    drawing = Drawing()
    drawing.text(-1000, -900, "ac_loop_lc: the same loop broken at fbp and fbn by 1e15 H and driven through 1 F", 0.6)
    drawing.text(-1000, -840, "Records typed out by xschem/draw_ac_loop.py; make loop-check compares it with ac_loop",
                 0.25)
    common(drawing)
    drawing.text(0, -300, "LOADS AND BREAK (driven in antiphase)")
    drawing.text(0, -260, "the inductors close the loop at DC only, the capacitors drive fbp and fbn above it", 0.25)
    for dx, out, feedback, half, phase in ((0, "outp", "fbp", "p", ""), (300, "outn", "fbn", "n", " 180")):
        loads(drawing, dx, out, half)
        x = 160 + dx
        drawing.part("devices/ind.sym", x, -150, f"name=lbreak_{half} m=1 value=1e15 footprint=1206 device=inductor")
        feedback_node(drawing, x, feedback)
        drawing.part("devices/capa.sym", x + 100, -50, f'name=cdrive_{half} m=1 value=1 footprint=1206 device="ceramic capacitor"')
        drawing.wire(x + 100, -20, x + 100, 0, f"#drive_{half}")
        drawing.part("devices/vsource.sym", x + 100, 30, f'name=vdrive_{half} value="dc 0 ac 1{phase}" savecurrent=false')
        drawing.wire(x + 100, 60, x + 100, 80, "vss")
        drawing.lab(x + 100, 80, "vss")
    return drawing, OPERATING_POINT + INDUCTOR_BREAK + MEASURES.replace("BENCH", "ac_loop")


def schematic(variant):
    drawing, control = variant()
    records = HEADER + drawing.texts + drawing.wires + drawing.parts + [drawing.text_block(-1000, 700, control)]
    return "\n".join(records) + "\n"


VARIANTS = {"ac_loop": middlebrook, "ac_loop_lc": inductor_break, "ac_loop_az": autozero}


def main():
    for name, variant in VARIANTS.items():
        (BENCHES / f"{name}.sch").write_text(schematic(variant))
    return 0


if __name__ == "__main__":
    sys.exit(main())
