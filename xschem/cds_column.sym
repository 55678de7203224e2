v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -120 140 -120 {}
L 4 140 -120 140 120 {}
L 4 -140 120 140 120 {}
L 4 -140 -120 -140 120 {}
L 4 -160 -80 -140 -80 {}
L 4 -160 -40 -140 -40 {}
L 4 -160 40 -140 40 {}
L 4 -160 80 -140 80 {}
L 4 140 -80 160 -80 {}
L 4 140 -40 160 -40 {}
L 4 140 0 160 0 {}
L 4 140 40 160 40 {}
L 4 140 80 160 80 {}
L 4 -100 -140 -100 -120 {}
L 4 -80 -140 -80 -120 {}
L 4 -60 -140 -60 -120 {}
L 4 -40 -140 -40 -120 {}
L 4 0 -140 0 -120 {}
L 4 60 -140 60 -120 {}
L 4 80 -140 80 -120 {}
L 4 -100 120 -100 140 {}
L 4 -80 120 -80 140 {}
L 4 -60 120 -60 140 {}
L 4 -40 120 -40 140 {}
L 4 -20 120 -20 140 {}
L 4 0 120 0 140 {}
L 4 60 120 60 140 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=colp dir=in}
B 5 -162.5 -42.5 -157.5 -37.5 {name=refn dir=in}
B 5 157.5 -82.5 162.5 -77.5 {name=outp dir=out}
B 5 157.5 -42.5 162.5 -37.5 {name=outn dir=out}
B 5 157.5 37.5 162.5 42.5 {name=fbp dir=inout}
B 5 157.5 77.5 162.5 82.5 {name=fbn dir=inout}
B 5 -162.5 37.5 -157.5 42.5 {name=sump dir=inout}
B 5 -162.5 77.5 -157.5 82.5 {name=sumn dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 57.5 137.5 62.5 142.5 {name=vss dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=vbn dir=in}
B 5 -82.5 137.5 -77.5 142.5 {name=vbp dir=in}
B 5 -62.5 137.5 -57.5 142.5 {name=vcp dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=vcn dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=cmfb dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=vcm dir=in}
B 5 -2.5 137.5 2.5 142.5 {name=vbcm dir=in}
B 5 -102.5 -142.5 -97.5 -137.5 {name=phi1 dir=in}
B 5 -82.5 -142.5 -77.5 -137.5 {name=phi1_b dir=in}
B 5 -62.5 -142.5 -57.5 -137.5 {name=phi2 dir=in}
B 5 -42.5 -142.5 -37.5 -137.5 {name=phi2_b dir=in}
B 5 57.5 -142.5 62.5 -137.5 {name=phi_az dir=in}
B 5 77.5 -142.5 82.5 -137.5 {name=phi_az_b dir=in}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 145 -140 0 0 0.2 0.2 {}
T {colp} -135 -86 0 0 0.2 0.2 {}
T {refn} -135 -46 0 0 0.2 0.2 {}
T {sump} -135 34 0 0 0.2 0.2 {}
T {sumn} -135 74 0 0 0.2 0.2 {}
T {outp} 135 -86 0 1 0.2 0.2 {}
T {outn} 135 -46 0 1 0.2 0.2 {}
T {cmfb} 135 -6 0 1 0.2 0.2 {}
T {fbp} 135 34 0 1 0.2 0.2 {}
T {fbn} 135 74 0 1 0.2 0.2 {}
T {phi1} -94 -115 1 1 0.2 0.2 {}
T {phi1_b} -74 -115 1 1 0.2 0.2 {}
T {phi2} -54 -115 1 1 0.2 0.2 {}
T {phi2_b} -34 -115 1 1 0.2 0.2 {}
T {vdd} 6 -115 1 1 0.2 0.2 {}
T {phi_az} 66 -115 1 1 0.2 0.2 {}
T {phi_az_b} 86 -115 1 1 0.2 0.2 {}
T {vbn} -94 115 3 0 0.2 0.2 {}
T {vbp} -74 115 3 0 0.2 0.2 {}
T {vcp} -54 115 3 0 0.2 0.2 {}
T {vcn} -34 115 3 0 0.2 0.2 {}
T {vcm} -14 115 3 0 0.2 0.2 {}
T {vbcm} 6 115 3 0 0.2 0.2 {}
T {vss} 66 115 3 0 0.2 0.2 {}
