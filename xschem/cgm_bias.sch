v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cgm_bias: constant-gm bias with start-up, cascode and CMFB reference legs} 20 -920 0 0 0.6 0.6 {}
T {constant-gm loop} 180 -820 0 0 0.4 0.4 {}
T {start-up} 600 -820 0 0 0.4 0.4 {}
T {tail line vbn} 1020 -820 0 0 0.4 0.4 {}
T {PMOS source line vbp} 1540 -820 0 0 0.4 0.4 {}
T {cascode lines vcp, vcn} 2000 -820 0 0 0.4 0.4 {}
T {CMFB references vbcm, vcm} 2480 -820 0 0 0.4 0.4 {}
T {MN2 is K = 4 times MN1} 180 -780 0 0 0.25 0.25 {}
T {MS1 injects pb into nb until MS3 sees the loop run} 600 -780 0 0 0.25 0.25 {}
T {MRA, MRB, MR0 copy M1, M2, M0} 1020 -780 0 0 0.25 0.25 {}
T {MR3, MR5 copy M3, M5} 1540 -780 0 0 0.25 0.25 {}
T {MDC, MDN: one finger of M5, M9} 2000 -780 0 0 0.25 0.25 {}
T {MB3, MB5, MB7, MB9 copy one half of the core, MBA, MBB, MB0 its pair and tail; MRV copies M1} 2480 -780 0 0 0.25 0.25 {}
N 180 -720 240 -720 {lab=vdd}
N 240 -720 400 -720 {lab=vdd}
N 240 -720 240 -690 {lab=vdd}
N 400 -720 400 -690 {lab=vdd}
N 240 -660 180 -660 {lab=vdd}
N 400 -660 460 -660 {lab=vdd}
N 280 -660 340 -660 {lab=pb}
N 340 -660 360 -660 {lab=pb}
N 340 -660 340 -600 {lab=pb}
N 340 -600 400 -600 {lab=pb}
N 400 -630 400 -600 {lab=pb}
N 400 -600 400 -570 {lab=pb}
N 400 -570 400 -530 {lab=pb}
N 400 -570 460 -570 {lab=pb}
N 240 -630 240 -590 {lab=nb}
N 240 -590 240 -560 {lab=nb}
N 240 -560 240 -530 {lab=nb}
N 240 -590 180 -590 {lab=nb}
N 240 -560 300 -560 {lab=nb}
N 300 -560 300 -500 {lab=nb}
N 280 -500 300 -500 {lab=nb}
N 300 -500 360 -500 {lab=nb}
N 240 -500 180 -500 {lab=vss}
N 400 -500 460 -500 {lab=vss}
N 400 -470 400 -370 {lab=rs}
N 380 -340 350 -340 {lab=vss}
N 240 -470 240 -260 {lab=vss}
N 400 -310 400 -260 {lab=vss}
N 180 -260 240 -260 {lab=vss}
N 240 -260 400 -260 {lab=vss}
N 600 -720 660 -720 {lab=vdd}
N 660 -720 660 -690 {lab=vdd}
N 660 -660 720 -660 {lab=vdd}
N 620 -660 590 -660 {lab=vcn}
N 660 -630 660 -580 {lab=sx}
N 660 -580 660 -530 {lab=sx}
N 660 -580 780 -580 {lab=sx}
N 620 -500 590 -500 {lab=nb}
N 660 -500 720 -500 {lab=vss}
N 820 -610 820 -640 {lab=pb}
N 820 -640 900 -640 {lab=pb}
N 820 -550 820 -520 {lab=nb}
N 820 -520 900 -520 {lab=nb}
N 820 -580 880 -580 {lab=vss}
N 660 -470 660 -260 {lab=vss}
N 600 -260 660 -260 {lab=vss}
N 1020 -720 1140 -720 {lab=vdd}
N 1140 -720 1140 -690 {lab=vdd}
N 1140 -660 1200 -660 {lab=vdd}
N 1100 -660 1070 -660 {lab=pb}
N 1140 -630 1140 -600 {lab=vbn}
N 1060 -600 1140 -600 {lab=vbn}
N 1140 -600 1220 -600 {lab=vbn}
N 1060 -600 1060 -530 {lab=vbn}
N 1220 -600 1220 -530 {lab=vbn}
N 1220 -600 1360 -600 {lab=vbn}
N 1360 -600 1420 -600 {lab=vbn}
N 1360 -600 1360 -340 {lab=vbn}
N 1180 -340 1360 -340 {lab=vbn}
N 1100 -500 1140 -500 {lab=vcm}
N 1140 -500 1180 -500 {lab=vcm}
N 1140 -500 1140 -530 {lab=vcm}
N 1060 -500 1000 -500 {lab=vss}
N 1220 -500 1280 -500 {lab=vss}
N 1060 -470 1060 -420 {lab=rtail}
N 1220 -470 1220 -420 {lab=rtail}
N 1060 -420 1140 -420 {lab=rtail}
N 1140 -420 1220 -420 {lab=rtail}
N 1140 -420 1140 -370 {lab=rtail}
N 1140 -340 1080 -340 {lab=vss}
N 1140 -310 1140 -260 {lab=vss}
N 1020 -260 1140 -260 {lab=vss}
N 1540 -720 1740 -720 {lab=vdd}
N 1740 -720 1740 -690 {lab=vdd}
N 1740 -660 1680 -660 {lab=vdd}
N 1740 -630 1740 -570 {lab=rfold}
N 1740 -570 1740 -530 {lab=rfold}
N 1580 -570 1740 -570 {lab=rfold}
N 1580 -570 1580 -370 {lab=rfold}
N 1700 -500 1670 -500 {lab=vcp}
N 1740 -500 1800 -500 {lab=vdd}
N 1740 -470 1740 -420 {lab=vbp}
N 1740 -420 1740 -370 {lab=vbp}
N 1740 -420 1860 -420 {lab=vbp}
N 1860 -420 1920 -420 {lab=vbp}
N 1860 -420 1860 -660 {lab=vbp}
N 1860 -660 1780 -660 {lab=vbp}
N 1620 -340 1660 -340 {lab=nb}
N 1660 -340 1700 -340 {lab=nb}
N 1660 -340 1660 -380 {lab=nb}
N 1580 -340 1520 -340 {lab=vss}
N 1740 -340 1800 -340 {lab=vss}
N 1580 -310 1580 -260 {lab=vss}
N 1740 -310 1740 -260 {lab=vss}
N 1540 -260 1580 -260 {lab=vss}
N 1580 -260 1740 -260 {lab=vss}
N 2000 -720 2100 -720 {lab=vdd}
N 2100 -720 2320 -720 {lab=vdd}
N 2100 -720 2100 -690 {lab=vdd}
N 2320 -720 2320 -690 {lab=vdd}
N 2100 -660 2160 -660 {lab=vdd}
N 2320 -660 2380 -660 {lab=vdd}
N 2060 -660 2040 -660 {lab=vcp}
N 2040 -660 2040 -600 {lab=vcp}
N 2040 -600 2100 -600 {lab=vcp}
N 2100 -630 2100 -600 {lab=vcp}
N 2100 -600 2100 -500 {lab=vcp}
N 2100 -500 2100 -370 {lab=vcp}
N 2100 -500 2160 -500 {lab=vcp}
N 2060 -340 2030 -340 {lab=nb}
N 2100 -340 2160 -340 {lab=vss}
N 2280 -660 2250 -660 {lab=pb}
N 2320 -630 2320 -500 {lab=vcn}
N 2320 -500 2320 -400 {lab=vcn}
N 2320 -400 2320 -370 {lab=vcn}
N 2320 -500 2380 -500 {lab=vcn}
N 2320 -400 2260 -400 {lab=vcn}
N 2260 -400 2260 -340 {lab=vcn}
N 2260 -340 2280 -340 {lab=vcn}
N 2320 -340 2380 -340 {lab=vss}
N 2100 -310 2100 -260 {lab=vss}
N 2320 -310 2320 -260 {lab=vss}
N 2000 -260 2100 -260 {lab=vss}
N 2100 -260 2320 -260 {lab=vss}
N 2480 -720 2580 -720 {lab=vdd}
N 2580 -720 2580 -690 {lab=vdd}
N 3160 -720 3160 -690 {lab=vdd}
N 2580 -660 2640 -660 {lab=vdd}
N 3160 -660 3220 -660 {lab=vdd}
N 3120 -660 3090 -660 {lab=pb}
N 2580 -340 2640 -340 {lab=vss}
N 3160 -630 3160 -590 {lab=vcm}
N 3160 -590 3160 -560 {lab=vcm}
N 3160 -560 3160 -530 {lab=vcm}
N 3160 -590 3220 -590 {lab=vcm}
N 3160 -560 3100 -560 {lab=vcm}
N 3100 -560 3100 -500 {lab=vcm}
N 3100 -500 3120 -500 {lab=vcm}
N 3160 -500 3220 -500 {lab=vss}
N 3160 -470 3160 -370 {lab=vcmx}
N 3140 -340 3110 -340 {lab=vss}
N 2580 -310 2580 -260 {lab=vss}
N 3160 -310 3160 -260 {lab=vss}
N 2480 -260 2580 -260 {lab=vss}
C {devices/iopin.sym} 20 -660 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 20 -630 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 20 -590 0 0 {name=p3 lab=vbn}
C {devices/opin.sym} 20 -560 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} 20 -530 0 0 {name=p5 lab=vcp}
C {devices/opin.sym} 20 -500 0 0 {name=p6 lab=vcn}
C {devices/opin.sym} 20 -470 0 0 {name=p7 lab=vcm}
C {devices/opin.sym} 20 -440 0 0 {name=p8 lab=vbcm}
C {sky130_fd_pr/pfet_01v8.sym} 260 -660 0 1 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 380 -660 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 260 -500 0 1 {name=MN1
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
C {sky130_fd_pr/nfet_01v8.sym} 380 -500 0 0 {name=MN2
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
C {sky130_fd_pr/res_generic_nd.sym} 400 -340 0 0 {name=RB1
W=1
L=202.76
model=res_generic_nd
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 640 -660 0 0 {name=MS2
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
C {sky130_fd_pr/nfet_01v8.sym} 640 -500 0 0 {name=MS3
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -580 0 0 {name=MS1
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
C {sky130_fd_pr/pfet_01v8.sym} 1120 -660 0 0 {name=MPT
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 -500 0 1 {name=MRA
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MRB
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 -340 0 1 {name=MR0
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
C {sky130_fd_pr/pfet_01v8.sym} 1760 -660 0 1 {name=MR3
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
C {sky130_fd_pr/pfet_01v8.sym} 1720 -500 0 0 {name=MR5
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
C {sky130_fd_pr/nfet_01v8.sym} 1720 -340 0 0 {name=MNB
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 -340 0 1 {name=MNP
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
C {sky130_fd_pr/pfet_01v8.sym} 2080 -660 0 0 {name=MDC
W=4
L=1.85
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
C {sky130_fd_pr/nfet_01v8.sym} 2080 -340 0 0 {name=MNC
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
C {sky130_fd_pr/pfet_01v8.sym} 2300 -660 0 0 {name=MPC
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
C {sky130_fd_pr/nfet_01v8.sym} 2300 -340 0 0 {name=MDN
W=2
L=2.12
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
C {sky130_fd_pr/pfet_01v8.sym} 3140 -660 0 0 {name=MPV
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
C {sky130_fd_pr/nfet_01v8.sym} 3140 -500 0 0 {name=MRV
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
C {sky130_fd_pr/res_generic_nd.sym} 3160 -340 0 0 {name=RC1
W=1
L=466.46
model=res_generic_nd
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 180 -720 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -660 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -660 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -570 0 1 {name=l4 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 180 -590 0 0 {name=l5 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -500 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 -340 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 400 -420 3 0 {name=l10 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 600 -720 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -660 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 590 -660 0 0 {name=l13 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 590 -500 0 0 {name=l14 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -640 0 1 {name=l16 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 900 -520 0 1 {name=l17 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 880 -580 0 1 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 720 -580 0 0 {name=l20 sig_type=std_logic lab=sx}
C {devices/lab_pin.sym} 1020 -720 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -660 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1070 -660 0 0 {name=l23 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1140 -530 1 0 {name=l25 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1000 -500 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -500 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1100 -420 0 0 {name=l30 sig_type=std_logic lab=rtail}
C {devices/lab_pin.sym} 1540 -720 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -660 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -500 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1670 -500 0 0 {name=l34 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1920 -420 0 1 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1660 -380 1 0 {name=l36 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1520 -340 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -340 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 -260 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1660 -570 0 0 {name=l40 sig_type=std_logic lab=rfold}
C {devices/lab_pin.sym} 2000 -720 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2160 -660 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -660 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2250 -660 0 0 {name=l44 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 2160 -500 0 1 {name=l45 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2380 -500 0 1 {name=l46 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2030 -340 0 0 {name=l47 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2160 -340 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -340 0 1 {name=l49 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -260 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -720 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 -660 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -660 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3090 -660 0 0 {name=l55 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 3220 -590 0 1 {name=l57 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2640 -340 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3110 -340 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2480 -260 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 3160 -420 3 0 {name=l62 sig_type=std_logic lab=vcmx}
N 2580 -720 2860 -720 {lab=vdd}
N 2860 -720 3160 -720 {lab=vdd}
N 2580 -260 2780 -260 {lab=vss}
N 2780 -260 3160 -260 {lab=vss}
N 2540 -660 2510 -660 {lab=vbp}
N 2580 -630 2580 -615 {lab=rbf}
N 2580 -615 2580 -600 {lab=rbf}
N 2580 -615 2700 -615 {lab=rbf}
N 2700 -615 2700 -590 {lab=rbf}
N 2580 -570 2610 -570 {lab=vdd}
N 2580 -540 2580 -525 {lab=vbcm}
N 2580 -525 2580 -510 {lab=vbcm}
N 2580 -525 2640 -525 {lab=vbcm}
N 2580 -525 2490 -525 {lab=vbcm}
N 2490 -525 2490 -340 {lab=vbcm}
N 2490 -340 2540 -340 {lab=vbcm}
N 2580 -480 2610 -480 {lab=vss}
N 2580 -450 2580 -370 {lab=rbs}
N 2700 -560 2730 -560 {lab=vss}
N 2860 -560 2890 -560 {lab=vss}
N 2860 -590 2860 -720 {lab=vdd}
N 2700 -530 2700 -500 {lab=rbt}
N 2700 -500 2780 -500 {lab=rbt}
N 2780 -500 2860 -500 {lab=rbt}
N 2860 -500 2860 -530 {lab=rbt}
N 2780 -500 2780 -470 {lab=rbt}
N 2780 -440 2810 -440 {lab=vss}
N 2780 -410 2780 -260 {lab=vss}
C {devices/lab_pin.sym} 2510 -660 0 0 {name=l91 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2610 -570 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 -525 0 1 {name=l93 sig_type=std_logic lab=vbcm}
C {devices/lab_pin.sym} 2610 -480 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2540 -480 0 0 {name=l95 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2540 -570 0 0 {name=l96 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2660 -560 0 0 {name=l97 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2730 -560 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -560 0 0 {name=l99 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2890 -560 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2740 -440 0 0 {name=l101 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2810 -440 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2580 -410 3 0 {name=l103 sig_type=std_logic lab=rbs}
C {devices/lab_wire.sym} 2640 -615 0 0 {name=l104 sig_type=std_logic lab=rbf}
C {devices/lab_wire.sym} 2740 -500 0 0 {name=l105 sig_type=std_logic lab=rbt}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -660 0 0 {name=MB3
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
C {sky130_fd_pr/pfet_01v8.sym} 2560 -570 0 0 {name=MB5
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
C {sky130_fd_pr/nfet_01v8.sym} 2560 -480 0 0 {name=MB7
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
C {sky130_fd_pr/nfet_01v8.sym} 2560 -340 0 0 {name=MB9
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
C {sky130_fd_pr/nfet_01v8.sym} 2680 -560 0 0 {name=MBA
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
C {sky130_fd_pr/nfet_01v8.sym} 2840 -560 0 0 {name=MBB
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
C {sky130_fd_pr/nfet_01v8.sym} 2760 -440 0 0 {name=MB0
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
