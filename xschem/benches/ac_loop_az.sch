v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ac_loop_az: loop gain of cds_column in autozero, through Cf and the autozero gates, broken at fbp and fbn by a Middlebrook probe in each half} -1000 -900 0 0 0.6 0.6 {}
T {Records typed out by xschem/draw_ac_loop.py} -1000 -840 0 0 0.25 0.25 {}
T {SUPPLY} -1000 -780 0 0 0.4 0.4 {}
T {CLOCKS (autozero state)} -740 -780 0 0 0.4 0.4 {}
T {LINES (colp and refn held at vcm)} -80 -780 0 0 0.4 0.4 {}
T {BIAS} -1000 -300 0 0 0.4 0.4 {}
T {COLUMN} -480 -300 0 0 0.4 0.4 {}
T {COMMON-MODE SERVO (1 Tohm into cmfb)} -300 300 0 0 0.4 0.4 {}
T {LOADS AND PROBES (driven in antiphase)} 0 -300 0 0 0.4 0.4 {}
T {a voltage run, then a current run; the control combines them} 0 -260 0 0 0.25 0.25 {}
N -960 -720 -960 -700 {lab=vdd}
N -960 -640 -960 -620 {lab=vss}
N -860 -720 -860 -700 {lab=vss}
N -860 -640 -860 -620 {lab=GND}
N -700 -720 -700 -700 {lab=phi1}
N -700 -640 -700 -620 {lab=vss}
N -600 -720 -600 -700 {lab=phi1_b}
N -600 -640 -600 -620 {lab=vss}
N -500 -720 -500 -700 {lab=phi2}
N -500 -640 -500 -620 {lab=vss}
N -400 -720 -400 -700 {lab=phi2_b}
N -400 -640 -400 -620 {lab=vss}
N -300 -720 -300 -700 {lab=phi_az}
N -300 -640 -300 -620 {lab=vss}
N -200 -720 -200 -700 {lab=phi_az_b}
N -200 -640 -200 -620 {lab=vss}
N 0 -720 0 -700 {lab=colp}
N 0 -640 0 -620 {lab=vss}
N -60 -690 -40 -690 {lab=vcm}
N -60 -650 -40 -650 {lab=vss}
N 160 -720 160 -700 {lab=refn}
N 160 -640 160 -620 {lab=vss}
N 100 -690 120 -690 {lab=vcm}
N 100 -650 120 -650 {lab=vss}
N -800 -140 -800 -120 {lab=vdd}
N -800 120 -800 140 {lab=vss}
N -700 -60 -680 -60 {lab=vbn}
N -700 -40 -680 -40 {lab=vbp}
N -700 -20 -680 -20 {lab=vcp}
N -700 0 -680 0 {lab=vcn}
N -700 20 -680 20 {lab=vcm}
N -700 40 -680 40 {lab=vbcm}
N -460 -80 -500 -80 {lab=colp}
N -460 -40 -500 -40 {lab=refn}
N -460 40 -500 40 {lab=sump}
N -460 80 -500 80 {lab=sumn}
N -140 -80 -100 -80 {lab=outp}
N -140 -40 -100 -40 {lab=outn}
N -140 0 -100 0 {lab=cmfb}
N -140 40 -100 40 {lab=fbp}
N -140 80 -100 80 {lab=fbn}
N -400 -140 -400 -160 {lab=phi1}
N -380 -140 -380 -180 {lab=phi1_b}
N -360 -140 -360 -200 {lab=phi2}
N -340 -140 -340 -220 {lab=phi2_b}
N -300 -140 -300 -160 {lab=vdd}
N -240 -140 -240 -180 {lab=phi_az}
N -220 -140 -220 -160 {lab=phi_az_b}
N -400 140 -400 160 {lab=vbn}
N -380 140 -380 180 {lab=vbp}
N -360 140 -360 200 {lab=vcp}
N -340 140 -340 220 {lab=vcn}
N -320 140 -320 240 {lab=vcm}
N -300 140 -300 180 {lab=vbcm}
N -240 140 -240 160 {lab=vss}
N -260 450 -260 420 {lab=#net2}
N -260 420 -160 420 {lab=#net2}
N -160 480 -160 500 {lab=cfil}
N -160 500 -60 500 {lab=cfil}
N -260 510 -260 530 {lab=vss}
N -60 560 -60 580 {lab=vss}
N 100 430 100 450 {lab=#net3}
N 100 370 100 350 {lab=cmfb}
N 100 510 100 530 {lab=vss}
N 60 -200 60 -180 {lab=outp}
N 60 -200 160 -200 {lab=outp}
N 160 -200 160 -180 {lab=outp}
N 60 -120 60 -100 {lab=vss}
N 160 -120 160 -80 {lab=fbp}
N 160 -80 260 -80 {lab=fbp}
N 160 -80 160 -60 {lab=fbp}
N 260 -20 260 0 {lab=vss}
N 360 -200 360 -180 {lab=outn}
N 360 -200 460 -200 {lab=outn}
N 460 -200 460 -180 {lab=outn}
N 360 -120 360 -100 {lab=vss}
N 460 -120 460 -80 {lab=fbn}
N 460 -80 560 -80 {lab=fbn}
N 460 -80 460 -60 {lab=fbn}
N 560 -20 560 0 {lab=vss}
C {devices/vsource.sym} -960 -670 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -960 -720 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -960 -620 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -860 -670 0 0 {name=vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -860 -720 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/gnd.sym} -860 -620 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -700 -670 0 0 {name=vphi1 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -700 -720 0 0 {name=l5 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -700 -620 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -600 -670 0 0 {name=vphi1_b value=0 savecurrent=false}
C {devices/lab_pin.sym} -600 -720 0 0 {name=l7 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -600 -620 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -500 -670 0 0 {name=vphi2 value=0 savecurrent=false}
C {devices/lab_pin.sym} -500 -720 0 0 {name=l9 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} -500 -620 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -400 -670 0 0 {name=vphi2_b value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -400 -720 0 0 {name=l11 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} -400 -620 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -300 -670 0 0 {name=vphi_az value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -300 -720 0 0 {name=l13 sig_type=std_logic lab=phi_az}
C {devices/lab_pin.sym} -300 -620 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -200 -670 0 0 {name=vphi_az_b value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 -720 0 0 {name=l15 sig_type=std_logic lab=phi_az_b}
C {devices/lab_pin.sym} -200 -620 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/vcvs.sym} 0 -670 0 0 {name=ecolp value=1}
C {devices/lab_pin.sym} 0 -720 0 0 {name=l17 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} 0 -620 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 -690 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -60 -650 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/vcvs.sym} 160 -670 0 0 {name=erefn value=1}
C {devices/lab_pin.sym} 160 -720 0 0 {name=l21 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 160 -620 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -690 0 0 {name=l23 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 100 -650 0 0 {name=l24 sig_type=std_logic lab=vss}
C {cgm_bias.sym} -800 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -800 -140 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -800 140 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 -60 0 1 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -680 -40 0 1 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -680 -20 0 1 {name=l29 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -680 0 0 1 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -680 20 0 1 {name=l31 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -680 40 0 1 {name=l32 sig_type=std_logic lab=vbcm}
C {cds_column.sym} -300 0 0 0 {name=xcol}
C {devices/lab_pin.sym} -500 -80 0 0 {name=l33 sig_type=std_logic lab=colp}
C {devices/lab_pin.sym} -500 -40 0 0 {name=l34 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} -500 40 0 0 {name=l35 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} -500 80 0 0 {name=l36 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} -100 -80 0 1 {name=l37 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -100 -40 0 1 {name=l38 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -100 0 0 1 {name=l39 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} -100 40 0 1 {name=l40 sig_type=std_logic lab=fbp}
C {devices/lab_pin.sym} -100 80 0 1 {name=l41 sig_type=std_logic lab=fbn}
C {devices/lab_pin.sym} -400 -160 0 0 {name=l42 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -380 -180 0 0 {name=l43 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -360 -200 0 0 {name=l44 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} -340 -220 0 0 {name=l45 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} -300 -160 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 -180 0 1 {name=l47 sig_type=std_logic lab=phi_az}
C {devices/lab_pin.sym} -220 -160 0 1 {name=l48 sig_type=std_logic lab=phi_az_b}
C {devices/lab_pin.sym} -400 160 0 0 {name=l49 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -380 180 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -360 200 0 0 {name=l51 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -340 220 0 0 {name=l52 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -320 240 0 0 {name=l53 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -300 180 0 1 {name=l54 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} -240 160 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/bsource.sym} -260 480 0 0 {name=bcme VAR=V FUNC="(v(outp) + v(outn)) / 2 - v(vcm)" m=1}
C {devices/res.sym} -160 450 0 0 {name=rcme value=1T footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -160 500 0 0 {name=l56 sig_type=std_logic lab=cfil}
C {devices/capa.sym} -60 530 0 0 {name=ccme m=1 value=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -260 530 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -60 580 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/bsource.sym} 100 480 0 0 {name=bcm VAR=V FUNC="max(-100, min(100, v(vbcm) + 1000 * v(cfil)))" m=1}
C {devices/res.sym} 100 400 0 0 {name=rcm value=1T footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 100 350 0 0 {name=l59 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 100 530 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/capa.sym} 60 -150 0 0 {name=clp m=1 value=500f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l61 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/vsource.sym} 160 -150 2 0 {name=vprobe_p value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l63 sig_type=std_logic lab=fbp}
C {devices/isource.sym} 260 -50 2 0 {name=iprobe_p value="dc 0 ac 0"}
C {devices/lab_pin.sym} 260 0 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 -150 0 0 {name=cln m=1 value=500f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 -200 0 0 {name=l65 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/vsource.sym} 460 -150 2 0 {name=vprobe_n value="dc 0 ac 1 180" savecurrent=false}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l67 sig_type=std_logic lab=fbn}
C {devices/isource.sym} 560 -50 2 0 {name=iprobe_n value="dc 0 ac 0 180"}
C {devices/lab_pin.sym} 560 0 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -1000 700 0 0 {name=control only_toplevel=false value="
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

  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac loop_gain_db find loop_db at=1
  meas ac loop_ugf_hz when loop_db=0
  meas ac loop_deg_at_ugf find loop_deg at=$&loop_ugf_hz
  let pm_deg = 180 + loop_deg_at_ugf
  print pm_deg
else
  echo ac_loop_az: the operating point is off its servos, so no loop figure is printed
end
.endc
"}
