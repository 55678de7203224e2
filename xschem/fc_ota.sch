v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 340 -620 420 -620 {lab=vdd}
N 420 -620 980 -620 {lab=vdd}
N 420 -620 420 -590 {lab=vdd}
N 980 -620 980 -590 {lab=vdd}
N 420 -530 420 -500 {lab=fn}
N 420 -500 420 -470 {lab=fn}
N 420 -500 620 -500 {lab=fn}
N 620 -500 620 -330 {lab=fn}
N 980 -530 980 -500 {lab=fp}
N 980 -500 980 -470 {lab=fp}
N 780 -500 980 -500 {lab=fp}
N 780 -500 780 -330 {lab=fp}
N 420 -410 420 -340 {lab=outn}
N 420 -340 420 -270 {lab=outn}
N 980 -410 980 -340 {lab=outp}
N 980 -340 980 -270 {lab=outp}
N 420 -210 420 -150 {lab=sn}
N 980 -210 980 -150 {lab=sp}
N 620 -270 700 -270 {lab=tail}
N 700 -270 780 -270 {lab=tail}
N 700 -270 700 -150 {lab=tail}
N 340 -60 420 -60 {lab=vss}
N 420 -60 700 -60 {lab=vss}
N 700 -60 980 -60 {lab=vss}
N 420 -90 420 -60 {lab=vss}
N 700 -90 700 -60 {lab=vss}
N 980 -90 980 -60 {lab=vss}
N 420 -560 450 -560 {lab=vdd}
N 420 -440 450 -440 {lab=vdd}
N 420 -240 450 -240 {lab=vss}
N 420 -120 450 -120 {lab=vss}
N 950 -560 980 -560 {lab=vdd}
N 950 -440 980 -440 {lab=vdd}
N 950 -240 980 -240 {lab=vss}
N 950 -120 980 -120 {lab=vss}
N 620 -300 650 -300 {lab=vss}
N 750 -300 780 -300 {lab=vss}
N 700 -120 730 -120 {lab=vss}
C {devices/ipin.sym} 100 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 100 -570 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 100 -530 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 100 -500 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 100 -460 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 100 -430 0 1 {name=p6 lab=vss}
C {devices/ipin.sym} 100 -390 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} 100 -360 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} 100 -330 0 0 {name=p9 lab=vcp}
C {devices/ipin.sym} 100 -300 0 0 {name=p10 lab=vcn}
C {devices/iopin.sym} 100 -260 0 1 {name=p11 lab=cmfb}
C {sky130_fd_pr/nfet_01v8.sym} 680 -120 0 0 {name=M0
W=4
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=M1
W=32
L=0.7
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 1 {name=M2
W=32
L=0.7
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=M3
W=52
L=1.5
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 1 {name=M4
W=52
L=1.5
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -440 0 0 {name=M5
W=32
L=1.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -440 0 1 {name=M6
W=32
L=1.5
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 0 {name=M7
W=20
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 1 {name=M8
W=20
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=M9
W=36
L=2
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 1 {name=M10
W=36
L=2
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -620 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -60 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -560 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 -440 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 450 -240 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 450 -120 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 -560 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 950 -440 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 950 -240 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 950 -120 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 650 -300 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 750 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 730 -120 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l15 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l16 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l17 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1020 -560 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -440 0 1 {name=l19 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l20 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l21 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 660 -120 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -340 0 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_wire.sym} 520 -500 0 0 {name=l27 sig_type=std_logic lab=fn}
C {devices/lab_wire.sym} 880 -500 0 0 {name=l28 sig_type=std_logic lab=fp}
C {devices/lab_wire.sym} 420 -180 3 0 {name=l29 sig_type=std_logic lab=sn}
C {devices/lab_wire.sym} 980 -180 3 0 {name=l30 sig_type=std_logic lab=sp}
C {devices/lab_wire.sym} 700 -210 3 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l101 sig_type=std_logic lab=outp}
N 1240 -600 1280 -600 {lab=outp}
N 1280 -600 1420 -600 {lab=outp}
N 1280 -600 1280 -450 {lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 -420 2 0 {name=CCP model=cap_mim_m3_1 W=4.25 L=4.25 MF=1 spiceprefix=X}
N 1280 -390 1280 -240 {lab=cmfb}
N 1240 -240 1280 -240 {lab=cmfb}
N 1280 -240 1420 -240 {lab=cmfb}
C {devices/lab_pin.sym} 1240 -240 0 0 {name=l102 sig_type=std_logic lab=cmfb}
N 1420 -600 1420 -570 {lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -540 0 0 {name=M11
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -540 0 0 {name=M12
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 -570 1620 -570 {lab=outp}
N 1420 -510 1620 -510 {lab=rtp}
N 1420 -540 1450 -540 {lab=vss}
C {devices/lab_pin.sym} 1450 -540 0 1 {name=l103 sig_type=std_logic lab=vss}
N 1620 -540 1650 -540 {lab=vdd}
C {devices/lab_pin.sym} 1650 -540 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l105 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1580 -540 0 0 {name=l106 sig_type=std_logic lab=phi2_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=M15
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -300 0 0 {name=M16
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 -330 1620 -330 {lab=rbp}
N 1420 -270 1620 -270 {lab=cmfb}
N 1420 -300 1450 -300 {lab=vss}
C {devices/lab_pin.sym} 1450 -300 0 1 {name=l107 sig_type=std_logic lab=vss}
N 1620 -300 1650 -300 {lab=vdd}
C {devices/lab_pin.sym} 1650 -300 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l109 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l110 sig_type=std_logic lab=phi2_b}
N 1420 -270 1420 -240 {lab=cmfb}
C {devices/lab_pin.sym} 1820 -600 0 1 {name=l111 sig_type=std_logic lab=vcm}
N 1820 -600 1820 -570 {lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -540 0 0 {name=M13
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -540 0 0 {name=M14
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1820 -570 2020 -570 {lab=vcm}
N 1820 -510 2020 -510 {lab=rtp}
N 1820 -540 1850 -540 {lab=vss}
C {devices/lab_pin.sym} 1850 -540 0 1 {name=l112 sig_type=std_logic lab=vss}
N 2020 -540 2050 -540 {lab=vdd}
C {devices/lab_pin.sym} 2050 -540 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -540 0 0 {name=l114 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1980 -540 0 0 {name=l115 sig_type=std_logic lab=phi1_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -300 0 0 {name=M17
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=M18
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1820 -330 2020 -330 {lab=rbp}
N 1820 -270 2020 -270 {lab=vbcm}
N 1820 -300 1850 -300 {lab=vss}
C {devices/lab_pin.sym} 1850 -300 0 1 {name=l116 sig_type=std_logic lab=vss}
N 2020 -300 2050 -300 {lab=vdd}
C {devices/lab_pin.sym} 2050 -300 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l118 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l119 sig_type=std_logic lab=phi1_b}
N 1820 -270 1820 -240 {lab=vbcm}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l120 sig_type=std_logic lab=vbcm}
N 1420 -510 1420 -480 {lab=rtp}
N 1420 -480 1620 -480 {lab=rtp}
N 1620 -480 1820 -480 {lab=rtp}
N 1820 -480 1820 -510 {lab=rtp}
N 1620 -480 1620 -450 {lab=rtp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -420 2 0 {name=CRP model=cap_mim_m3_1 W=2.85 L=2.85 MF=1 spiceprefix=X}
N 1620 -390 1620 -360 {lab=rbp}
N 1420 -360 1620 -360 {lab=rbp}
N 1620 -360 1820 -360 {lab=rbp}
N 1420 -360 1420 -330 {lab=rbp}
N 1820 -360 1820 -330 {lab=rbp}
C {devices/lab_pin.sym} 1240 -180 0 0 {name=l121 sig_type=std_logic lab=outn}
N 1240 -180 1280 -180 {lab=outn}
N 1280 -180 1420 -180 {lab=outn}
N 1280 -180 1280 -30 {lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 2 0 {name=CCN model=cap_mim_m3_1 W=4.25 L=4.25 MF=1 spiceprefix=X}
N 1280 30 1280 180 {lab=cmfb}
N 1240 180 1280 180 {lab=cmfb}
N 1280 180 1420 180 {lab=cmfb}
C {devices/lab_pin.sym} 1240 180 0 0 {name=l122 sig_type=std_logic lab=cmfb}
N 1420 -180 1420 -150 {lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -120 0 0 {name=M19
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -120 0 0 {name=M20
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 -150 1620 -150 {lab=outn}
N 1420 -90 1620 -90 {lab=rtn}
N 1420 -120 1450 -120 {lab=vss}
C {devices/lab_pin.sym} 1450 -120 0 1 {name=l123 sig_type=std_logic lab=vss}
N 1620 -120 1650 -120 {lab=vdd}
C {devices/lab_pin.sym} 1650 -120 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l125 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l126 sig_type=std_logic lab=phi2_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 120 0 0 {name=M23
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 120 0 0 {name=M24
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1420 90 1620 90 {lab=rbn}
N 1420 150 1620 150 {lab=cmfb}
N 1420 120 1450 120 {lab=vss}
C {devices/lab_pin.sym} 1450 120 0 1 {name=l127 sig_type=std_logic lab=vss}
N 1620 120 1650 120 {lab=vdd}
C {devices/lab_pin.sym} 1650 120 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 120 0 0 {name=l129 sig_type=std_logic lab=phi2}
C {devices/lab_pin.sym} 1580 120 0 0 {name=l130 sig_type=std_logic lab=phi2_b}
N 1420 150 1420 180 {lab=cmfb}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=l131 sig_type=std_logic lab=vcm}
N 1820 -180 1820 -150 {lab=vcm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -120 0 0 {name=M21
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -120 0 0 {name=M22
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1820 -150 2020 -150 {lab=vcm}
N 1820 -90 2020 -90 {lab=rtn}
N 1820 -120 1850 -120 {lab=vss}
C {devices/lab_pin.sym} 1850 -120 0 1 {name=l132 sig_type=std_logic lab=vss}
N 2020 -120 2050 -120 {lab=vdd}
C {devices/lab_pin.sym} 2050 -120 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l134 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1980 -120 0 0 {name=l135 sig_type=std_logic lab=phi1_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 120 0 0 {name=M25
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 120 0 0 {name=M26
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 1820 90 2020 90 {lab=rbn}
N 1820 150 2020 150 {lab=vbcm}
N 1820 120 1850 120 {lab=vss}
C {devices/lab_pin.sym} 1850 120 0 1 {name=l136 sig_type=std_logic lab=vss}
N 2020 120 2050 120 {lab=vdd}
C {devices/lab_pin.sym} 2050 120 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 120 0 0 {name=l138 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1980 120 0 0 {name=l139 sig_type=std_logic lab=phi1_b}
N 1820 150 1820 180 {lab=vbcm}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l140 sig_type=std_logic lab=vbcm}
N 1420 -90 1420 -60 {lab=rtn}
N 1420 -60 1620 -60 {lab=rtn}
N 1620 -60 1820 -60 {lab=rtn}
N 1820 -60 1820 -90 {lab=rtn}
N 1620 -60 1620 -30 {lab=rtn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 0 2 0 {name=CRN model=cap_mim_m3_1 W=2.85 L=2.85 MF=1 spiceprefix=X}
N 1620 30 1620 60 {lab=rbn}
N 1420 60 1620 60 {lab=rbn}
N 1620 60 1820 60 {lab=rbn}
N 1420 60 1420 90 {lab=rbn}
N 1820 60 1820 90 {lab=rbn}
C {devices/ipin.sym} 100 -220 0 0 {name=p12 lab=vcm}
C {devices/ipin.sym} 100 -190 0 0 {name=p13 lab=vbcm}
C {devices/ipin.sym} 100 -150 0 0 {name=p14 lab=phi1}
C {devices/ipin.sym} 100 -120 0 0 {name=p15 lab=phi1_b}
C {devices/ipin.sym} 100 -90 0 0 {name=p16 lab=phi2}
C {devices/ipin.sym} 100 -60 0 0 {name=p17 lab=phi2_b}
C {devices/lab_wire.sym} 1520 -480 0 0 {name=l150 sig_type=std_logic lab=rtp}
C {devices/lab_wire.sym} 1520 -360 0 0 {name=l151 sig_type=std_logic lab=rbp}
C {devices/lab_wire.sym} 1520 -60 0 0 {name=l152 sig_type=std_logic lab=rtn}
C {devices/lab_wire.sym} 1520 60 0 0 {name=l153 sig_type=std_logic lab=rbn}
