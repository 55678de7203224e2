v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -30 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 0 -60 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 0 -90 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 0 -120 0 0 {name=p5 lab=vcp}
C {devices/opin.sym} 0 -150 0 0 {name=p6 lab=vcn}
C {devices/opin.sym} 0 -180 0 0 {name=p7 lab=vcm}
C {devices/opin.sym} 0 -210 0 0 {name=p8 lab=vbcm}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1
W=4
L=2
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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN2
W=16
L=2
nf=8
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
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1
W=8
L=2
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP2
W=8
L=2
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPT
W=24
L=2
nf=6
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MRA
W=8
L=1
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -160 0 0 {name=MRB
W=8
L=1
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -160 0 0 {name=MR0
W=16
L=1
nf=8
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=MR3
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=MR5
W=32
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=MNB
W=10
L=2
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -160 0 0 {name=MNP
W=6
L=2
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -320 0 0 {name=MNC
W=10
L=2
nf=5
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=MDC
W=4
L=1.71
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -320 0 0 {name=MPC
W=20
L=2
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -320 0 0 {name=MDN
W=2
L=5.31
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -320 0 0 {name=MPM
W=20
L=2
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -320 0 0 {name=MR9
W=4
L=2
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -480 0 0 {name=MPV
W=12
L=2
nf=3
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
C {sky130_fd_pr/nfet_01v8.sym} 400 -480 0 0 {name=MRV
W=8
L=1
nf=4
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
C {sky130_fd_pr/res_generic_nd.sym} 600 -480 0 0 {name=RB1
W=1
L=202.8
model=res_generic_nd
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_generic_nd.sym} 800 -480 0 0 {name=RC1
W=1
L=355.8
model=res_generic_nd
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -480 0 0 {name=MS1
W=2
L=1
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 0 {name=MS2
W=4
L=8
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -640 0 0 {name=MS3
W=4
L=2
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
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l13 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l27 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -190 0 0 {name=l29 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -160 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l33 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l38 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l39 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -190 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l42 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -190 0 0 {name=l45 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 1180 -160 0 0 {name=l46 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -160 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l49 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 180 -320 0 0 {name=l50 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -290 0 0 {name=l53 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l57 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 580 -320 0 0 {name=l58 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 -350 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -320 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -350 0 0 {name=l61 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l62 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -320 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -290 0 0 {name=l65 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 980 -320 0 0 {name=l66 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -350 0 0 {name=l69 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l70 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l73 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l74 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 220 -510 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -510 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 380 -480 0 0 {name=l78 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l79 sig_type=std_logic lab=vcmx}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l81 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -480 0 0 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -510 0 0 {name=l84 sig_type=std_logic lab=vcmx}
C {devices/lab_pin.sym} 800 -450 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -510 0 0 {name=l87 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 980 -480 0 0 {name=l88 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l89 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l91 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1180 -480 0 0 {name=l92 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -480 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -670 0 0 {name=l95 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 180 -640 0 0 {name=l96 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 220 -610 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -640 0 0 {name=l98 sig_type=std_logic lab=vss}
