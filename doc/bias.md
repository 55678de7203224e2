# cgm_bias

cgm_bias makes every bias line of the column from one constant-gm loop, the circuit of figure 9a of the reference thesis (Low Power SOC Sensor Interface Design for High Temperature Applications, section 2.1.3). A PMOS mirror forces equal currents into the diode MN1 and into MN2, which is four times wider and stands on RB. MN2's bulk is on vss, so its source on RB also raises its threshold. Every output leg mirrors the loop from nb or pb into a replica of the core device that the line drives, so each line follows the core over process and temperature.

The schematic (xschem/cgm_bias.sch) is drawn, with the loop, the start-up leg and each bias leg as wired groups (Schematic below). `make bias` (`nascol bias`) sizes the block and writes only the device sizes into it. The symbol (xschem/cgm_bias.sym) is drawn by hand.

| port | line | made by |
|---|---|---|
| vbn | tail gate | a copy of M0 under two copies of the pair at vcm, fed 7.5 uA, as in the headroom bench |
| vbp | PMOS source gate | a copy of M3 over a copy of M5, with sinks of 6.25 uA (branch) and 3.75 uA (pair share) |
| vcp | PMOS cascode gate | a diode of one finger of M5 at 1.85 um, pulled down by 6.25 uA |
| vcn | NMOS cascode gate | a diode of one finger of M9 at 2.12 um, fed 6.25 uA |
| vcm | CMFB common-mode reference | a copy of the pair as a diode on 466.46 um of n-diffusion, fed 3.75 uA |
| vbcm | CMFB sink-gate reference | one half of the core (copies of M3, M5, M7 and M9 in series, with copies of M1 and M2 at vcm on a copy of M0 taking the pair's share), its output tied to the sink gate |
| vdd, vss | supply | |

## Sizes

| device | role | type | W (um) | L (um) | nf |
|---|---|---|---|---|---|
| MN1 | loop diode | nfet_01v8 | 4 | 2 | 2 |
| MN2 | loop, on RB | nfet_01v8 | 16 | 2 | 8 |
| MP1, MP2 | loop mirror | pfet_01v8 | 8 | 2 | 2 |
| MPT, MPC, MPV | PMOS mirror outputs (tail, vcn, vcm) | pfet_01v8 | 24, 20, 12 | 2 | 6, 5, 3 |
| MNB, MNP, MNC | NMOS mirror outputs (branch, pair share, vcp) | nfet_01v8 | 10, 6, 10 | 2 | 5, 3, 5 |
| MRA, MRB, MR0, MR3, MR5, MRV | copies of M1, M2, M0, M3, M5, M1 | as in fc_ota | | | |
| MB3, MB5, MB7, MB9, MBA, MBB, MB0 | the vbcm half-core: copies of M3, M5, M7, M9, M1, M2, M0 | as in fc_ota | | | |
| MDC | vcp diode | pfet_01v8 | 4 | 1.85 | 1 |
| MDN | vcn diode | nfet_01v8 | 2 | 2.12 | 1 |
| MS1 | start-up injector, pb to nb | nfet_01v8 | 2 | 1 | 1 |
| MS2 | start-up pull-up, gate on vcn | pfet_01v8 | 4 | 8 | 1 |
| MS3 | start-up detector, gate on nb | nfet_01v8 | 4 | 2 | 2 |
| RB1 | loop resistor | res_generic_nd | 1 | 202.76 | |
| RC1 | vcm resistor | res_generic_nd | 1 | 466.46 | |

The loop runs 2.5 uA in each branch at tt, 27 C, and every mirror finger (2/2 um NMOS, 4/2 um PMOS) carries 1.25 uA, so the legs deliver the OTA's currents of doc/fc_ota.md in whole fingers. The sizing took these steps, each from the device tables at the device's own VDS and VSB:

1. RB is the value that gives 2.5 uA at tt, 27 C, 1.8 V: 23.92 kohm. The loop is solved with MN2 at its own VSB (its source on RB), and with the two mirror currents taken from the tables rather than assumed equal.
2. With RB constant the loop current rises 1.31 times from 27 C to 125 C, because the mobility falls. Holding it flat would need RB to rise by the factor that the loop solved at 125 C asks for. The kit's resistors were measured in ngspice (`python3 -m nascol.resistors`, build/tables/resistors.csv). n-diffusion has the largest positive TC (tc1 = 1.42e-3/K), and even all of RB in it rises less than needed, so the split of the thesis's figure 9b falls wholly on n-diffusion. The loop current then rises 1.11 times, at every FET corner.
3. The vcm resistor is the tail's VDSsat at tt, 27 C plus 80 mV, carried by 3.75 uA, from the same resistor type, so its drop follows the tail's overdrive over temperature.
4. The cascode diode lengths are those that leave M3 and M9 80 mV above VDSsat in a core branch at rest, at tt, 27 C, 1.8 V, on the block's own lines. The first sizing took 70 mV for both margins and left the cold corner of the headroom bench 1.4 mV from failing (Headroom below).

The xhigh_po resistor was the other candidate. Its body carries a tc1 of -2.47e-3/K in the kit, but it is written as a voltage-dependent resistance, and ngspice-45 applies no temperature coefficient to such an element, so our runs read it flat. tests/test_resistors.py keeps that reading as an expected failure, and the pending list names it. RB uses none of it, so the design does not depend on that reading.

### vbcm

The SC CMFB settles the output common mode where the sink gates stand at vbcm, so any difference between vbcm and the gate voltage that the sinks need at rest stays on the outputs after every refresh. vbcm is therefore the sink gate of a copy of one half of the core: a copy of M3 on vbp feeds a folding node, from which copies of M1 and M2 at vcm on a copy of M0 take the pair's share (MBB returns the other half of the tail to vdd), and copies of M5, M7 and M9 carry the rest to vss. The output of that half is tied to the gate of its sink, so the sink carries exactly the branch current at the VDS that M7 leaves it, as in the core. The leg draws one folding branch and half a tail from vdd.

Two earlier forms were measured with `make cmfb` (fc_ota, section CMFB transient), which reads cmfb - vbcm in the operating point:

| form of the vbcm leg | cmfb - vbcm, ten corners at 1.62 V | run |
|---|---|---|
| copy of M9 as a diode, fed 6.25 uA by a PMOS mirror | 2.97 mV to 7.14 mV | commit 462319b |
| copy of M9 under a copy of M7 on vcn, fed the same way | 0.36 mV to 3.92 mV (1.21 mV to 6.01 mV at 1.98 V) | commit c52a1e1 |
| one half of the core, as above | -0.46 mV to -0.28 mV (-0.42 mV to -0.26 mV at 1.98 V) | the tree committed as a393428 |

The figures at 1.98 V come from the same runner with its supply constant set to 1.98 V, a change that was not committed. The diode stood at VDS = VGS, about 0.58 V, while the sinks stand near 0.25 V, and the PMOS mirror's current followed vdd differently from the core's branch current. The tables predict the half-core's offset at -0.04 mV at most over the grid (doc/sizing.md, CMFB).

## Schematic

The groups stand left to right, each with its own vdd rail above and vss rail below:

| group | devices | lines it makes |
|---|---|---|
| constant-gm loop | MP1, MP2, MN1, MN2, RB1 | nb, pb |
| start-up | MS1, MS2, MS3 | none (internal node sx) |
| tail line | MPT, MRA, MRB, MR0 | vbn |
| PMOS source line | MR3, MR5, MNB, MNP | vbp |
| cascode lines | MDC, MNC, MPC, MDN | vcp, vcn |
| CMFB references | MB3, MB5, MB7, MB9, MBA, MBB, MB0, MPV, MRV, RC1 | vbcm, vcm |

- Devices are wired to their neighbours inside a group. Net labels stand on the ports, on the lines that pass between groups (vdd, vss, nb, pb, vcm, vcp, vcn) and at the end of each bulk tie, a short wire to a vdd or vss label.
- The internal nets rs, sx, rtail, rfold and vcmx carry wire labels, so the netlist keeps the names of the earlier generated form, and so do rbf, rbs and rbt of the vbcm half-core.
- The file was written directly in xschem's format, record by record, and no script produces it. `make netlist`, which fails on any xschem warning, netlists it, and the netlist has no unnamed net (xschem names a wire that misses its pin net1, net2 and so on).

`make bias` finds each device by its name= attribute and rewrites the values of W, L and nf of a FET, and of L and W of a resistor. Every other byte of the file is kept. It refuses, naming the instance, when the sizing has a device that is not drawn, when a drawn device is not sized, when a device is drawn with another symbol or model, and when a sized value is missing, doubled or quoted. The resistor chains are drawn with the segment count of the present sizing, one segment each for RB and RC. A sizing that asks for another count is refused, and the chain must then be redrawn in xschem.

The drawing replaced a generated form in which every pin carried a net label and no wire was drawn (xschem/cgm_bias.sch of commit fc73f2a). Both were netlisted with `python3 -m nascol.schematic` and compared by `netgen -batch lvs` with the kit's sky130A_setup.tcl, which reported "Circuits match uniquely" (24 devices once netgen merged the parallel MRA and MRB, and 15 nets). The sorted device lines and net names of the two netlists were identical as well. That comparison needs the old form from git history and is not repeated in CI. Instead tests/test_cgm_bias.py checks on every run that the netlist of the drawing has each device on the nets that the sizing names, and that no other net exists.

## Predicted and simulated

`make agree` (nascol/agreement.py) solves the netlist build/netlist/cgm_bias.spice in ngspice at the five locked corners, each with its own res and cap corner, and compares it with the prediction from the tables. The resistor table measures each res corner at the FET corner that the locked table pairs it with (high with ss, low with ff), because the FET corner also moves the resistor widths. Measured at tt, the ss and ff loop currents had read 6% and 7% off.

Bounds: loop current and supply current within 15%, each line within 25 mV, and the ratio of the loop current at 125 C to that at 27 C (tt, 1.8 V) within 5%. From `make agree` on commit 652b5ea, on the block whose legs copy the sized core and whose vbcm comes from the half-core (prediction / ngspice):

| corner | loop (uA) | supply (uA) | vbn (V) | vbp (V) | vcp (V) | vcn (V) | vcm (V) | vbcm (V) |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 2.501 / 2.503 | 53.1 / 53.2 | 0.706 / 0.706 | 0.726 / 0.726 | 0.503 / 0.503 | 0.794 / 0.794 | 0.801 / 0.801 | 0.590 / 0.591 |
| ss, 125 C, 1.62 V, res high | 2.572 / 2.603 | 54.4 / 55.3 | 0.687 / 0.687 | 0.689 / 0.688 | 0.418 / 0.415 | 0.793 / 0.796 | 0.808 / 0.809 | 0.541 / 0.540 |
| ff, -40 C, 1.98 V, res low | 2.514 / 2.479 | 53.9 / 52.9 | 0.721 / 0.721 | 0.811 / 0.812 | 0.621 / 0.624 | 0.796 / 0.794 | 0.803 / 0.801 | 0.624 / 0.625 |
| sf, -40 C, 1.62 V | 2.204 / 2.143 | 46.2 / 44.7 | 0.701 / 0.702 | 0.406 / 0.411 | 0.229 / 0.235 | 0.773 / 0.770 | 0.769 / 0.768 | 0.604 / 0.605 |
| fs, 125 C, 1.98 V | 2.839 / 2.894 | 62.1 / 63.5 | 0.708 / 0.707 | 1.094 / 1.089 | 0.811 / 0.805 | 0.818 / 0.820 | 0.841 / 0.842 | 0.561 / 0.560 |

The largest errors are 2.9% on the loop current (sf), 6.1 mV on vcp (sf and fs) and 4.7 mV on vbp (fs). The ratio of the loop current from 27 C to 125 C at tt reads 1.113 predicted and 1.114 simulated. Every figure agrees, so no bias row is on the pending list. The supply current is the loop plus every leg and the start-up pull-up. With ss and ff exchanged in the table lookup (the swap_ss_ff fault) every line of the first-cut block missed by 26 mV to 53 mV at ss and at ff, while the loop current stayed within 2.5%, as the plan expected of a constant-gm loop (`make agree` on a copy of commit ee0a149 with tests/faults/swap_ss_ff.patch applied). The OTA's own figures on these lines stayed within their bounds under the same fault (doc/equations.md). The fault entry of signoff/column.toml plants the patch again in every sign-off run.

## Body effect

R3 of the design review found that a table without a body axis predicts the constant-gm current about 40% high. The agreement run repeats the typical corner with MN2's bulk moved onto its own source:

| case | loop current at tt, 27 C, 1.8 V |
|---|---|
| ngspice, MN2's bulk on vss (the drawn circuit) | 2.502 uA |
| tables, MN2 at its own VSB | 2.501 uA |
| ngspice, MN2's bulk on its source | 3.262 uA |
| tables, MN2 at VSB = 0 | 3.263 uA |

Leaving out the body effect reads 30% high here. The tables looked up at VSB = 0 reproduce the circuit with the bulk on the source within 0.03%, so the error is the missing axis and not the interpolation.

## Square law of the thesis

Equation 12 of the thesis gives IB = 2 / (mu Cox RB^2) (sqrt(L1/W1) - sqrt(L2/W2))^2 and equation 13 gives gm2 = 2 / RB (1 - 1/sqrt(K)). With mu Cox taken from the extracted technology current (I0 = 2 n0 mu0 Cox' UT^2 of nfet_01v8 at L = 2 um), at tt and RB of the sized block:

| temperature | RB (kohm) | IB, tables (uA) | IB, equation 12 (uA) | gm2, tables (uS) | gm2, equation 13 (uS) |
|---|---|---|---|---|---|
| -40 C | 21.72 | 2.285 | 0.863 | 57.2 | 46.0 |
| 27 C | 23.93 | 2.500 | 0.759 | 52.4 | 41.8 |
| 125 C | 27.41 | 2.774 | 0.569 | 45.9 | 36.5 |

The square law reads the current 3.3 times low at 27 C. MN1 runs at IC near 1 (1.25 uA per 2/2 um finger against I0 of 1.1 uA), in moderate inversion, where the square law does not hold, and the body effect of MN2 is missing from it. Equation 13 reads gm2 20% low. The thesis's own plot of the current over temperature (section 2.1.4) did not survive the text extraction beyond its axis, which spans 10 uA to 11.5 uA over 25 C to 125 C, so we read no ratio off it and compare only the trend: a current that rises by about a tenth over that range.

## Start-up

The start-up leg follows the thesis (section 2.1.2) in that it opens a path from vdd through the PMOS diode MP1 into the NMOS diode MN1 while the loop is dead. An injector MS1 joins pb to nb. Its gate is held high by the pull-up MS2, whose gate is vcn, and pulled low by the detector MS3, a two-finger copy of MN1 on nb. In the zero-current state vcn and nb sit at 0 V, so MS2 is on, MS3 is off and MS1 conducts with its gate at vdd. Once the loop runs, MS3, which can sink 2.5 uA, holds the injector's gate near 0 V, below nb, against the weak MS2 (its gate at vcn near 0.9 V). The injector then carries nothing the loop would notice. The pull-up's current flows through the detector to vss: a few nanoamperes at most corners and 0.35 uA at fs, 125 C, 1.98 V, by the tables.

The startup row of the specification is judged by signoff on the testbench xschem/benches/startup.sch. It places four copies of cgm_bias, each with its own supply. The first is forced into its on-state by .nodeset, and the MN1 current of its operating point is the reference. One transient to 1.2 ms, with steps of at most 5 us, then runs the other three: a 1 ns ramp of vdd, a 1 ms ramp, and a copy at full vdd whose pb and nb start at vdd and 0 V by .ic without uic, so that the operating point charges every other node to its dead state. The deck writes the MN1 and injector currents of the three copies to startup.dat, and the bench's post script (nascol/startup_bench.py) prints started, t_start_us and i_startup_ua. started = 1 only when every copy ends within 5% of the reference and has stayed there, the reference exceeds half of the tool's prediction, and the injector then carries under 1% of the loop current, both in the on-state copy and in each started copy.

A deck cannot load the device tables, so the prediction reaches the bench through xschem/benches/startup_prediction.csv, which holds the predicted MN1 current at each of the 30 points of the row. `make startup-prediction` writes it, and CI writes it again after `make netlist` and fails when it differs from the committed file, so it follows the drawn sizes. We chose this over a fixed lower bound so that the half-prediction test is the same at every corner as in `make startup`.

cgm_bias has no layout yet, so signoff runs the bench on the schematic netlist. The item startup/schematic holds the schematic to the row, while the row itself stays on the pending list until the block is laid out. The bench reads MN1 and MS1 by their device names, which signoff keeps only in a schematic netlist, so it must read them another way once the block is extracted (nascol:bench:startup).

From `signoff run signoff/column.toml --only spec` on commit 53ef7db, every point of the row started. The largest step was 1 us on commit 356c303, whose run gave the same figures:

| figure | worst | point |
|---|---|---|
| 1 ns ramp, time to stay within 5% | 3.37 us | ss, -40 C, 1.62 V |
| zero-current start, time to stay within 5% | 1.57 us | ss, -40 C, 1.62 V |
| 1 ms ramp, time to stay within 5% (from the start of the ramp) | 881 us | sf, -40 C, 1.62 V |
| injector current once running | 4.0 fA | sf, 125 C, 1.98 V |
| reference over the tool's prediction | 0.972 to 1.031 | |

The 1 ms ramp settles while the supply is still rising, between 757 us and 881 us. `make agree` reads the injector at 1e-18 pA to 7e-8 pA at the five locked corners.

With steps of at most 1 us (commit 356c303) the 30 runs took 21.1 s with `-j 3` and 31.8 s with `-j 2`, and 60.0 s and 61.9 s of CPU in all (signoff, ngspice and the post script), about 2.0 s of CPU per run. The same decks run alone in ngspice, three at once, read 2.4 s of CPU per run on average and 3.9 s at most (sf, -40 C, 1.62 V), more than the 2 s that a short form may take. Other jobs shared the machine during both measurements, which raises the CPU time of each run. The largest step is therefore 5 us, which bounds a run to at least 240 accepted points while the ramps and the starts take smaller steps. On commit 53ef7db the 30 runs took 16.0 s with `-j 3` and 44.3 s of CPU in all, about 1.5 s per run, with the same starts and worst times as above.

`make startup` (`python3 -m nascol.startup`) runs the same cases with the same judgement outside signoff, with the prediction taken straight from the tables, and prints every corner's times and reasons in one table. It is kept for designers and is no longer a CI step. On commit b13de2a it started at all 30 points, as signoff did. Its t_start_us lies within 1.1 us of signoff's at 29 points and 5.0 us away at tt, -40 C, 1.62 V (872.3 us against 867.4 us), and the references agree within 0.002%. We have not traced the small differences. The two decks include the same model files, but order the cells and instances differently and start ngspice with different settings.

Two planted cases, applied by tests/test_startup.py and by signoff's faults check to a copy of the schematic, show that the check can fail. Signoff's faults check requires each to fail the startup row. Run on the netlist of each patched schematic (commit b13de2a), `signoff sim` and `make startup` gave the same started at every one of the 30 points:

- tests/faults/startup_no_pullup.patch deletes MS2, so nothing raises the injector's gate. 20 of 30 points never start. None of the three copies starts at any -40 C or 27 C point, so the 1 ns ramp alone would not have passed it there. At the ten 125 C points all three start, because the hot loop leaves its zero-current state on leakage, and those points alone would pass.
- tests/faults/startup_stays_on.patch cuts the injector's gate from sx and ties it to vdd, so it conducts after start-up. It fails the 1% bound at 29 of 30 points (up to 4.6 uA, at ff, 125 C, 1.98 V), and at the 1.62 V points of -40 C and 27 C its on-state reference also falls below half of the prediction. At ss, 125 C, 1.62 V it carries 18.0 nA, 0.7% of the loop current, and that point passes.

### Attempts

| attempt | start-up leg | result of the check |
|---|---|---|
| 1 | two diode-connected nfet_01v8 (2/4 um) in series from pb to nb | none of the three copies started at ss, -40 C, 1.62 V: the path through MP1, two diodes and MN1 needs well over 1.62 V when cold |
| 2 | injector and detector as now, with a pull-up that is an off PMOS (4/0.15 um, gate on vdd) | started at 16 of 30 corners; at every -40 C corner and at 27 C on ss and sf the pull-up's leakage could not raise the injector's gate in time |
| 3 | pull-up with its gate on vcn (4/8 um) | started at all 30 corners |

Attempts 1 and 2 were run with the same check on netlists of the first sizing (cascodes and vcm at 70 mV) edited outside the repository, and are not kept.

## Headroom on the bias block's lines

`make headroom` runs `python3 -m nascol.headroom build/netlist/fc_ota.spice --bias build/netlist/cgm_bias.spice`, the headroom bench of the fc_ota note (fc_ota core, first cut, section Headroom check) with every line, vcm included, taken from the sized cgm_bias netlist instead of the bench's references. It covers the 30-point grid: the five locked process corners, each with the res and cap corner that the locked table gives it, at -40 C, 27 C and 125 C and at 1.62 V and 1.98 V. Each point is one ngspice run with one thread in its own folder under build/headroom/cgm_bias, two at a time. A deck holds three servoed cores: one with both outputs at vcm (rest) and two with the outputs 0.25 V either side of vcm (hi with outp above, lo with outp below).

The run prints the worst margin of each point with its device and case, then the least margin of each device over the grid and the tightest point. It exits nonzero when any device at any point stands 50 mV or less above VDSsat, when Ip falls below 1.25 Itail, or when a point is missing, a value is missing or garbled, or a servo leaves 1 nA or more in an output source.

From `make headroom` on commit c404d20, on the sized core with its CMFB in the amplify state and its block (margin = |VDS| - |VDSsat| - 50 mV, the least over the 30 points and the three cases):

| device | least margin (mV) | point | case |
|---|---|---|---|
| M0 | 17.3 | sf, -40 C, 1.62 V | rest |
| M1, M2 | 1018.7 | fs, 125 C, 1.62 V | hi, lo |
| M3, M4 | 11.2 | ss, -40 C, 1.62 V | lo, hi |
| M5, M6 | 145.4 | fs, 125 C, 1.62 V | lo, hi |
| M7, M8 | 176.0 | sf, 125 C, 1.62 V | hi, lo |
| M9, M10 | 14.2 | sf, -40 C, 1.98 V | hi, lo |

- All 30 points pass. The tightest point is ss, -40 C, 1.62 V, where M3 keeps 11.2 mV of margin with outp low, and M4 the same with outp high.
- The least Ip/Itail is 1.3094, at sf, -40 C, 1.62 V.
- The step took 13 s, with two runs at a time.

Nothing misses, so the pending list holds no headroom rows.

The first-cut core on its block (`make headroom` on commit d472f13) was tighter: M9 and M10 kept 5.5 mV at fs, -40 C, 1.98 V, M3 and M4 11.8 mV and M0 15.9 mV at sf, -40 C, 1.62 V, and the least Ip/Itail was 1.3031. The rest of this section describes that core. At rest every device lay between its hi and lo figures, to within about 1 uV, so the spread cases bound the rest case.

Before commit d472f13 the command ran four corners with the outputs spread only: ss, -40 C, 1.62 V and ff, 125 C, 1.98 V of the check, and ss and ff at 125 C and 1.62 V, the corners of the former listed miss headroom_hot_1v62. On commit 4b8f2c7 those gave 8.7 mV (M9), 42.8 mV (M9), 39.8 mV (M4) and 42.4 mV (M4), and the grid run repeats those four figures. The grid finds tighter points that the four did not cover. At -40 C every process is tighter at 1.98 V than at 1.62 V (5.5 mV to 8.1 mV against 8.1 mV to 10.8 mV, all M9), and fs, -40 C, 1.98 V sits 3.2 mV below the old cold corner. M3 and M4 reach their least, 11.8 mV, at sf, -40 C, 1.62 V, and M0 its least, 15.9 mV, at the same point. The four corners stay in the test `test_hot_corners_at_low_supply_on_the_bias_lines`.

The hot corners at 1.62 V failed on the bench's references, whose currents rose 1.8 times. On the block's lines the current rises 1.11 times and the cascode lines follow the core, so they pass. With cascodes and vcm at 70 mV instead of 80 mV (the first sizing, commit 394acae) the four-corner run gave 1.4 mV (M9), 28.5 mV, 26.8 mV and 30.3 mV. The cold points are the tight ones, because the block's current falls to 0.85 times there and the cascode diodes shrink with it.

## Cascode margins over temperature

At tt and 1.8 V, on the block's own lines and a core branch at rest of the sized core (`python -m nascol.cli bias --schematic ""` on commit a11b30c, which sizes nothing and prints the margins):

| device | -40 C | 27 C | 125 C |
|---|---|---|---|
| M3, VDS - VDSsat | 65.6 mV | 79.8 mV | 98.7 mV |
| M9, VDS - VDSsat | 70.0 mV | 79.8 mV | 95.2 mV |

The plan asks for about 60 mV to 80 mV. The diodes' VGS falls more slowly with temperature than the cascodes' VGS, so the margins spread by 25 mV to 33 mV over the range (30 mV to 38 mV on the first-cut block, commit a245b95), more than the 20 mV band is wide, and the diode lengths can only place that spread. We placed it for the headroom bench, which passes at all 30 points. The band stays on the pending list (nascol:case:cascode_tracking).

## vcm and the supply

vcm is a copy of the pair's VGS at the pair's current density on top of the resistor drop, so it does not follow vdd. `make agree` on commit 652b5ea reads 0.7938 V, 0.8011 V and 0.8078 V at tt, 27 C and 1.62 V, 1.8 V and 1.98 V, 0.039 V/V, against 0.5 V/V for a line that follows vdd (D3 of the design review). Over the five corners it lies between 0.768 V and 0.842 V. On the first-cut block (`make agree` on commit a245b95) the loop current moved 4.8% over the same supply range, through the output resistance of the 2 um mirrors.

## Supply current

The block draws 44.7 uA to 63.5 uA over the five corners (ngspice, table above), 53.2 uA at tt, of which the vbcm half-core takes one folding branch and half a tail (about 13.75 uA at tt). It is shared by the whole array, and the supply-current row of the specification counts only the column.
