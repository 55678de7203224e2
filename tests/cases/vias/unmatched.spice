* as pair.spice, but the gate of M1 is on a net that the layout does not carry
.subckt pair a b g1 g3 s vss
XM0 a g1 s vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XM1 b g3 s vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=3
.ends
