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
