* cgm_bias with its ports and one device, for benches whose ngspice run a test replaces
.subckt cgm_bias vdd vss vbn vbp vcp vcn vcm vbcm
XMR9 vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 L=1.5 W=10 nf=5 m=1
.ends
