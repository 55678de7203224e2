* Capacitor reader input in the form Magic writes: C elements between nets, values with and without a
* scale suffix, one continued line and one given as c=. Only fc_ota counts.
C100 outp 0 99f
.subckt other cmfb outp
C1 cmfb outp 1p
.ends
.subckt fc_ota inp inn outp outn vdd vss vbn vbp vcp vcn cmfb vcm vbcm phi1 phi1_b phi2 phi2_b
X0 outp phi2 rtp vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
C0 cmfb outp 50f
C1 cmfb outn 50.0fF
C2 rbp rtp 4.8e-14
C3 rbn rtn
+ 48f
C4 cmfb vss 0.75p
C5 rbp vss c=2f
C6 rtp vss 1.5f
C7 rbp outp 0.5f
C8 cmfb rtn 0.25f
C9 outp outn 3f
.ends
