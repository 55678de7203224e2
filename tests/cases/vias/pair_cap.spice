* pair.spice with a MIM capacitor from a (top plate) to b (bottom plate)
.subckt pair a b g1 g2 s vss
XM0 a g1 s vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2
XM1 b g2 s vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=3
XC0 a b sky130_fd_pr__cap_mim_m3_1 W=2.6 L=2.6 m=1
.ends
