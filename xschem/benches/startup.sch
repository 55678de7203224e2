v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {startup: cgm_bias started three ways and judged against a copy forced into its on-state} -80 -420 0 0 0.6 0.6 {}
T {ON-STATE REFERENCE (operating point forced by .nodeset)} -80 -300 0 0 0.4 0.4 {}
T {MN1 current of the op analysis is the reference} -80 -260 0 0 0.25 0.25 {}
T {1 NS SUPPLY RAMP} 620 -300 0 0 0.4 0.4 {}
T {its displacement current through MP1 can start the loop without the leg} 620 -260 0 0 0.25 0.25 {}
T {1 MS SUPPLY RAMP} 1320 -300 0 0 0.4 0.4 {}
T {slow enough that displacement current cannot stand in for the leg} 1320 -260 0 0 0.25 0.25 {}
T {FULL VDD FROM THE ZERO-CURRENT STATE (.ic without uic)} 2020 -300 0 0 0.4 0.4 {}
T {pb at vdd and nb at 0 V, every other node at its dead-state value} 2020 -260 0 0 0.25 0.25 {}
N 0 -10 0 20 {lab=GND}
N 0 -70 0 -180 {lab=#net}
N 0 -180 200 -180 {lab=#net}
N 200 -180 200 -120 {lab=#net}
N 200 120 200 160 {lab=GND}
N 300 40 340 40 {lab=vbcm_on}
N 700 -10 700 20 {lab=GND}
N 700 -70 700 -180 {lab=#net}
N 700 -180 900 -180 {lab=#net}
N 900 -180 900 -120 {lab=#net}
N 900 120 900 160 {lab=GND}
N 1400 -10 1400 20 {lab=GND}
N 1400 -70 1400 -180 {lab=#net}
N 1400 -180 1600 -180 {lab=#net}
N 1600 -180 1600 -120 {lab=#net}
N 1600 120 1600 160 {lab=GND}
N 2100 -10 2100 20 {lab=GND}
N 2100 -70 2100 -180 {lab=#net}
N 2100 -180 2300 -180 {lab=#net}
N 2300 -180 2300 -120 {lab=#net}
N 2300 120 2300 160 {lab=GND}
C {devices/vsource.sym} 0 -40 0 0 {name=vdd_on value="\{vdd\}" savecurrent=false}
C {devices/gnd.sym} 0 20 0 0 {name=l1 lab=GND}
C {cgm_bias.sym} 200 0 0 0 {name=xon}
C {devices/gnd.sym} 200 160 0 0 {name=l2 lab=GND}
C {devices/noconn.sym} 300 -60 0 1 {name=l3}
C {devices/noconn.sym} 300 -40 0 1 {name=l4}
C {devices/noconn.sym} 300 -20 0 1 {name=l5}
C {devices/noconn.sym} 300 0 0 1 {name=l6}
C {devices/noconn.sym} 300 20 0 1 {name=l7}
C {devices/lab_pin.sym} 340 40 0 1 {name=l8 sig_type=std_logic lab=vbcm_on}
C {devices/vsource.sym} 700 -40 0 0 {name=vdd_fast value="pwl(0 0 \{fast_ramp\} \{vdd\})" savecurrent=false}
C {devices/gnd.sym} 700 20 0 0 {name=l9 lab=GND}
C {cgm_bias.sym} 900 0 0 0 {name=xfast}
C {devices/gnd.sym} 900 160 0 0 {name=l10 lab=GND}
C {devices/noconn.sym} 1000 -60 0 1 {name=l11}
C {devices/noconn.sym} 1000 -40 0 1 {name=l12}
C {devices/noconn.sym} 1000 -20 0 1 {name=l13}
C {devices/noconn.sym} 1000 0 0 1 {name=l14}
C {devices/noconn.sym} 1000 20 0 1 {name=l15}
C {devices/noconn.sym} 1000 40 0 1 {name=l16}
C {devices/vsource.sym} 1400 -40 0 0 {name=vdd_slow value="pwl(0 0 \{slow_ramp\} \{vdd\})" savecurrent=false}
C {devices/gnd.sym} 1400 20 0 0 {name=l17 lab=GND}
C {cgm_bias.sym} 1600 0 0 0 {name=xslow}
C {devices/gnd.sym} 1600 160 0 0 {name=l18 lab=GND}
C {devices/noconn.sym} 1700 -60 0 1 {name=l19}
C {devices/noconn.sym} 1700 -40 0 1 {name=l20}
C {devices/noconn.sym} 1700 -20 0 1 {name=l21}
C {devices/noconn.sym} 1700 0 0 1 {name=l22}
C {devices/noconn.sym} 1700 20 0 1 {name=l23}
C {devices/noconn.sym} 1700 40 0 1 {name=l24}
C {devices/vsource.sym} 2100 -40 0 0 {name=vdd_dead value="\{vdd\}" savecurrent=false}
C {devices/gnd.sym} 2100 20 0 0 {name=l25 lab=GND}
C {cgm_bias.sym} 2300 0 0 0 {name=xdead}
C {devices/gnd.sym} 2300 160 0 0 {name=l26 lab=GND}
C {devices/noconn.sym} 2400 -60 0 1 {name=l27}
C {devices/noconn.sym} 2400 -40 0 1 {name=l28}
C {devices/noconn.sym} 2400 -20 0 1 {name=l29}
C {devices/noconn.sym} 2400 0 0 1 {name=l30}
C {devices/noconn.sym} 2400 20 0 1 {name=l31}
C {devices/noconn.sym} 2400 40 0 1 {name=l32}
C {devices/code_shown.sym} -80 260 0 0 {name=control only_toplevel=false value="
* The tool's predicted MN1 current cannot reach a deck, because the deck does not load the device tables.
* python3 -m nascol.startup_bench runs after this deck, reads the prediction of this corner from
* xschem/benches/startup_prediction.csv (written by make startup-prediction, checked in CI against a
* fresh run of the tool) and judges started, t_start_us and i_startup_ua from startup.dat.
.param fast_ramp = 1n
.param slow_ramp = 1m
.param stop = 1.2m
.param largest_step = 5u
.csparam stop = \{stop\}
.csparam largest_step = \{largest_step\}
.option itl1=500
.nodeset v(xon.nb)=0.65 v(xon.pb)=\{vdd - 1.1\} v(xon.rbf)=\{vdd - 0.3\} v(xon.rbs)=0.25 v(xon.rbt)=0.2 v(vbcm_on)=0.6
.ic v(xdead.pb)=\{vdd\} v(xdead.nb)=0

.control
set num_threads=1

* ON-STATE REFERENCE
op
let reference_ua = @m.xon.xmn1.msky130_fd_pr__nfet_01v8[id] * 1e6
let reference_leg_ua = @m.xon.xms1.msky130_fd_pr__nfet_01v8[id] * 1e6
let stop_us = $&stop * 1e6
print reference_ua
print reference_leg_ua
print stop_us

* START-UP CASES
* The largest step and the stop time bound the run to at least 240 accepted points; the ramps and the start itself take smaller steps.
save @m.xfast.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xfast.xms1.msky130_fd_pr__nfet_01v8[id] @m.xslow.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xslow.xms1.msky130_fd_pr__nfet_01v8[id] @m.xdead.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdead.xms1.msky130_fd_pr__nfet_01v8[id]
tran 10n $&stop 0 $&largest_step
set wr_singlescale
set wr_vecnames
wrdata startup.dat @m.xfast.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xfast.xms1.msky130_fd_pr__nfet_01v8[id] @m.xslow.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xslow.xms1.msky130_fd_pr__nfet_01v8[id] @m.xdead.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdead.xms1.msky130_fd_pr__nfet_01v8[id]
.endc
"}
