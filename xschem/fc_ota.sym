v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 40 -100 40 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 100 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 60 80 60 100 {}
L 4 -60 80 -60 100 {}
L 4 -40 80 -40 100 {}
L 4 -20 80 -20 100 {}
L 4 0 80 0 100 {}
L 4 20 80 20 100 {}
L 4 40 80 40 100 {}
L 4 -60 -100 -60 -80 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 60 -100 60 -80 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=inn dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=outp dir=out}
B 5 117.5 37.5 122.5 42.5 {name=outn dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=vss dir=inout}
B 5 -62.5 97.5 -57.5 102.5 {name=vbn dir=in}
B 5 -42.5 97.5 -37.5 102.5 {name=vbp dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=vcp dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=vcn dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=cmfb dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=vcm dir=in}
B 5 37.5 97.5 42.5 102.5 {name=vbcm dir=in}
B 5 -62.5 -102.5 -57.5 -97.5 {name=phi1 dir=in}
B 5 -42.5 -102.5 -37.5 -97.5 {name=phi1_b dir=in}
B 5 37.5 -102.5 42.5 -97.5 {name=phi2 dir=in}
B 5 57.5 -102.5 62.5 -97.5 {name=phi2_b dir=in}
T {@symname} 0 -30 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -100 0 0 0.2 0.2 {}
T {inp} -95 -46 0 0 0.2 0.2 {}
T {inn} -95 34 0 0 0.2 0.2 {}
T {outp} 95 -46 0 1 0.2 0.2 {}
T {outn} 95 34 0 1 0.2 0.2 {}
T {cmfb} 95 -6 0 1 0.2 0.2 {}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 66 75 3 0 0.2 0.2 {}
T {vbn} -54 75 3 0 0.2 0.2 {}
T {vbp} -34 75 3 0 0.2 0.2 {}
T {vcp} -14 75 3 0 0.2 0.2 {}
T {vcn} 6 75 3 0 0.2 0.2 {}
T {vcm} 26 75 3 0 0.2 0.2 {}
T {vbcm} 46 75 3 0 0.2 0.2 {}
T {phi1} -54 -75 1 1 0.2 0.2 {}
T {phi1_b} -34 -75 1 1 0.2 0.2 {}
T {phi2} 46 -75 1 1 0.2 0.2 {}
T {phi2_b} 66 -75 1 1 0.2 0.2 {}
