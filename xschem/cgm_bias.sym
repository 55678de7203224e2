v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
L 4 80 40 100 40 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=vbn dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=vcp dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=vcn dir=out}
B 5 97.5 17.5 102.5 22.5 {name=vcm dir=out}
B 5 97.5 37.5 102.5 42.5 {name=vbcm dir=out}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -120 0 0 0.2 0.2 {}
T {vdd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 80 0 0 0.2 0.2 {hcenter=true}
T {vbn} 75 -66 0 1 0.2 0.2 {}
T {vbp} 75 -46 0 1 0.2 0.2 {}
T {vcp} 75 -26 0 1 0.2 0.2 {}
T {vcn} 75 -6 0 1 0.2 0.2 {}
T {vcm} 75 14 0 1 0.2 0.2 {}
T {vbcm} 75 34 0 1 0.2 0.2 {}
