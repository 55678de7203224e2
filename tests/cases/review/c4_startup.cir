* review C4 and D1: start-up of a constant-gm core with no start-up leg

.param supply=1.62

* CONSTANT-GM CORE
.subckt core vdd vbp vbn
xm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
xm4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
xm1 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
vsense vbp drain 0
xm2 drain vbn source 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
xrb source 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1.8
cbias vbp 0 0.1p
.ends core

* ONE COPY PER CASE
* Every start-up case is its own copy on its own supply, so one .ic can hold the full-vdd copy
* in its zero-current state while the ramped copies start from 0 V.
vfast vdd_fast 0 pwl(0 0 1n {supply})
vmedium vdd_medium 0 pwl(0 0 10u {supply})
vslow vdd_slow 0 pwl(0 0 1m {supply})
vfull vdd_full 0 {supply}
von vdd_on 0 {supply}

xfast vdd_fast vbp_fast vbn_fast core
xmedium vdd_medium vbp_medium vbn_medium core
xslow vdd_slow vbp_slow vbn_slow core
xfull vdd_full vbp_full vbn_full core
xon vdd_on vbp_on vbn_on core

.ic v(vbp_full)={supply} v(vbn_full)=0
.nodeset v(vbp_on)=0.9 v(vbn_on)=0.7

.control
* ON-STATE REFERENCE
op
let i_on = i(v.xon.vsense)
echo "i_on = $&i_on"

* RAMPS AND ZERO-CURRENT START
tran 10n 1.2m 0 1u
let last = length(time) - 1
let i_ramp_1ns = i(v.xfast.vsense)[last]
let i_ramp_10us = i(v.xmedium.vsense)[last]
let i_ramp_1ms = i(v.xslow.vsense)[last]
let i_ic_nouic = i(v.xfull.vsense)[last]
echo "points_nouic = $&last"
echo "i_ramp_1ns = $&i_ramp_1ns"
echo "i_ramp_10us = $&i_ramp_10us"
echo "i_ramp_1ms = $&i_ramp_1ms"
echo "i_ic_nouic = $&i_ic_nouic"

* SAME START WITH UIC
* uic skips the operating point, so every supply steps from 0 V to its value at the first time point.
tran 10n 1.2m 0 1u uic
let last = length(time) - 1
let i_ic_uic = i(v.xfull.vsense)[last]
echo "points_uic = $&last"
echo "i_ic_uic = $&i_ic_uic"
.endc
.end
