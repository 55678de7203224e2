v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUPPLY} -600 -480 0 0 0.4 0.4 {}
T {CLOCKS (a preamble source in series with a row source)} -180 -480 0 0 0.4 0.4 {}
T {BIAS} -400 -180 0 0 0.4 0.4 {}
T {OTA AND LOAD} 80 -180 0 0 0.4 0.4 {}
T {START-UP SERVO (conducts in the operating point only)} 520 -480 0 0 0.4 0.4 {}
N -560 -420 -560 -400 {lab=vdd}
N -560 -340 -560 -300 {lab=vss}
N -460 -420 -460 -400 {lab=vss}
N -460 -340 -460 -300 {lab=GND}
N -300 -140 -300 -120 {lab=vdd}
N -300 120 -300 140 {lab=vss}
N -200 -60 -180 -60 {lab=vbn}
N -200 -40 -180 -40 {lab=vbp}
N -200 -20 -180 -20 {lab=vcp}
N -200 0 -180 0 {lab=vcn}
N -200 20 -180 20 {lab=vcm}
N -200 40 -180 40 {lab=vbcm}
N 80 -40 40 -40 {lab=vcm}
N 40 -40 40 40 {lab=vcm}
N 40 40 80 40 {lab=vcm}
N 200 -120 200 -100 {lab=vdd}
N 140 -120 140 -100 {lab=phi1}
N 160 -140 160 -100 {lab=phi1_b}
N 240 -120 240 -100 {lab=phi2}
N 260 -140 260 -100 {lab=phi2_b}
N 140 100 140 180 {lab=vbn}
N 160 100 160 160 {lab=vbp}
N 180 100 180 140 {lab=vcp}
N 200 100 200 120 {lab=vcn}
N 220 100 220 120 {lab=vcm}
N 240 100 240 140 {lab=vbcm}
N 260 100 260 160 {lab=vss}
N 320 0 360 0 {lab=cmfb}
N 320 -40 520 -40 {lab=outp}
N 320 40 600 40 {lab=outn}
N 600 40 600 60 {lab=outn}
N 600 120 600 140 {lab=vss}
N -100 -420 -100 -400 {lab=phi1}
N -100 -340 -100 -320 {lab=#net1}
N -100 -260 -100 -240 {lab=vss}
N 100 -420 100 -400 {lab=phi2}
N 100 -340 100 -320 {lab=#net2}
N 100 -260 100 -240 {lab=vss}
N 680 -420 680 -400 {lab=cmfb}
N 680 -340 680 -320 {lab=vss}
C {devices/vsource.sym} -560 -370 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -560 -420 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -560 -300 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -460 -370 0 0 {name=vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -460 -420 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/gnd.sym} -460 -300 0 0 {name=l4 lab=GND}
C {cgm_bias.sym} -300 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -300 -140 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 140 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -180 -40 0 1 {name=l8 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -180 -20 0 1 {name=l9 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -180 0 0 1 {name=l10 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -180 20 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -180 40 0 1 {name=l12 sig_type=std_logic lab=vbcm}
C {fc_ota.sym} 200 0 0 0 {name=xota}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -120 0 0 {name=l15 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 160 -140 0 0 {name=l16 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l17 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 260 -140 0 1 {name=l18 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 140 180 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 160 160 0 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 180 140 0 0 {name=l21 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 200 120 0 0 {name=l22 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 220 120 0 1 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 140 0 1 {name=l24 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 260 160 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 0 0 1 {name=l26 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 40 0 1 {name=l28 sig_type=std_logic lab=outn}
C {devices/capa.sym} 520 -10 0 0 {name=clp m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 520 20 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/capa.sym} 600 90 0 0 {name=cln m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 140 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -100 -370 0 0 {name=vphi1 value="pulse(0 \{vdd\} \{gap\} \{edge\} \{edge\} \{phase - 2 * edge\} \{period\} \{cycles\})" savecurrent=false}
C {devices/vsource.sym} -100 -290 0 0 {name=vautozero value="pulse(0 \{vdd\} \{cycles * period + gap\} \{edge\} \{edge\} \{autozero - 2 * edge\} \{2 * stop\} 1)" savecurrent=false}
C {devices/lab_pin.sym} -100 -420 0 0 {name=l31 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/vcvs.sym} -20 -350 0 0 {name=ephi1_b value=1}
C {devices/lab_pin.sym} -20 -380 0 1 {name=l33 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -20 -320 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 -370 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -60 -330 0 0 {name=l36 sig_type=std_logic lab=phi1}
C {devices/vsource.sym} 100 -370 0 0 {name=vphi2 value="pulse(0 \{vdd\} \{2 * gap + phase\} \{edge\} \{edge\} \{phase - 2 * edge\} \{period\} \{cycles\})" savecurrent=false}
C {devices/vsource.sym} 100 -290 0 0 {name=vamplify value="pulse(0 \{vdd\} \{cycles * period + 2 * gap + autozero\} \{edge\} \{edge\} \{amplify\} \{2 * stop\} 1)" savecurrent=false}
C {devices/lab_pin.sym} 100 -420 0 0 {name=l37 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 100 -240 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/vcvs.sym} 180 -350 0 0 {name=ephi2_b value=1}
C {devices/lab_pin.sym} 180 -380 0 1 {name=l39 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 180 -320 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -370 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -330 0 0 {name=l42 sig_type=std_logic lab=phi2}
C {devices/bsource.sym} 680 -370 0 0 {name=bservo VAR=I FUNC="(time > 0 ? 0 : \{servo_conductance\}) * (v(cmfb) - v(vbcm) - \{servo_span\} * tanh(\{servo_gain\} / \{servo_span\} * ((v(outp) + v(outn)) / 2 - v(vcm) - \{start\})))" m=1}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l43 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 680 -320 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -600 260 0 0 {name=control only_toplevel=false value="
.include setup.spice
.csparam cycles = \{cycles\}
.csparam period = \{period\}
.csparam phase = \{phase\}
.csparam gap = \{gap\}
.csparam edge = \{edge\}
.csparam autozero = \{autozero\}
.csparam stop = \{stop\}
.csparam largest_step = \{largest_step\}
.option itl1=500 itl4=100

.control
tran 0.5n $&stop 0 $&largest_step
let common = (v(outp) + v(outn)) / 2
let error = common - v(vcm)

* COMMON-MODE ERROR
meas tran sample find error at=0
let cm_initial_mv = sample * 1000
print cm_initial_mv
meas tran sample find v(cmfb) at=0
meas tran reference find v(vbcm) at=0
let sink_offset_mv = (sample - reference) * 1000
print sink_offset_mv
let k = 1
while k <= cycles
  let at = k * period - edge
  meas tran sample find error at=$&at
  let cm_cycle_\{$&k\}_mv = sample * 1000
  print cm_cycle_\{$&k\}_mv
  let k = k + 1
end
let at = cycles * period + gap + autozero - edge
meas tran sample find error at=$&at
let cm_autozero_mv = sample * 1000
print cm_autozero_mv
meas tran sample find error at=$&stop
let cm_end_mv = sample * 1000
print cm_end_mv

* STEP ACROSS EACH EDGE
* The edges of the last preamble cycle and of the row only; earlier phi2 edges also carry the correction
* of the start-up offset.
let first = (cycles - 1) * period
let last = cycles * period
let starts = vector(7)
let starts[0] = first + gap
let starts[1] = first + gap + phase - edge
let starts[2] = first + 2 * gap + phase
let starts[3] = last - edge
let starts[4] = last + gap
let starts[5] = last + gap + autozero - edge
let starts[6] = last + 2 * gap + autozero
let worst = 0
let worst_at = 0
let i = 0
while i < 7
  let before_at = starts[i]
  let after_at = before_at + edge
  meas tran before find common at=$&before_at
  meas tran after find common at=$&after_at
  if abs(after - before) > abs(worst)
    let worst = after - before
    let worst_at = before_at
  end
  let i = i + 1
end
let step_mv = worst * 1000
let step_at_ns = worst_at * 1e9
print step_mv
print step_at_ns
.endc
"}
