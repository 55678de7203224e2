* a SPICE netlist under a schematic name
.subckt follower in out vb vdd vss
XM1 vdd in out vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=2 m=1
XM2 out vb vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
.ends
