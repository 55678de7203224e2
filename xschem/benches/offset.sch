v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset: output offset of one column after autozero} -1000 -780 0 0 0.6 0.6 {}
T {SUPPLIES} -1000 -700 0 0 0.4 0.4 {}
T {one source for the column and the bias block} -1000 -660 0 0 0.25 0.25 {}
T {CLOCKS (a preamble source in series with a row source)} -640 -700 0 0 0.4 0.4 {}
T {phi_az is high through the preamble and the autozero phase} -640 -660 0 0 0.25 0.25 {}
T {LINES} 40 -700 0 0 0.4 0.4 {}
T {refn and colp held at the line level through the row} 40 -660 0 0 0.25 0.25 {}
T {BIAS} -760 -300 0 0 0.4 0.4 {}
T {COLUMN, FEEDBACK AND LOAD} -160 -300 0 0 0.4 0.4 {}
T {fbp tied to outp and fbn to outn} -160 -270 0 0 0.25 0.25 {}
T {COMMON-MODE SERVO} 260 60 0 0 0.4 0.4 {}
T {1 Tohm, so it sets cmfb in the operating point and is inert in the transient} 260 90 0 0 0.25 0.25 {}
N -960 -640 -960 -620 {lab=vdd}
N -960 -560 -960 -540 {lab=vss}
N -720 -640 -720 -620 {lab=vss}
N -720 -560 -720 -540 {lab=GND}
N -600 -640 -600 -620 {lab=phi1}
N -600 -560 -600 -540 {lab=#net1}
N -600 -480 -600 -460 {lab=vss}
N -400 -640 -400 -620 {lab=phi2}
N -400 -560 -400 -540 {lab=#net2}
N -400 -480 -400 -460 {lab=vss}
N -200 -640 -200 -620 {lab=phi_az}
N -200 -560 -200 -540 {lab=vss}
N 80 -640 80 -620 {lab=refn}
N 80 -560 80 -540 {lab=vss}
N 200 -640 200 -620 {lab=colp}
N 200 -560 200 -540 {lab=vss}
N -700 -140 -700 -120 {lab=vdd}
N -700 120 -700 140 {lab=vss}
N -600 -60 -580 -60 {lab=vbn}
N -600 -40 -580 -40 {lab=vbp}
N -600 -20 -580 -20 {lab=vcp}
N -600 0 -580 0 {lab=vcn}
N -600 20 -580 20 {lab=vcm}
N -600 40 -580 40 {lab=vbcm}
N 0 -160 0 -140 {lab=vdd}
N -100 -160 -100 -140 {lab=phi1}
N -80 -180 -80 -140 {lab=phi1_b}
N -60 -200 -60 -140 {lab=phi2}
N -40 -220 -40 -140 {lab=phi2_b}
N 60 -160 60 -140 {lab=phi_az}
N 80 -180 80 -140 {lab=phi_az_b}
N -100 140 -100 220 {lab=vbn}
N -80 140 -80 200 {lab=vbp}
N -60 140 -60 180 {lab=vcp}
N -40 140 -40 160 {lab=vcn}
N -20 140 -20 160 {lab=vcm}
N 0 140 0 180 {lab=vbcm}
N 60 140 60 160 {lab=vss}
N -180 -80 -160 -80 {lab=colp}
N -180 -40 -160 -40 {lab=refn}
N 160 -80 240 -80 {lab=outp}
N 240 -80 240 40 {lab=outp}
N 160 40 240 40 {lab=outp}
N 240 -80 440 -80 {lab=outp}
N 160 -40 200 -40 {lab=outn}
N 200 -40 200 80 {lab=outn}
N 160 80 200 80 {lab=outn}
N 200 -40 360 -40 {lab=outn}
N 440 -20 440 0 {lab=vss}
N 360 20 360 40 {lab=vss}
N 160 0 180 0 {lab=cmfb}
N 180 0 180 140 {lab=cmfb}
N 180 140 300 140 {lab=cmfb}
N 300 200 300 220 {lab=#net3}
N 300 220 440 220 {lab=#net3}
N 440 280 440 300 {lab=vss}
C {devices/vsource.sym} -960 -590 0 0 {name=vsupply value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -960 -640 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -960 -540 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -720 -590 0 0 {name=vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -720 -640 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/gnd.sym} -720 -540 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} -600 -590 0 0 {name=vphi1 value="pulse(0 \{vdd\} \{gap\} \{edge\} \{edge\} \{phase - 2 * edge\} \{period\} \{cycles\})" savecurrent=false}
C {devices/vsource.sym} -600 -510 0 0 {name=vautozero value="pulse(0 \{vdd\} \{row\} \{edge\} \{edge\} \{autozero - 2 * edge\} \{2 * stop\} 1)" savecurrent=false}
C {devices/lab_pin.sym} -600 -640 0 0 {name=l7 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -600 -460 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/vcvs.sym} -520 -570 0 0 {name=ephi1_b value=1}
C {devices/lab_pin.sym} -520 -600 0 1 {name=l9 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -520 -540 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -560 -590 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -560 -550 0 0 {name=l12 sig_type=std_logic lab=phi1}
C {devices/vsource.sym} -400 -590 0 0 {name=vphi2 value="pulse(0 \{vdd\} \{2 * gap + phase\} \{edge\} \{edge\} \{phase - 2 * edge\} \{period\} \{cycles\})" savecurrent=false}
C {devices/vsource.sym} -400 -510 0 0 {name=vamplify value="pulse(0 \{vdd\} \{amplify_start\} \{edge\} \{edge\} \{amplify\} \{2 * stop\} 1)" savecurrent=false}
C {devices/lab_pin.sym} -400 -640 0 0 {name=l13 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} -400 -460 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/vcvs.sym} -320 -570 0 0 {name=ephi2_b value=1}
C {devices/lab_pin.sym} -320 -600 0 1 {name=l15 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} -320 -540 0 1 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -360 -590 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -360 -550 0 0 {name=l18 sig_type=std_logic lab=phi2}
C {devices/vsource.sym} -200 -590 0 0 {name=vphi_az value="pulse(\{vdd\} 0 \{row + autozero - edge\} \{edge\} \{edge\} \{2 * stop\} \{4 * stop\} 1)" savecurrent=false}
C {devices/lab_pin.sym} -200 -640 0 0 {name=l19 sig_type=std_logic lab=phi_az}
C {devices/lab_pin.sym} -200 -540 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/vcvs.sym} -120 -570 0 0 {name=ephi_az_b value=1}
C {devices/lab_pin.sym} -120 -600 0 1 {name=l21 sig_type=std_logic lab=phi_az_b}
C {devices/lab_pin.sym} -120 -540 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -160 -590 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 -550 0 0 {name=l24 sig_type=std_logic lab=phi_az}
C {devices/vsource.sym} 80 -590 0 0 {name=vrefn value=\{line\} savecurrent=false}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l25 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/vsource.sym} 200 -590 0 0 {name=vcolp value=\{line\} savecurrent=false}
C {devices/lab_pin.sym} 200 -640 0 0 {name=l27 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 200 -540 0 0 {name=l28 sig_type=std_logic lab=vss}
C {cgm_bias.sym} -700 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -700 -140 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -700 140 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 -60 0 1 {name=l31 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -580 -40 0 1 {name=l32 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -580 -20 0 1 {name=l33 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -580 0 0 1 {name=l34 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -580 20 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -580 40 0 1 {name=l36 sig_type=std_logic lab=vbcm}
C {cds_column.sym} 0 0 0 0 {name=xcolumn}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -160 0 0 {name=l38 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -80 -180 0 0 {name=l39 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l40 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} -40 -220 0 0 {name=l41 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 60 -160 0 1 {name=l42 sig_type=std_logic lab=phi_az}
C {devices/lab_pin.sym} 80 -180 0 1 {name=l43 sig_type=std_logic lab=phi_az_b}
C {devices/lab_pin.sym} -100 220 0 0 {name=l44 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -80 200 0 0 {name=l45 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -60 180 0 0 {name=l46 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -40 160 0 0 {name=l47 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -20 160 0 1 {name=l48 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 180 0 1 {name=l49 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 60 160 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l51 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} -180 -40 0 0 {name=l52 sig_type=std_logic lab=refn}
C {devices/noconn.sym} -160 40 0 0 {name=l53}
C {devices/noconn.sym} -160 80 0 0 {name=l54}
C {devices/capa.sym} 440 -50 0 0 {name=cloadp m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 440 -80 0 1 {name=l55 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 0 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 -10 0 0 {name=cloadn m=1 value=\{load\} footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 -40 0 1 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 40 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 140 0 1 {name=l59 sig_type=std_logic lab=cmfb}
C {devices/res.sym} 300 170 0 0 {name=rservo value=1T footprint=1206 device=resistor m=1}
C {devices/bsource.sym} 440 250 0 0 {name=bservo VAR=V FUNC="max(-\{servo_swing\}, min(\{servo_swing\}, v(vbcm) + \{servo_gain\} * ((v(outp) + v(outn)) / 2 - v(vcm))))" m=1}
C {devices/lab_pin.sym} 440 300 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -1000 380 0 0 {name=control only_toplevel=false value="
.param load = 500f
.param cycles = 10
.param phase = 200n
.param gap = 10n
.param edge = 1n
.param autozero = 1u
.param amplify = 2.5u
.param line = 1
.param largest_step = 10n
.param servo_gain = 1000
.param servo_swing = 100
.param period = \{2 * (gap + phase)\}
.param row = \{cycles * period + gap\}
.param amplify_start = \{row + autozero + gap\}
.param stop = \{amplify_start + amplify\}
.csparam amplify_start = \{amplify_start\}
.csparam stop = \{stop\}
.csparam largest_step = \{largest_step\}
* The junctions of the switches on cmfb would each carry the default gmin of 1e-12 S, which outweighs the servo's 1 Tohm.
.option itl1=500 itl4=100 gmin=1e-15
.nodeset v(xbias.nb)=0.65 v(xbias.pb)=\{vdd - 1.1\} v(xbias.rbf)=\{vdd - 0.3\} v(xbias.rbs)=0.25 v(xbias.rbt)=0.2 v(vbcm)=0.6 v(cmfb)=0.6

.control
set num_threads=1

* ONE ROW
tran 1n $&stop 0 $&largest_step

* STATE OF THE ROW
let common = (v(outp) + v(outn)) / 2 - v(vcm)
let difference = v(outp) - v(outn)
meas tran start find common at=$&amplify_start
let cm_start_mv = start * 1000
print cm_start_mv

* OFFSET
* With no signal on the lines, the difference left at the end of amplify is the offset times the gain of 4.
meas tran final find difference at=$&stop
let vos_mv = final / 4 * 1000

* A row that starts amplify with its outputs more than 30 mV off vcm prints no offset, so it fails.
if abs(cm_start_mv) <= 30
  print vos_mv
else
  echo offset: the output common mode starts amplify off vcm, so no offset is printed
end
.endc
"}
