* three nets as Magic names them after rc extraction, two coupled and one to ground
.subckt cell a b vss
X0 a__label1xt0 b__label2xt0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
R0 a__label1xn1 a__label1xt0 12.5
Cw0 a__label1xn1 b__label2xn3 2e-15
Cw1 a__label1xn1 vss 1.5e-15
Cw2 b__label2xn3 vss
+ 0.25f
.ends cell
.subckt other a vss
C0 a vss 1p
.ends other
