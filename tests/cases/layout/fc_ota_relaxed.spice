* fc_ota as nascol size chose it for tests/cases/sizing/small.toml with a settling target of 1 us, written
* into a copy of xschem/fc_ota.sch and netlisted by nascol.schematic (tests/test_size.py makes the same core).
* The router's first order of nets leaves phi1_b without a route on this core.
.subckt fc_ota inp inn outp outn vdd vss vbn vbp vcp vcn cmfb vcm vbcm phi1 phi1_b phi2 phi2_b
*.PININFO inp:I inn:I outp:O outn:O vdd:B vss:B vbn:I vbp:I vcp:I vcn:I cmfb:B vcm:I vbcm:I phi1:I phi1_b:I phi2:I phi2_b:I
XM0 tail vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=16 m=1
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 L=1 W=32 nf=16 m=1
XM3 fn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=6 m=1
XM4 fp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=6 m=1
XM5 outn vcp fn vdd sky130_fd_pr__pfet_01v8 L=1.5 W=24 nf=6 m=1
XM6 outp vcp fp vdd sky130_fd_pr__pfet_01v8 L=1.5 W=24 nf=6 m=1
XM7 outn vcn sn vss sky130_fd_pr__nfet_01v8 L=2.8 W=12 nf=6 m=1
XM8 outp vcn sp vss sky130_fd_pr__nfet_01v8 L=2.8 W=12 nf=6 m=1
XM9 sn cmfb vss vss sky130_fd_pr__nfet_01v8 L=2.8 W=12 nf=6 m=1
XM10 sp cmfb vss vss sky130_fd_pr__nfet_01v8 L=2.8 W=12 nf=6 m=1
XCCP cmfb outp sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9 m=1
XM11 outp phi2 rtp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM12 rtp phi2_b outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XM15 rbp phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM16 cmfb phi2_b rbp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XM13 vcm phi1 rtp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM14 rtp phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XM17 rbp phi1 vbcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM18 vbcm phi1_b rbp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XCRP rbp rtp sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
XCCN cmfb outn sky130_fd_pr__cap_mim_m3_1 W=2.9 L=2.9 m=1
XM19 outn phi2 rtn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM20 rtn phi2_b outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XM23 rbn phi2 cmfb vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM24 cmfb phi2_b rbn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XM21 vcm phi1 rtn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM22 rtn phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XM25 rbn phi1 vbcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 m=1
XM26 vbcm phi1_b rbn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 m=1
XCRN rbn rtn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=1
.ends
