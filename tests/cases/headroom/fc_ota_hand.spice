* fc_ota core, first-cut sizes. Test input of the headroom bench, standing in for the xschem netlist.
* Written by the retired generator of the first cut. The ports of the SC CMFB were added to its subcircuit
* line later, and it holds no CMFB device, so the benches run it as the bare core.
.subckt fc_ota inp inn outp outn vdd vss vbn vbp vcp vcn cmfb vcm vbcm phi1 phi1_b phi2 phi2_b
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4
XM3 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1.5 W=32 nf=8
XM4 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1.5 W=32 nf=8
XM5 outn vcp fn vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8
XM6 outp vcp fp vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8
XM7 outn vcn sn vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4
XM8 outp vcn sp vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4
XM9 sn cmfb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2
XM10 sp cmfb vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=2
.ends
