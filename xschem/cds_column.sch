v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cds_column: autozeroed CDS amplifier with a gain of Cs / Cf = 4} 0 -780 0 0 0.6 0.6 {}
T {Cs is 4 units and Cf 1 unit of one cap_mim_m3_1 on each side, with the top plate (c0) on the summing node.} 0 -720 0 0 0.25 0.25 {}
T {The loop closes outside the cell: the parent ties fbp to outp and fbn to outn, and ac_loop breaks it there.} 0 -695 0 0 0.25 0.25 {}
T {Records typed out by xschem/draw_cds_column.py; nascol size writes the W and L of every device.} 0 -670 0 0 0.25 0.25 {}
T {PORTS} 0 -620 0 0 0.4 0.4 {}
T {Cs, p side} 260 -260 0 0 0.4 0.4 {}
T {Cf and autozero gate, p side} 1040 -620 0 0 0.4 0.4 {}
T {Cs, n side} 260 220 0 0 0.4 0.4 {}
T {Cf and autozero gate, n side} 1040 660 0 0 0.4 0.4 {}
T {OTA with its SC CMFB} 1260 -210 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -570 0 0 {name=p1 lab=colp}
C {devices/ipin.sym} 40 -540 0 0 {name=p2 lab=refn}
C {devices/opin.sym} 40 -510 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 -480 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 40 -450 0 1 {name=p5 lab=fbp}
C {devices/iopin.sym} 40 -420 0 1 {name=p6 lab=fbn}
C {devices/iopin.sym} 40 -390 0 1 {name=p7 lab=sump}
C {devices/iopin.sym} 40 -360 0 1 {name=p8 lab=sumn}
C {devices/iopin.sym} 40 -330 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 -300 0 1 {name=p10 lab=vss}
C {devices/ipin.sym} 40 -270 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} 40 -240 0 0 {name=p12 lab=vbp}
C {devices/ipin.sym} 40 -210 0 0 {name=p13 lab=vcp}
C {devices/ipin.sym} 40 -180 0 0 {name=p14 lab=vcn}
C {devices/iopin.sym} 40 -150 0 1 {name=p15 lab=cmfb}
C {devices/ipin.sym} 40 -120 0 0 {name=p16 lab=vcm}
C {devices/ipin.sym} 40 -90 0 0 {name=p17 lab=vbcm}
C {devices/ipin.sym} 40 -60 0 0 {name=p18 lab=phi1}
C {devices/ipin.sym} 40 -30 0 0 {name=p19 lab=phi1_b}
C {devices/ipin.sym} 40 0 0 0 {name=p20 lab=phi2}
C {devices/ipin.sym} 40 30 0 0 {name=p21 lab=phi2_b}
C {devices/ipin.sym} 40 60 0 0 {name=p22 lab=phi_az}
C {devices/ipin.sym} 40 90 0 0 {name=p23 lab=phi_az_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -130 0 0 {name=CSP1 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -130 0 0 {name=CSP2 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -130 0 0 {name=CSP3 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -130 0 0 {name=CSP4 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
N 300 -100 460 -100 {lab=colp}
N 300 -160 460 -160 {lab=sump}
N 460 -100 620 -100 {lab=colp}
N 460 -160 620 -160 {lab=sump}
N 620 -100 780 -100 {lab=colp}
N 620 -160 780 -160 {lab=sump}
N 200 -100 300 -100 {lab=colp}
C {devices/lab_pin.sym} 200 -100 0 0 {name=l1 sig_type=std_logic lab=colp}
N 780 -160 960 -160 {lab=sump}
N 960 -40 960 -160 {lab=sump}
N 960 -160 960 -380 {lab=sump}
N 960 -380 960 -470 {lab=sump}
N 960 -40 1240 -40 {lab=sump}
N 920 -40 960 -40 {lab=sump}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l2 sig_type=std_logic lab=sump}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -380 3 0 {name=CFP1 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
N 960 -380 1130 -380 {lab=sump}
N 1190 -380 1560 -380 {lab=fbn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 -500 0 0 {name=MNP
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -500 0 0 {name=MPP
W=1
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
N 960 -470 1140 -470 {lab=sump}
N 1140 -470 1340 -470 {lab=sump}
N 1140 -530 1340 -530 {lab=fbn}
N 1340 -530 1560 -530 {lab=fbn}
N 1560 -530 1560 -380 {lab=fbn}
N 1560 -380 1600 -380 {lab=fbn}
C {devices/lab_pin.sym} 1600 -380 0 1 {name=l3 sig_type=std_logic lab=fbn}
N 1140 -500 1170 -500 {lab=vss}
C {devices/lab_pin.sym} 1170 -500 0 1 {name=l4 sig_type=std_logic lab=vss}
N 1340 -500 1370 -500 {lab=vdd}
C {devices/lab_pin.sym} 1370 -500 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -500 0 0 {name=l6 sig_type=std_logic lab=phi_az}
C {devices/lab_pin.sym} 1300 -500 0 0 {name=l7 sig_type=std_logic lab=phi_az_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 130 2 0 {name=CSN1 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 130 2 0 {name=CSN2 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 130 2 0 {name=CSN3 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 130 2 0 {name=CSN4 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
N 300 100 460 100 {lab=refn}
N 300 160 460 160 {lab=sumn}
N 460 100 620 100 {lab=refn}
N 460 160 620 160 {lab=sumn}
N 620 100 780 100 {lab=refn}
N 620 160 780 160 {lab=sumn}
N 200 100 300 100 {lab=refn}
C {devices/lab_pin.sym} 200 100 0 0 {name=l8 sig_type=std_logic lab=refn}
N 780 160 960 160 {lab=sumn}
N 960 40 960 160 {lab=sumn}
N 960 160 960 350 {lab=sumn}
N 960 350 960 500 {lab=sumn}
N 960 40 1240 40 {lab=sumn}
N 920 40 960 40 {lab=sumn}
C {devices/lab_pin.sym} 920 40 0 0 {name=l9 sig_type=std_logic lab=sumn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 500 3 0 {name=CFN1 model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
N 960 500 1130 500 {lab=sumn}
N 1190 500 1560 500 {lab=fbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1120 380 0 0 {name=MNN
W=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 380 0 0 {name=MPN
W=1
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
N 960 350 1140 350 {lab=sumn}
N 1140 350 1340 350 {lab=sumn}
N 1140 410 1340 410 {lab=fbp}
N 1340 410 1560 410 {lab=fbp}
N 1560 410 1560 500 {lab=fbp}
N 1560 500 1600 500 {lab=fbp}
C {devices/lab_pin.sym} 1600 500 0 1 {name=l10 sig_type=std_logic lab=fbp}
N 1140 380 1170 380 {lab=vss}
C {devices/lab_pin.sym} 1170 380 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1340 380 1370 380 {lab=vdd}
C {devices/lab_pin.sym} 1370 380 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 380 0 0 {name=l13 sig_type=std_logic lab=phi_az}
C {devices/lab_pin.sym} 1300 380 0 0 {name=l14 sig_type=std_logic lab=phi_az_b}
C {fc_ota.sym} 1360 0 0 0 {name=xota}
N 1300 -120 1300 -100 {lab=phi1}
C {devices/lab_pin.sym} 1300 -120 0 0 {name=l15 sig_type=std_logic lab=phi1}
N 1320 -140 1320 -100 {lab=phi1_b}
C {devices/lab_pin.sym} 1320 -140 0 0 {name=l16 sig_type=std_logic lab=phi1_b}
N 1360 -120 1360 -100 {lab=vdd}
C {devices/lab_pin.sym} 1360 -120 0 0 {name=l17 sig_type=std_logic lab=vdd}
N 1400 -120 1400 -100 {lab=phi2}
C {devices/lab_pin.sym} 1400 -120 0 1 {name=l18 sig_type=std_logic lab=phi2}
N 1420 -140 1420 -100 {lab=phi2_b}
C {devices/lab_pin.sym} 1420 -140 0 1 {name=l19 sig_type=std_logic lab=phi2_b}
N 1300 100 1300 180 {lab=vbn}
C {devices/lab_pin.sym} 1300 180 0 0 {name=l20 sig_type=std_logic lab=vbn}
N 1320 100 1320 160 {lab=vbp}
C {devices/lab_pin.sym} 1320 160 0 0 {name=l21 sig_type=std_logic lab=vbp}
N 1340 100 1340 140 {lab=vcp}
C {devices/lab_pin.sym} 1340 140 0 0 {name=l22 sig_type=std_logic lab=vcp}
N 1360 100 1360 120 {lab=vcn}
C {devices/lab_pin.sym} 1360 120 0 0 {name=l23 sig_type=std_logic lab=vcn}
N 1380 100 1380 120 {lab=vcm}
C {devices/lab_pin.sym} 1380 120 0 1 {name=l24 sig_type=std_logic lab=vcm}
N 1400 100 1400 140 {lab=vbcm}
C {devices/lab_pin.sym} 1400 140 0 1 {name=l25 sig_type=std_logic lab=vbcm}
N 1420 100 1420 160 {lab=vss}
C {devices/lab_pin.sym} 1420 160 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1480 -40 1600 -40 {lab=outp}
C {devices/lab_pin.sym} 1600 -40 0 1 {name=l27 sig_type=std_logic lab=outp}
N 1480 0 1520 0 {lab=cmfb}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l28 sig_type=std_logic lab=cmfb}
N 1480 40 1600 40 {lab=outn}
C {devices/lab_pin.sym} 1600 40 0 1 {name=l29 sig_type=std_logic lab=outn}
