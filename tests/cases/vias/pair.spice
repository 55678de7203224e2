* two nfets that share a source, for the via1 count
.subckt pair a b g1 g2 s vss
XM0 a g1 s vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XM1 b g2 s vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=3
.ends
