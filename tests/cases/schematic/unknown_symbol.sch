v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 -360 320 -330 {lab=vdd}
N 320 -270 320 -240 {lab=out}
N 320 -240 320 -210 {lab=out}
N 320 -150 320 -120 {lab=vss}
N 320 -300 350 -300 {lab=vss}
N 320 -180 350 -180 {lab=vss}
C {devices/ipin.sym} 100 -340 0 0 {name=p1 lab=in}
C {devices/opin.sym} 100 -310 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 100 -280 0 0 {name=p3 lab=vb}
C {devices/iopin.sym} 100 -240 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 100 -210 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M1
W=2
L=0.5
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
C {nokit/nfet_01v8.sym} 300 -180 0 0 {name=M2
W=1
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
C {devices/lab_pin.sym} 320 -360 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 -180 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 280 -180 0 0 {name=l7 sig_type=std_logic lab=vb}
