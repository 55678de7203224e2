* c3: summing nodes of fc_ota in the amplify phase, ss, -40 C, 1.62 V
.option itl1=500

* SUPPLIES AND BIAS LINES
vdd vdd 0 1.62
vss vss 0 0
vcm vcm 0 0.90
vbcm vbcm 0 0.5
vcol col 0 0.90
vbn vbn 0 0.683
vbp vbp 0 0.402
vcp vcp 0 0.222
vcn vcn 0 1.012
vphi phi 0 0
vphib phib 0 1.62

* CASE A, SUMMING NODES SET ONLY THROUGH THE OFF AUTOZERO GATES
xa inp_a inn_a outp_a outn_a vdd vss vbn vbp vcp vcn cmfb_a vcm vbcm vss vdd vdd vss fc_ota
xna_p inp_a phi outn_a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
xpa_p inp_a phib outn_a vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
xna_n inn_a phi outp_a vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1
xpa_n inn_a phib outp_a vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1
csa_p inp_a col 400f
csa_n inn_a vcm 400f
cfa_p inp_a outn_a 100f
cfa_n inn_a outp_a 100f

* CASE B, SUMMING NODES HELD AT VCM
xb inp_b inn_b outp_b outn_b vdd vss vbn vbp vcp vcn cmfb_b vcm vbcm vss vdd vdd vss fc_ota
vinp_b inp_b 0 0.90
vinn_b inn_b 0 0.90

* OUTPUT COMMON-MODE SERVOS, EACH ON CMFB THROUGH 1 TOHM
* Clamped to the rails, because an unclamped servo can settle on a false solution with the sink gate far outside them.
bcm_a cset_a 0 v = max(0, min(1.62, v(vbcm) + 1000*((v(outp_a) + v(outn_a))/2 - 0.90)))
rcm_a cset_a cmfb_a 1e12
bcm_b cset_b 0 v = max(0, min(1.62, v(vbcm) + 1000*((v(outp_b) + v(outn_b))/2 - 0.90)))
rcm_b cset_b cmfb_b 1e12

.control
op
let in_cm_a = (v(inp_a) + v(inn_a))/2
let tail_id_a = @m.xa.xm0.msky130_fd_pr__nfet_01v8[id]
let gm_m1_a = @m.xa.xm1.msky130_fd_pr__nfet_01v8[gm]
let out_cm_a = (v(outp_a) + v(outn_a))/2
let in_cm_b = (v(inp_b) + v(inn_b))/2
let tail_id_b = @m.xb.xm0.msky130_fd_pr__nfet_01v8[id]
let gm_m1_b = @m.xb.xm1.msky130_fd_pr__nfet_01v8[gm]
let out_cm_b = (v(outp_b) + v(outn_b))/2
echo "in_cm_a = $&in_cm_a"
echo "tail_id_a = $&tail_id_a"
echo "gm_m1_a = $&gm_m1_a"
echo "out_cm_a = $&out_cm_a"
echo "in_cm_b = $&in_cm_b"
echo "tail_id_b = $&tail_id_b"
echo "gm_m1_b = $&gm_m1_b"
echo "out_cm_b = $&out_cm_b"
.endc
.end
