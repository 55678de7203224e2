v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SUPPLY} -1000 -800 0 0 0.4 0.4 {}
T {CLOCKS (amplify state)} -720 -800 0 0 0.4 0.4 {}
T {AC INPUT} -240 -800 0 0 0.4 0.4 {}
T {BIAS} -1000 -300 0 0 0.4 0.4 {}
T {CORE AT REST} -240 -300 0 0 0.4 0.4 {}
T {INPUT SERVO} -240 200 0 0 0.4 0.4 {}
T {COMMON-MODE SERVO (1 Tohm into cmfb)} 600 200 0 0 0.4 0.4 {}
T {CORE SPREAD (outp 0.25 V above vcm, outn 0.25 V below)} 2060 -300 0 0 0.4 0.4 {}
T {INPUT SERVO} 2060 200 0 0 0.4 0.4 {}
T {COMMON-MODE SERVO (1 Tohm into cmfb)} 2900 200 0 0 0.4 0.4 {}
N -960 -720 -960 -700 {lab=vdd}
N -960 -640 -960 -620 {lab=vss}
N -860 -720 -860 -700 {lab=vss}
N -860 -640 -860 -620 {lab=GND}
N -680 -720 -680 -700 {lab=phi1}
N -680 -640 -680 -620 {lab=vss}
N -580 -720 -580 -700 {lab=phi1_b}
N -580 -640 -580 -620 {lab=vss}
N -480 -720 -480 -700 {lab=phi2}
N -480 -640 -480 -620 {lab=vss}
N -380 -720 -380 -700 {lab=phi2_b}
N -380 -640 -380 -620 {lab=vss}
N -200 -720 -200 -700 {lab=acin}
N -200 -640 -200 -620 {lab=vss}
N -800 -140 -800 -120 {lab=vdd}
N -800 120 -800 140 {lab=vss}
N -700 -60 -680 -60 {lab=vbn}
N -700 -40 -680 -40 {lab=vbp}
N -700 -20 -680 -20 {lab=vcp}
N -700 0 -680 0 {lab=vcn}
N -700 20 -680 20 {lab=vcm}
N -700 40 -680 40 {lab=vbcm}
N -240 -40 80 -40 {lab=#net1}
N -240 80 50 80 {lab=#net2}
N 50 80 50 40 {lab=#net2}
N 50 40 80 40 {lab=#net2}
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
N 320 -40 560 -40 {lab=outp_rest}
N 560 -40 660 -40 {lab=outp_rest}
N 320 40 620 40 {lab=outn_rest}
N 620 40 720 40 {lab=outn_rest}
N 320 0 380 0 {lab=cmfb_rest}
N -240 300 -240 280 {lab=#net3}
N -240 280 180 280 {lab=#net3}
N 180 340 360 340 {lab=dfil_rest}
N 360 340 440 340 {lab=dfil_rest}
N 600 300 600 280 {lab=#net4}
N 600 280 940 280 {lab=#net4}
N 940 340 1120 340 {lab=cfil_rest}
N 1120 340 1200 340 {lab=cfil_rest}
N 1400 300 1400 280 {lab=#net5}
N 1400 280 1760 280 {lab=#net5}
N 2060 -40 2380 -40 {lab=#net6}
N 2060 80 2350 80 {lab=#net7}
N 2350 80 2350 40 {lab=#net7}
N 2350 40 2380 40 {lab=#net7}
N 2500 -120 2500 -100 {lab=vdd}
N 2440 -120 2440 -100 {lab=phi1}
N 2460 -140 2460 -100 {lab=phi1_b}
N 2540 -120 2540 -100 {lab=phi2}
N 2560 -140 2560 -100 {lab=phi2_b}
N 2440 100 2440 180 {lab=vbn}
N 2460 100 2460 160 {lab=vbp}
N 2480 100 2480 140 {lab=vcp}
N 2500 100 2500 120 {lab=vcn}
N 2520 100 2520 120 {lab=vcm}
N 2540 100 2540 140 {lab=vbcm}
N 2560 100 2560 160 {lab=vss}
N 2620 -40 2860 -40 {lab=outp_spread}
N 2860 -40 2960 -40 {lab=outp_spread}
N 2620 40 2920 40 {lab=outn_spread}
N 2920 40 3020 40 {lab=outn_spread}
N 2620 0 2680 0 {lab=cmfb_spread}
N 2060 300 2060 280 {lab=#net8}
N 2060 280 2480 280 {lab=#net8}
N 2480 340 2660 340 {lab=dfil_spread}
N 2660 340 2740 340 {lab=dfil_spread}
N 2900 300 2900 280 {lab=#net9}
N 2900 280 3240 280 {lab=#net9}
N 3240 340 3420 340 {lab=cfil_spread}
N 3420 340 3500 340 {lab=cfil_spread}
N 3700 300 3700 280 {lab=#net10}
N 3700 280 4060 280 {lab=#net10}
C {devices/vsource.sym} -960 -670 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -960 -720 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -960 -620 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -860 -670 0 0 {name=vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -860 -720 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/gnd.sym} -860 -620 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} -680 -670 0 0 {name=vphi1 value=0 savecurrent=false}
C {devices/lab_pin.sym} -680 -720 0 0 {name=l5 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} -680 -620 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -580 -670 0 0 {name=vphi1_b value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -580 -720 0 0 {name=l7 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} -580 -620 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -480 -670 0 0 {name=vphi2 value=\{vdd\} savecurrent=false}
C {devices/lab_pin.sym} -480 -720 0 0 {name=l9 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} -480 -620 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -380 -670 0 0 {name=vphi2_b value=0 savecurrent=false}
C {devices/lab_pin.sym} -380 -720 0 0 {name=l11 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} -380 -620 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -200 -670 0 0 {name=vac value="0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} -200 -720 0 0 {name=l13 sig_type=std_logic lab=acin}
C {devices/lab_pin.sym} -200 -620 0 0 {name=l14 sig_type=std_logic lab=vss}
C {cgm_bias.sym} -800 0 0 0 {name=xbias}
C {devices/lab_pin.sym} -800 -140 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -800 140 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -680 -60 0 1 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -680 -40 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -680 -20 0 1 {name=l19 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} -680 0 0 1 {name=l20 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -680 20 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -680 40 0 1 {name=l22 sig_type=std_logic lab=vbcm}
C {fc_ota.sym} 200 0 0 0 {name=xrest}
C {devices/bsource.sym} -240 -10 0 0 {name=binp_rest VAR=V FUNC="v(vcm) - 0.5 * v(dfil_rest) + 0.5 * v(acin)" m=1}
C {devices/lab_pin.sym} -240 20 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/bsource.sym} -240 110 0 0 {name=binn_rest VAR=V FUNC="v(vcm) + 0.5 * v(dfil_rest) - 0.5 * v(acin)" m=1}
C {devices/lab_pin.sym} -240 140 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -120 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -120 0 0 {name=l26 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 160 -140 0 0 {name=l27 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l28 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 260 -140 0 1 {name=l29 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 140 180 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 160 160 0 0 {name=l31 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 180 140 0 0 {name=l32 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 200 120 0 0 {name=l33 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 220 120 0 1 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 240 140 0 1 {name=l35 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 260 160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 -10 0 0 {name=clp_rest m=1 value=500f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 20 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/capa.sym} 620 70 0 0 {name=cln_rest m=1 value=500f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 620 100 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -40 0 1 {name=l39 sig_type=std_logic lab=outp_rest}
C {devices/lab_pin.sym} 720 40 0 1 {name=l40 sig_type=std_logic lab=outn_rest}
C {devices/lab_pin.sym} 380 0 0 1 {name=l41 sig_type=std_logic lab=cmfb_rest}
C {devices/bsource.sym} -240 330 0 0 {name=bdiff_rest VAR=V FUNC="max(-0.5, min(0.5, 10 * (v(outp_rest) - v(outn_rest))))" m=1}
C {devices/lab_pin.sym} -240 360 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/res.sym} 180 310 0 0 {name=rdiff_rest value=1T footprint=1206 device=resistor m=1}
C {devices/capa.sym} 360 370 0 0 {name=cdiff_rest m=1 value=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 360 400 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 340 0 1 {name=l44 sig_type=std_logic lab=dfil_rest}
C {devices/bsource.sym} 600 330 0 0 {name=bcme_rest VAR=V FUNC="(v(outp_rest) + v(outn_rest)) / 2 - v(vcm)" m=1}
C {devices/lab_pin.sym} 600 360 0 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/res.sym} 940 310 0 0 {name=rcme_rest value=1T footprint=1206 device=resistor m=1}
C {devices/capa.sym} 1120 370 0 0 {name=ccme_rest m=1 value=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 340 0 1 {name=l47 sig_type=std_logic lab=cfil_rest}
C {devices/bsource.sym} 1400 330 0 0 {name=bcm_rest VAR=V FUNC="max(-1000, min(1000, v(vbcm) + 1e6 * v(cfil_rest)))" m=1}
C {devices/lab_pin.sym} 1400 360 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/res.sym} 1760 310 0 0 {name=rcm_rest value=1T footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 1760 340 0 1 {name=l49 sig_type=std_logic lab=cmfb_rest}
C {fc_ota.sym} 2500 0 0 0 {name=xspread}
C {devices/bsource.sym} 2060 -10 0 0 {name=binp_spread VAR=V FUNC="v(vcm) - 0.5 * v(dfil_spread) + 0.5 * v(acin)" m=1}
C {devices/lab_pin.sym} 2060 20 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/bsource.sym} 2060 110 0 0 {name=binn_spread VAR=V FUNC="v(vcm) + 0.5 * v(dfil_spread) - 0.5 * v(acin)" m=1}
C {devices/lab_pin.sym} 2060 140 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 -120 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2440 -120 0 0 {name=l53 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 2460 -140 0 0 {name=l54 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 2540 -120 0 1 {name=l55 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 2560 -140 0 1 {name=l56 sig_type=std_logic lab=phi2_b}
C {devices/lab_pin.sym} 2440 180 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2460 160 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2480 140 0 0 {name=l59 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2500 120 0 0 {name=l60 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2520 120 0 1 {name=l61 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2540 140 0 1 {name=l62 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 2560 160 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2860 -10 0 0 {name=clp_spread m=1 value=500f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2860 20 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2920 70 0 0 {name=cln_spread m=1 value=500f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2920 100 0 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2960 -40 0 1 {name=l66 sig_type=std_logic lab=outp_spread}
C {devices/lab_pin.sym} 3020 40 0 1 {name=l67 sig_type=std_logic lab=outn_spread}
C {devices/lab_pin.sym} 2680 0 0 1 {name=l68 sig_type=std_logic lab=cmfb_spread}
C {devices/bsource.sym} 2060 330 0 0 {name=bdiff_spread VAR=V FUNC="max(-0.5, min(0.5, 10 * (v(outp_spread) - v(outn_spread) - 0.5)))" m=1}
C {devices/lab_pin.sym} 2060 360 0 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/res.sym} 2480 310 0 0 {name=rdiff_spread value=1T footprint=1206 device=resistor m=1}
C {devices/capa.sym} 2660 370 0 0 {name=cdiff_spread m=1 value=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2660 400 0 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 340 0 1 {name=l71 sig_type=std_logic lab=dfil_spread}
C {devices/bsource.sym} 2900 330 0 0 {name=bcme_spread VAR=V FUNC="(v(outp_spread) + v(outn_spread)) / 2 - v(vcm)" m=1}
C {devices/lab_pin.sym} 2900 360 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/res.sym} 3240 310 0 0 {name=rcme_spread value=1T footprint=1206 device=resistor m=1}
C {devices/capa.sym} 3420 370 0 0 {name=ccme_spread m=1 value=1 footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3420 400 0 0 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 340 0 1 {name=l74 sig_type=std_logic lab=cfil_spread}
C {devices/bsource.sym} 3700 330 0 0 {name=bcm_spread VAR=V FUNC="max(-1000, min(1000, v(vbcm) + 1e6 * v(cfil_spread)))" m=1}
C {devices/lab_pin.sym} 3700 360 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/res.sym} 4060 310 0 0 {name=rcm_spread value=1T footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} 4060 340 0 1 {name=l76 sig_type=std_logic lab=cmfb_spread}
C {devices/code_shown.sym} -1000 520 0 0 {name=control only_toplevel=false value="
.option gmin=1e-15 itl1=500

* COMMON-MODE SERVO
* At 125 C the drain junctions on cmfb leak about 36 pA, which 1 Tohm carries only with 36 V across it. The
* servo therefore has a gain of 1e6 and may swing to 1 kV, so the outputs stay within 0.04 mV of vcm.

* STARTING GUESSES
* Fitted over the 30 corners on the schematic netlist. Without them the operating point falls back to gmin
* stepping, about 2,500 iterations and a minute of CPU on two extracted cores. The control block copies the
* run's temperature into celsius.
.param celsius = 27
.param fold = \{vdd - 0.18 - 0.44m * (celsius - 27)\}
.param sink = \{0.59 - 0.66m * (celsius - 27)\}
.param source = \{0.145 + 0.37m * (celsius - 27)\}
.param tail = \{0.21 + 0.56m * (celsius - 27)\}
.param common = 0.81
.nodeset v(vbn)=\{0.71 - 0.36m * (celsius - 27)\} v(vbp)=\{vdd - 1.07 + 1.5m * (celsius - 27)\}
.nodeset v(vcp)=\{vdd - 1.3 + 0.92m * (celsius - 27)\} v(vcn)=\{0.8 - 0.13m * (celsius - 27)\}
.nodeset v(vcm)=\{common\} v(vbcm)=\{sink\}
.nodeset v(xbias.nb)=\{0.655 - 0.49m * (celsius - 27)\} v(xbias.pb)=\{vdd - 1.13 + 1.36m * (celsius - 27)\}
.nodeset v(xbias.rs)=\{0.06 + 0.16m * (celsius - 27)\} v(xbias.sx)=0.01 v(xbias.rtail)=\{tail\} v(xbias.vcmx)=\{tail\}
.nodeset v(xbias.rfold)=\{fold\} v(xbias.rbf)=\{fold\} v(xbias.rbs)=\{source\} v(xbias.rbt)=\{tail\}
.nodeset v(outp_rest)=\{common\} v(outn_rest)=\{common\} v(cmfb_rest)=\{sink\}
.nodeset v(xrest.fn)=\{fold\} v(xrest.fp)=\{fold\} v(xrest.sn)=\{source\} v(xrest.sp)=\{source\} v(xrest.tail)=\{tail\}
.nodeset v(xrest.rtp)=\{common\} v(xrest.rtn)=\{common\} v(xrest.rbp)=\{sink\} v(xrest.rbn)=\{sink\}
.nodeset v(outp_spread)=\{common + 0.25\} v(outn_spread)=\{common - 0.25\} v(cmfb_spread)=\{sink\}
.nodeset v(xspread.fn)=\{fold\} v(xspread.fp)=\{fold\} v(xspread.sn)=\{source\} v(xspread.sp)=\{source\}
.nodeset v(xspread.tail)=\{tail\} v(xspread.rtp)=\{common + 0.25\} v(xspread.rtn)=\{common - 0.25\}
.nodeset v(xspread.rbp)=\{sink\} v(xspread.rbn)=\{sink\}

.control
alterparam celsius = $temp
reset
op

* SERVOS
let error = vector(4)
let error[0] = v(outp_rest) - v(outn_rest)
let error[1] = v(outp_spread) - v(outn_spread) - 0.5
let error[2] = (v(outp_rest) + v(outn_rest)) / 2 - v(vcm)
let error[3] = (v(outp_spread) + v(outn_spread)) / 2 - v(vcm)
let servo_mv = vecmax(abs(error)) * 1000
print servo_mv
let sink = vector(2)
let sink[0] = v(cmfb_rest)
let sink[1] = v(cmfb_spread)
let supply = v(vdd)

* GAIN AND UGF
* A run whose servos missed by more than 1 mV, or whose cmfb left the rails, prints no gain and fails.
if servo_mv <= 1 & vecmin(sink) > 0 & vecmax(sink) < supply
  ac dec 10 1 1g
  let rest = db(v(outp_rest) - v(outn_rest))
  let spread = db(v(outp_spread) - v(outn_spread))
  meas ac gain_rest_db find rest at=1
  meas ac gain_spread_db find spread at=1
  meas ac ugf_hz when rest=0
  let gain_db = gain_rest_db
  if gain_spread_db < gain_db
    let gain_db = gain_spread_db
  end
  print gain_db
else
  echo ac_open: a servo missed its target or cmfb left the rails, so no gain is printed
end
.endc
"}
