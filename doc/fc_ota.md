# fc_ota

The cell is the folded-cascode core below and its switched-capacitor CMFB. The core is a fully differential folded cascode with an NMOS input pair. M1 and M2 sit on the tail M0 and fold into the PMOS sources M3 and M4. The PMOS cascodes M5 and M6 carry the signal to the outputs, and the NMOS cascodes M7 and M8 stand on the sinks M9 and M10, whose gates form the CMFB node. Every device is nfet_01v8 or pfet_01v8. The pair stays on nfet_01v8 because the headroom bench passes at every grid point on the lines of cgm_bias without nfet_01v8_lvt.

The subcircuit is `fc_ota` with the ports inp inn outp outn vdd vss vbn vbp vcp vcn cmfb vcm vbcm phi1 phi1_b phi2 phi2_b, in that order. A rise of inp makes outp rise.

## Sizes

`nascol size specs/column.toml` (`make size`) chooses the sizes and writes W, L and nf into xschem/fc_ota.sch and into the legs of xschem/cgm_bias.sch that copy the core. No size in either schematic is typed by hand, and CI checks that a fresh run leaves both files exactly as committed. doc/sizing.md gives the binding constraint of each device and the predictions, and its last section the 30-point AC run of the sized netlists in ngspice.

| device | role | type | W (um) | L (um) | nf |
|---|---|---|---|---|---|
| M0 | tail | nfet_01v8 | 4 | 1 | 2 |
| M1, M2 | pair | nfet_01v8 | 32 | 0.7 | 16 |
| M3, M4 | source | pfet_01v8 | 52 | 1.5 | 13 |
| M5, M6 | cascode | pfet_01v8 | 32 | 1.5 | 8 |
| M7, M8 | cascode | nfet_01v8 | 20 | 2 | 10 |
| M9, M10 | sink | nfet_01v8 | 36 | 2 | 18 |

The currents at 27 C are Itail = 7.5 uA and Ip = 10 uA, as in the first cut, because the least tail that settles the step within the design's 0.5 us in whole mirror units is again 7.5 uA. The pair is two units of the ABBA over BAAB array (16 fingers each). The tool meets the design's 70 dB over the swing with 1 dB to spare in its own prediction (search.gain_allowance), because on the first choice without that allowance ngspice read 69.30 dB at fs, 125 C, 1.62 V, 0.73 dB below the prediction (doc/equations.md, on a tree before commit 190bb12 whose commit was not recorded).

The laid-out core was 120.02 um by 25.315 um, against 47.97 um by 25.315 um for the first cut. The length comes from the wider sinks and cascodes, which sit in one row with the pair. With its CMFB the cell is 162.345 um by 25.315 um (section Layout).

## SC CMFB

Two sense capacitors Cc join outp and outn to cmfb, the gates of the sinks M9 and M10. Two refresh capacitors Cr are charged between vcm and vbcm while phi1 is high and are placed across Cc while phi2 is high, so each refresh moves the charge on Cc towards vcm - vbcm. Every capacitor is cap_mim_m3_1 with its met3 bottom plate (c1) on the output side, so the bottom plate's capacitance to the substrate loads a driven node rather than the control node. Every switch is a transmission gate of nfet_01v8_lvt (bulk on vss) and pfet_01v8_lvt (bulk on vdd), because a gate of nfet_01v8 and pfet_01v8 is nearly off between 0.77 V and 0.91 V at ss, -40 C, 1.62 V (doc/design_review.rst, C1).

| port | kind | meaning |
|---|---|---|
| cmfb | test | CMFB control node, left unconnected on the chip, where only the SC CMFB drives it. The benches hold it only to set the operating point. |
| vcm | bias | common-mode reference from cgm_bias |
| vbcm | bias | control-node reference from cgm_bias, the sink gate voltage that its replica needs |
| phi1, phi1_b | clock | refresh phase, Cr across vcm and vbcm, and its complement |
| phi2, phi2_b | clock | transfer phase, Cr across Cc, and its complement |

`nascol size` chooses the sizes below and writes them into xschem/fc_ota.sch; doc/sizing.md, section CMFB, gives how. The CMFB records of the schematic (devices, wires and labels of both halves) were typed out once by xschem/draw_cmfb.py, which is kept beside the drawing.

| device | joins | phase | type | W (um) | L (um) |
|---|---|---|---|---|---|
| CCP, CCN | outp, outn to cmfb | | cap_mim_m3_1 | 4.25 | 4.25 |
| CRP, CRN | rtp to rbp, rtn to rbn | | cap_mim_m3_1 | 2.85 | 2.85 |
| M11/M12, M19/M20 | outp to rtp, outn to rtn | phi2 | nfet_01v8_lvt / pfet_01v8_lvt | 0.42 / 0.42 | 0.15 / 0.35 |
| M13/M14, M21/M22 | vcm to rtp, vcm to rtn | phi1 | nfet_01v8_lvt / pfet_01v8_lvt | 0.42 / 0.42 | 0.15 / 0.35 |
| M15/M16, M23/M24 | cmfb to rbp, cmfb to rbn | phi2 | nfet_01v8_lvt / pfet_01v8_lvt | 0.42 / 0.42 | 0.15 / 0.35 |
| M17/M18, M25/M26 | vbcm to rbp, vbcm to rbn | phi1 | nfet_01v8_lvt / pfet_01v8_lvt | 0.42 / 0.42 | 0.15 / 0.35 |

At the nominal capacitor corner Cc is 38.7 fF and Cr 18.0 fF, so a refresh leaves 0.687 of the output common-mode error and 200 mV falls to 4.7 mV in the 10 cycles of the preamble. In phi2 each output carries up to 66.4 fF of them at the high capacitor corner, which the predictions of doc/sizing.md count.

## History: the first cut

The sections from here to "CMFB in the amplify state" describe the first cut, which was sized by hand before the tool existed. The module that held its sizes, wrote its netlist and ran the probes and attempts below (nascol.firstcut) is retired, and its netlist stays as a test input in tests/cases/headroom/fc_ota_hand.spice. The figures are those of the runs made then.

| device | role | type | W (um) | L (um) | nf | wf (um) | ID (uA) | gm/ID (1/V) | VDSsat (V) |
|---|---|---|---|---|---|---|---|---|---|
| M0 | tail | nfet_01v8 | 16 | 1 | 8 | 2 | 7.5 | 19.0 | 0.077 |
| M1, M2 | pair | nfet_01v8 | 8 | 1 | 4 | 2 | 3.75 | 19.3 | 0.075 |
| M3, M4 | source | pfet_01v8 | 32 | 1.5 | 8 | 4 | 10 | 13.3 | 0.120 |
| M5, M6 | cascode | pfet_01v8 | 32 | 1 | 8 | 4 | 6.25 | 16.1 | 0.091 |
| M7, M8 | cascode | nfet_01v8 | 8 | 1 | 4 | 2 | 6.25 | 17.5 | 0.092 |
| M9, M10 | sink | nfet_01v8 | 4 | 2 | 2 | 2 | 6.25 | 11.4 | 0.151 |

The currents at 27 C were Itail = 7.5 uA and Ip = 10 uA, so Ip/Itail is 1.33 and each output branch carries 6.25 uA. The plan's first Itail of 8 uA is exactly 1.25 Itail and leaves no room for mirror error, and the bench measured 1.248 (attempts 1 and 2 below), so the tail went to 7.5 uA.

## Bias voltages

The bench of the headroom check makes the bias lines from replica devices (see below). At tt, 27 C and 1.8 V with vcm = 0.99 V it gives these values (from `python3 -m nascol.firstcut corners`, since retired).

| line | value (V) |
|---|---|
| vbn | 0.619 |
| vbp | 0.695 |
| vcp | 0.487 |
| vcn | 1.017 |
| cmfb (sink gates) | 0.722 |
| vcm | 0.99 |

## How the sizes were found

### Single-device operating points

`python3 -m nascol.firstcut probe` (since retired) ran one ngspice operating point per device and corner. A gate servo (a VCVS of gain 1000 from the drain error) holds the device at its drain current and at a chosen |VDS| and |VSB|, and the deck prints id, gm, gds, vgs, vth, vdsat and cgg of the BSIM4 instance. The bias points are estimates made before the core was simulated.

| device | ID at 27 C | VDS (V) | VSB (V) |
|---|---|---|---|
| M0 | Itail | 0.20 | 0 |
| M1 | Itail / 2 | 1.00 | 0.20 |
| M3 | Ip | 0.25 | 0 |
| M5 | Ip - Itail / 2 | 0.30 | 0.25 |
| M7 | Ip - Itail / 2 | 0.30 | 0.25 |
| M9 | Ip - Itail / 2 | 0.25 | 0 |

The corners were tt at 27 C, ss at -40 C and at 125 C with the 27 C currents, and ff at 125 C with 1.8 times the currents. The Budgets section of the architecture note gives 1.5 to 1.8 times for the constant-gm current at ff and 125 C, and we take the top of that range.

| device | figure | tt 27 C | ss -40 C | ss 125 C | ff 125 C, x1.8 |
|---|---|---|---|---|---|
| M0 | VGS / VDSsat (V) | 0.620 / 0.077 | 0.682 / 0.062 | 0.581 / 0.100 | 0.586 / 0.119 |
| M1 | VGS / VDSsat (V) | 0.657 / 0.075 | 0.720 / 0.060 | 0.619 / 0.098 | 0.622 / 0.116 |
| M1 | gm/ID (1/V) / gm (uS) | 19.3 / 72.3 | 21.9 / 82.2 | 16.1 / 60.2 | 14.7 / 99.2 |
| M3 | VGS / VDSsat (V) | 1.105 / 0.120 | 1.217 / 0.104 | 0.968 / 0.143 | 1.002 / 0.179 |
| M3 | gm (uS) / gm/gds | 132.5 / 107 | 157.7 / 145 | 108.0 / 66 | 164.8 / 35 |
| M5 | VGS / VDSsat (V) | 1.095 / 0.091 | 1.216 / 0.078 | 0.949 / 0.110 | 0.970 / 0.133 |
| M7 | VGS / VDSsat (V) | 0.701 / 0.092 | 0.760 / 0.074 | 0.668 / 0.119 | 0.676 / 0.143 |
| M9 | VGS / VDSsat (V) | 0.723 / 0.151 | 0.773 / 0.124 | 0.703 / 0.194 | 0.737 / 0.245 |
| M9 | gm (uS) / gm/gds | 71.4 / 47 | 81.7 / 65 | 58.2 / 23 | 76.6 / 8 |

The gm/gds of M9 at ff and 125 C is low only because the probe holds it at 0.25 V, close to its VDSsat there. In the core it sits above 0.5 V.

### Hand arithmetic

- Pair gm. The slowest corner for gm at a fixed current is 125 C. At ss, 125 C the pair device has gm/ID = 16.1 /V, so 3.75 uA gives 60.2 uS against the 36 uS that the settling budget needs.
- Offset. The kit draws the threshold mismatch of each device as sw_mm_vth0 / sqrt(W L), scaled by the small shape terms of its delvto (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8). This gives sigma(Vth) of 1.25 mV for M1, 0.91 mV for M3 and 1.25 mV for M9. Referred to the input, the OTA offset is sqrt(2) times the root sum of squares of sigma1, sigma3 gm3/gm1 and sigma9 gm9/gm1. At tt, 27 C the terms are 1.77 mV, 2.36 mV (gm3/gm1 = 1.83) and 1.75 mV (gm9/gm1 = 0.99), so sigma is 3.43 mV and 0.86 mV at the CDS input. The other probed corners give 3.10 mV to 3.51 mV. No Monte Carlo run has been made.
- Why the PMOS sources are long and wide. In strong inversion the input-referred term of a current source scales as 1/L at a fixed current, and it dominates here. L = 1.5 um and W/L = 21 keep it near 2.4 mV while VDSsat stays near 0.12 V.
- Why the cascodes are wide. M5 and M6 run at moderate inversion (VDSsat 0.08 V to 0.13 V) to leave room for M3 and M4 under outp at 1.62 V. The NMOS cascodes have room to spare.
- Why the sinks are strong. M9 and M10 at L = 2 um keep their offset term near 1.75 mV. W/L = 2 rather than 1 keeps VDSsat at 0.25 V in the hot, fast corner with the same offset term, because the term scales as 1/L only.
- Window. The input needs vcm above VGS1 + VDSsat0 + 50 mV. The NMOS output stack needs vcm above 0.25 V + VDSsat9 + VDSsat7 + 100 mV, and the PMOS stack needs vcm below vdd - 0.25 V - VDSsat3 - VDSsat5 - 100 mV. At ss, -40 C and 1.62 V this gives 0.720 + 0.062 + 0.050 = 0.832 V at the bottom and 1.62 - 0.25 - 0.104 - 0.078 - 0.100 = 1.088 V at the top. At ff, 125 C and 1.62 V with 1.8 times the current, the top falls to 0.959 V.

## Choice of vcm

We take vcm at the centre of the window that all probed corners share at each supply, rounded to 10 mV. The floor is set by the input pair at ss, -40 C and the ceiling by the PMOS output stack at ff, 125 C with the raised current, so centring splits the margin between the tail and the PMOS devices.

| vdd (V) | shared window (V) | vcm (V) |
|---|---|---|
| 1.62 | 0.832 to 0.959 | 0.90 |
| 1.8 | 0.832 to 1.139 | 0.99 |
| 1.98 | 0.832 to 1.319 | 1.08 |

The values lie near vdd/2 + 90 mV.

## Headroom check

`python3 -m nascol.headroom NETLIST` answers design review items R1 and R5 in operating points. On the bench's own references it runs two crossing corners, each as one ngspice run with one thread in its own folder under build/headroom. With `--bias` the core takes its lines from cgm_bias instead and the bench runs at all 30 points of the grid (`make headroom`, results in the cgm_bias note, section Headroom on the bias block's lines).

| corner | vdd (V) | vcm (V) | bias currents |
|---|---|---|---|
| ss, -40 C | 1.62 | 0.90 | 27 C values (above the 0.75 times of a constant-gm bias, so VGS and VDSsat are pessimistic) |
| ff, 125 C | 1.98 | 1.08 | 1.8 times the 27 C values |

The bench takes the fc_ota subcircuit from the netlist and sizes its own references from the netlist devices, so the bias tracks the corner and the sizes under test.

- vbn comes from a copy of M0 under two copies of the pair device, whose gates sit at vcm, with Itail forced in. M0 then sees the same VDS as in the core.
- vbp comes from a copy of M3 under a copy of M5, with Ip forced through M3 and Itail/2 drawn off between them, so both see the core's currents and voltages.
- vcp comes from a diode of one finger of M5 at twice its length, and vcn from a diode of one finger of M9 at four times its length, both at the branch current (a wide-swing bias).
- The deck holds three copies of the core. Voltage sources hold the outputs of one at vcm (rest), of the next at vcm + 0.25 V and vcm - 0.25 V (hi) and of the last at the mirror image (lo). A differential servo drives the inputs around vcm from the difference of the two source currents, and a common-mode servo drives cmfb through 1 Tohm from their sum, starting from vbcm (a diode copy of M9 at the branch current on the bench's references). Both have a gain of 1e8 V/A and are clamped to the rails, because without the clamp Newton can settle on a false solution with the sink gates at hundreds of volts. A run counts only when each output source carries less than 1 nA.
- Each core stands its CMFB in the amplify state (section CMFB in the amplify state), with its clocks on the bench's vdd and its vcm and vbcm ports on the bench's lines. Until commit f9b5f61 the servo drove cmfb directly and the core had no CMFB. The margins did not move with that change.

The check reads vds, vdsat, id and gm of every BSIM4 instance (for example `@m.xhi.xm1.msky130_fd_pr__nfet_01v8[vdsat]`). BSIM4 reports these in the device's own polarity, so a conducting PMOS shows positive vds, vdsat and id (at tt, M3 reports vds = 0.287 V while its drain sits 0.287 V below vdd). The check uses magnitudes. It fails unless, at both corners and in every case, every device keeps |VDS| above |VDSsat| + 50 mV and the smaller of the M3 and M4 currents is at least 1.25 times the M0 current. A missing value, a number that does not parse, an ngspice error, a transient operating point or a servo that does not settle fails the corner. The command exits 0 only when both corners pass.

The operating point is bounded by counts (itl1 = 500 and ngspice's gmin and source stepping, with gmin lowered to 1e-15 S and a nodeset of 0.6 V on cmfb, see CMFB in the amplify state). When both stepping methods fail, ngspice falls back to a transient operating point that can run for minutes, so the runner also ends a run after 300 s as a hang guard, and that is a failure.

### Results

From `python3 -m nascol.headroom build/netlist/fc_ota.spice` on the schematic's netlist, which printed the same figures as the hand netlist (`tests/cases/headroom/fc_ota_hand.spice`). Margin is |VDS| - |VDSsat| - 50 mV for the case with outp above vcm. The mirror case gives the same figures with M3 to M10 swapped in pairs. At rest every device lies between its two spread figures (M3 and M4 at 40.8 mV and 97.5 mV, the worst at rest), as rerun on commit d472f13.

| device | ss -40 C 1.62 V, VDS / VDSsat (V) | margin (mV) | ff 125 C 1.98 V, VDS / VDSsat (V) | margin (mV) |
|---|---|---|---|---|
| M0 | 0.184 / 0.063 | 71.9 | 0.416 / 0.117 | 248.9 |
| M1 | 1.240 / 0.060 | 1129.6 | 1.238 / 0.116 | 1071.6 |
| M2 | 1.241 / 0.060 | 1130.9 | 1.240 / 0.116 | 1073.7 |
| M3 | 0.196 / 0.104 | 41.3 | 0.326 / 0.178 | 98.3 |
| M4 | 0.194 / 0.104 | 40.0 | 0.324 / 0.178 | 96.3 |
| M5 | 0.774 / 0.077 | 647.1 | 0.824 / 0.132 | 641.5 |
| M6 | 0.275 / 0.078 | 147.6 | 0.326 / 0.133 | 142.3 |
| M7 | 0.397 / 0.074 | 273.1 | 0.307 / 0.145 | 112.2 |
| M8 | 0.894 / 0.072 | 771.9 | 0.802 / 0.141 | 611.2 |
| M9 | 0.253 / 0.124 | 79.0 | 0.523 / 0.238 | 234.4 |
| M10 | 0.256 / 0.124 | 81.9 | 0.527 / 0.238 | 238.8 |

| corner | worst margin | Itail (uA) | Ip (uA) | Ip/Itail | bias lines vbn, vbp, vcp, vcn (V) | result |
|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 40.0 mV (M4) | 7.512 | 9.999 | 1.331 | 0.683, 0.402, 0.222, 1.012 | pass |
| ff, 125 C, 1.98 V | 96.3 mV (M4) | 13.520 | 18.001 | 1.331 | 0.583, 0.979, 0.668, 1.252 | pass |

The tail keeps 71.9 mV at ss, -40 C and 1.62 V, so the input common mode fits nfet_01v8 and the pair does not move to nfet_01v8_lvt.

### Attempts

Each attempt was run with `python3 -m nascol.firstcut attempt N` (since retired), and the figures below are from those runs. Margins are |VDS| - |VDSsat| - 50 mV.

| attempt | change | ss -40 C 1.62 V | ff 125 C 1.98 V | result |
|---|---|---|---|---|
| 1 | plan currents (Itail 8 uA, Ip 10 uA), M7 and M8 nf = 2, M9 and M10 nf = 1, vcp diode from M3 at 4 times its length | M6 -22.6 mV, M9 -0.1 mV, Ip/Itail 1.2481 | M6 -146.5 mV, Ip/Itail 1.2468 | fail |
| 2 | vcp diode from M3 at twice its length | M9 -0.05 mV (49.95 mV above VDSsat), Ip/Itail 1.2478 | worst 56.7 mV (M6), Ip/Itail 1.2481 | fail |
| 3 | Itail 7.5 uA, M7 and M8 nf = 4, M9 and M10 nf = 2 | worst 71.6 mV (M0) | worst 47.5 mV (M6) | pass |
| 4 | vcp diode from M5 at twice its length (final) | worst 40.0 mV (M4) | worst 96.3 mV (M4) | pass |

- In attempt 1 the long vcp diode placed too much of the supply across M3 and M4 and starved M6.
- In attempts 1 and 2 the mirrors gave Ip/Itail just under 1.25 (the pair's drain voltage moves the tail node by a few millivolts, and M0 follows). The ratio needs margin, not equality.
- Attempt 3 passes both corners, but its vcp diode does not follow temperature. At ss, 125 C and 1.62 V (outside the check) it leaves M6 at -23.7 mV (`python3 -m nascol.firstcut corners --attempt 3`, since retired). Attempt 4 takes the vcp diode from the cascode itself, which gives 46.7 mV there and 40.0 mV at the cold corner.

### Corners outside the check

`python3 -m nascol.firstcut corners` (since retired) ran the same bench on the hand netlist at corners that the check does not cover. Gain is the ratio of the 0.5 V differential output to the servoed input difference, a large-signal figure over the swing and not the ac_open result.

| corner | bias currents | vcm (V) | worst margin | gain (dB) | gm of M1 (uS) | result |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | x1 | 0.99 | 53.8 mV (M4) | 76.0 | 72.5 | pass |
| ss, 125 C, 1.62 V | x1 | 0.90 | 46.7 mV (M6) | 72.5 | 60.5 | pass |
| ss, 125 C, 1.62 V | x1.8 | 0.90 | -89.1 mV (M7) | 64.7 | 98.1 | fail |
| ff, 125 C, 1.62 V | x1.8 | 0.90 | -66.0 mV (M7) | 66.1 | 99.7 | fail |
| ff, -40 C, 1.62 V | x0.75 | 0.90 | 34.0 mV (M4) | 74.2 | 64.6 | pass |
| ss, -40 C, 1.98 V | x1 | 1.08 | 40.6 mV (M4) | 77.1 | 82.4 | pass |

The hot corners at 1.62 V fail when the bias current rises by 1.8 times. The window shared at 1.62 V is only 0.83 V to 0.96 V, and the bench's cascode diodes grow faster with temperature than the VDSsat they protect, so M7 (and M6) lose their margin. These corners are in the signoff grid. Before signoff, the cascode bias of cgm_bias must hold VDS of M3 and M9 within about 60 mV to 80 mV above VDSsat over temperature, or the current rise at 125 C must stay nearer 1.5 times, or M3 to M6 must become wider.

## CMFB in the amplify state

Since commit abfd98f the core carries its SC CMFB, with the ports vcm, vbcm, phi1, phi1_b, phi2 and phi2_b after cmfb. Two sense capacitors Cc join outp and outn to cmfb, and two refresh capacitors Cr are charged between vcm and vbcm in phi1 and placed across Cc in phi2. Each is a 5 um by 5 um cap_mim_m3_1 in the current schematic, and every switch is a low-threshold transmission gate.

Every bench that instantiates fc_ota stands the CMFB in the amplify state. phi2 and phi1_b sit at the supply of that core (vddc_rest and vddc_spread in the agreement bench, vdd in the headroom bench) and phi1 and phi2_b at 0 V, so Cr lies across Cc as it does while the output settles. vcm and vbcm come from cgm_bias, or from the bench's references in the headroom bench without `--bias`.

- The common-mode servo of each core drives cmfb through 1 Tohm. In the agreement bench its error is filtered by 1 Tohm and 1 F first, so cmfb sees 1 Tohm to AC ground and the CMFB capacitors stay live in the AC run.
- ngspice puts gmin (1e-12 S by default) across every junction, and the CMFB switches put twelve junctions on cmfb and the nodes behind its phi2 gates. That outweighs the 1 Tohm and pulled cmfb to mid-supply, so both benches set gmin to 1e-15 S and a nodeset of 0.6 V on cmfb.
- While ngspice steps gmin down, the agreement bench's servo must drive cmfb through 1 Tohm against a much larger gmin. Clamped at the rails it lost the operating point at ff and sf, -40 C, and clamped at 10 V it lost 6 of the 35 runs of the locked corners and the 30-point grid, all at -40 C. At 20 V and above all 35 converged, so the servo may swing to 100 V, and a run fails when cmfb ends outside the rails. The headroom bench's servo, clamped at the rails, converged at all 35 points.
- The agreement's UGF prediction adds the sense and refresh capacitors of each output, read from the netlist, to CL and the wiring. The kit's model gives each 53.0 fF at the nominal cap corner, 61.3 fF at high and 45.5 fF at low (2 fF/um2 on a square grown by 0.15 um at nominal), so each output gains 106.1 fF, 122.7 fF and 91.0 fF.

We ran the benches at the five locked corners once on the core without the CMFB and once with it. Without the CMFB, the tree of commit d83babd (the parent of abfd98f) ran on its own schematic, netlisted into a temporary folder:

    python -m nascol.cli agree --netlist TMP/fc_ota.spice --bias build/netlist/cgm_bias.spice --out TMP/agreement -j 2

and its headroom bench ran at the locked corners through `headroom.run_all` with `pvt.block_corner` of each corner, because that commit has no `--locked`. With the CMFB, on commit f9b5f61:

    make agree
    python -m nascol.headroom build/netlist/fc_ota.spice --bias build/netlist/cgm_bias.spice --locked

Each cell gives the figure without the CMFB, then with it. The margin is the least |VDS| - |VDSsat| over the three headroom cases.

| corner | gain at rest (dB) | gain spread (dB) | UGF (MHz) | UGF ratio | load ratio | least margin above VDSsat (mV) |
|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 73.72 / 73.72 | 73.16 / 73.15 | 24.80 / 20.71 | 0.835 | 0.828 | 75.3 / 75.3 (M9, M10) |
| ss, 125 C, 1.62 V, cap high | 72.91 / 72.91 | 71.32 / 71.27 | 20.83 / 17.00 | 0.817 | 0.806 | 90.5 / 90.5 (M9) |
| ff, -40 C, 1.98 V, cap low | 72.88 / 72.88 | 72.56 / 72.53 | 28.26 / 24.16 | 0.855 | 0.849 | 65.0 / 65.0 (M4) |
| sf, -40 C, 1.62 V | 72.73 / 72.73 | 72.17 / 72.17 | 24.73 / 20.70 | 0.837 | 0.828 | 61.4 / 61.4 (M4) |
| fs, 125 C, 1.98 V | 73.86 / 73.86 | 73.14 / 73.10 | 23.00 / 19.17 | 0.833 | 0.828 | 90.7 / 90.7 (M10) |

The load ratio is 510.6 fF over 510.6 fF plus the CMFB's capacitors at the corner's cap corner.

- The UGF falls by 14.5% to 18.3%, close to the ratio of loads. It falls 0.5 to 1.1 points less, because the output node also carries the capacitance of the devices on it, which the 510.6 fF leaves out. The ratios imply 20 fF to 35 fF there.
- The gain at rest does not move (within 0.01 dB). The phi1 gates are held firmly off (the NMOS gate at 0 V against nodes near 0.8 V, the PMOS gate at the supply), so they load the outputs far less than the core's own output resistance, and the phi2 capacitors carry no DC.
- The gain with the outputs spread moves by up to 0.05 dB at these corners. With the outputs spread the two halves differ, so a differential drive also moves the output common mode, and the gain then depends on what holds cmfb at AC. The earlier agreement bench grounded cmfb for AC with 1 F. On the core without the CMFB, the new bench leaves cmfb on the sink gates alone, and the spread gain at ss reads 71.18 dB, 0.14 dB below the earlier bench (commit f9b5f61, the netlist of d83babd with the six ports added to its subcircuit line). With the CMFB, Cc and Cr tie cmfb to the outputs and the figure comes back to within 0.05 dB of the earlier bench here, but not everywhere on the grid (below).
- The margins do not move (within 0.1 mV), and neither did they in all 30 points of `make headroom`. In an operating point the capacitors are open and the switches carry no current, and the servo sets cmfb, so the CMFB reaches the margins only through the output common mode that it leaves, which the transient benches will measure.
- The agreement's UGF error now lies between +4.8% (ss) and +9.6% (sf), against +5.8% to +10.8% before. Every figure is still within its bound, and `make agree` passes with no agreement row on the pending list.

The AC run of the sized core (`python -m nascol.acgrid --sizing DIR --no-doc`) ran on the sizing folder that `nascol size` wrote on commit d83babd. It ran once as written, with the code of d83babd, and once with its fc_ota.spice replaced by the netlist of commit f9b5f61, whose core devices are the same, with the code of f9b5f61. The least gain over the swing fell from 70.98 dB to 70.81 dB (fs, 125 C, 1.62 V, spread), the least UGF from 20.83 MHz to 17.00 MHz (ss, 125 C, 1.62 V), and the least margin stayed at 61.2 mV (M4, hi, ss, -40 C, 1.62 V). The new bench on the core without the CMFB reads 70.73 dB at that point, so the fall comes from how the bench holds cmfb for AC, as above, and not from the CMFB's load. The earlier 1 F held cmfb still, which the column does not. The predictions of `nascol size` then loaded each output with CL and the wiring only, so their UGF lay 26.7% to 32.3% above the simulated one. They now count Cc and Cr on each output, and the AC section of doc/sizing.md (`make ac-grid` on commit 48555cc, with the CMFB) puts them 3.7% to 8.0% above it.

## Second source for the pair gm

The hand figure is the tt, 27 C probe result, gm/ID = 19.3 /V times 3.75 uA, that is 72.4 uS. The operating point of M1 inside the full core on the headroom bench at tt, 27 C, 1.8 V gives 72.5 uS in both cases. The test `test_pair_gm_agrees_with_hand_calculation` runs that bench and requires the ratio to lie between 0.8 and 1.25, which catches a factor of 2 (for example W read per finger instead of in total).

## Tests

`python3 -m pytest tests/test_headroom.py tests/test_spice.py` gave 80 passed on commit d472f13.

- The judging function is tested on made-up device tables: 49 mV above VDSsat fails and 51 mV passes (also with PMOS signs), Ip/Itail of 1.249 fails and 1.251 passes, the smaller of the M3 and M4 currents is used in both orders, and the worst margin is picked with unequal values in both orders and across the cases. The rest case fails at 49 mV and passes at 51 mV, fails on a low Ip/Itail and fails when it is missing from the table.
- On the grid, the least margin of each device is picked over points and over cases with unequal values in both orders, and so is the tightest point. The grid has 30 points, each with the res and cap corner of its process in the locked table, and a missing or garbled locked table fails. The grid run with made-up logs passes, and fails on a missing value, a garbled value, a point left out and a margin of 49 mV.
- A missing device, a non-number (text, None, NaN, infinity, a boolean), a missing case and an empty table fail. A printed log with a device's lines removed or with a garbled number fails, and a servo residual of 1.1 nA fails while 0.9 nA passes.
- The netlist reader rejects a missing instance, other ports, m=2 and a width that is not a number.
- The bench runs for real on the hand netlist and on build/netlist/fc_ota.spice, which `make netlist` builds from the schematic. Both corners pass on both. The test fails when the file is missing.
- The hot corner at low supply (ff, 125 C, 1.62 V with 1.8 times the current) runs on the schematic's netlist and is required to fail on the bench's references (`test_hot_corner_at_low_supply_on_bench_references`). The same corner on the lines of cgm_bias passes (`test_hot_corners_at_low_supply_on_the_bias_lines`, in the cgm_bias note).
- The parser tests cover a good line, garbled numbers, a missing name, a name printed twice, an ngspice error exit, a value that was never printed, ngspice missing from PATH and a missing kit.

Not run: Monte Carlo of the offset, the AC, noise and transient benches, the CMFB, and any extracted netlist.

## CMFB transient

The SC CMFB holds the output common mode with charge alone. The sense capacitors XCCP and XCCN join outp and outn to cmfb, the gate node of the sinks M9 and M10. In phi1 the refresh capacitors XCRP and XCRN are charged between vcm (rtp, rtn) and vbcm (rbp, rbn), and in phi2 they are placed across the sense capacitors (rtp to outp, rtn to outn, rbp and rbn to cmfb). Each phi2 moves the voltage across Cc towards vcm - vbcm and so moves the output common mode towards vcm.

### Bench

The testbench is xschem/benches/cmfb.sch. It places cgm_bias and fc_ota by name, loads each output with CL (design.load, 500 fF), and ties inp and inn to the vcm line of cgm_bias. The differential path has no servo. Each clock is a preamble pulse source in series with a row pulse source, and phi1_b and phi2_b are vdd less phi1 and phi2, so every clock swings between vss and the core's vdd. The edges take 1 ns.

| time | phi1 | phi2 |
|---|---|---|
| 10 preamble cycles of 420 ns (10 ns gap, 200 ns phi1, 10 ns gap, 200 ns phi2) | pulses | pulses |
| autozero, 1 us after a 10 ns gap | high | low |
| amplify, 2.5 us after a 10 ns gap | low | high |

The timing comes from specs/column.toml (timing.refresh_cycles, refresh_phase, non_overlap, autozero and amplify), so the run lasts 7.72 us. In the operating point a current source on cmfb (bservo) sets the output common mode 200 mV above vcm, which puts on Cc the charge that this offset needs. The source conducts only at time zero, as an .ic would, and an .ic cannot be used because vcm is not known before the operating point. Its gain of 300 is limited to 0.3 V either side of vbcm by a tanh, which keeps Newton on a smooth curve.

The deck prints these figures as `name = number` lines. All errors are the output common mode, (outp + outn) / 2, against vcm.

| figure | meaning |
|---|---|
| cm_initial_mv | error in the operating point, which must lie within 5 mV of 200 mV |
| sink_offset_mv | cmfb - vbcm in the operating point |
| cm_cycle_1_mv to cm_cycle_10_mv | error at the end of each preamble phi2, just before its falling edge |
| cm_autozero_mv | error at the end of autozero |
| cm_end_mv | error at the end of amplify |
| step_mv, step_at_ns | largest change of the output common mode across one clock edge (1 ns), and where that edge starts |

The step is read at the seven edges of the last preamble cycle and of the row. On earlier phi2 edges the correction of the start offset is still large and would hide the injection.

`make cmfb` runs `python -m nascol.cmfb`. It netlists the bench with xschem, strips the cells that xschem expands, and includes build/netlist/fc_ota.spice and cgm_bias.spice instead, so `--core` can name an extracted netlist. A netlist whose ports are not in the symbol's order is refused. The runner reads the corners from the locked table (nascol/pvt.py) and runs each process with its res and cap corner at -40 C and 125 C and at 1.62 V and 1.98 V, plus one run at tt, 27 C, 1.8 V for the hand ratio. Each run has its own folder under build/cmfb, one ngspice thread and at most 2 ns per step, so it holds at least 3,860 points. Two runs go at a time by default (`-j` takes up to 3). A run fails when a figure is missing or not a number, when the start lies outside its band, or when cm_cycle_10_mv is more than 5 mV from zero. The tt run at 1.8 V is not held to the 5 mV bound. The command prints the worst corner of each figure and exits 1 when any run fails or the hand ratio misses.

### Results

`make cmfb` on commit 5001eb6 ran 21 runs in 16 s, two at a time, and passed: every corner ends the preamble within 5 mV of vcm. The run covers both supplies of the grid, 1.62 V and 1.98 V, at each temperature.

| corner | cycle 1 (mV) | cycle 5 (mV) | cycle 10 (mV) | end of amplify (mV) | end of autozero (mV) | cmfb - vbcm (mV) | worst step (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C 1.62 V | 133.22 | 27.78 | 3.67 | 2.33 | 8.87 | -0.29 | -0.22 |
| tt -40 C 1.98 V | 125.45 | 26.85 | 3.89 | 2.49 | 20.37 | -0.27 | -0.59 |
| tt 125 C 1.62 V | 134.24 | 27.55 | 3.45 | 2.14 | 7.14 | -0.45 | -0.14 |
| tt 125 C 1.98 V | 126.89 | 24.97 | 3.17 | 1.94 | 17.60 | -0.41 | +0.25 |
| ss -40 C 1.62 V (res high) | 132.49 | 27.07 | 3.52 | 2.23 | 8.31 | -0.29 | -0.29 |
| ss -40 C 1.98 V (res high) | 128.85 | 27.27 | 3.74 | 2.36 | 13.92 | -0.27 | -0.61 |
| ss 125 C 1.62 V (res high) | 132.97 | 27.11 | 3.40 | 2.11 | 7.38 | -0.45 | +0.07 |
| ss 125 C 1.98 V (res high) | 126.57 | 24.35 | 2.94 | 1.73 | 16.24 | -0.41 | -0.38 |
| ff -40 C 1.62 V (res low) | 134.59 | 28.25 | 3.75 | 2.39 | 8.56 | -0.29 | -0.10 |
| ff -40 C 1.98 V (res low) | 122.00 | 24.51 | 3.04 | 1.90 | 26.01 | -0.27 | -0.45 |
| ff 125 C 1.62 V (res low) | 136.57 | 28.63 | 3.73 | 2.34 | 5.81 | -0.45 | -0.29 |
| ff 125 C 1.98 V (res low) | 128.81 | 25.71 | 3.61 | 2.30 | 16.78 | -0.42 | -0.26 |
| sf -40 C 1.62 V | 130.30 | 28.63 | 4.08 | 2.58 | 13.88 | -0.29 | -0.51 |
| sf -40 C 1.98 V | 124.66 | 27.61 | 3.93 | 2.38 | 21.55 | -0.28 | -0.91 |
| sf 125 C 1.62 V | 127.86 | 24.10 | 3.02 | 1.74 | 16.14 | -0.46 | -0.38 |
| sf 125 C 1.98 V | 123.93 | 27.48 | 4.11 | 2.52 | 23.05 | -0.42 | -0.80 |
| fs -40 C 1.62 V | 136.43 | 29.77 | 4.26 | 2.88 | 4.83 | -0.28 | +0.39 |
| fs -40 C 1.98 V | 134.25 | 26.54 | 3.28 | 2.08 | 6.83 | -0.26 | -0.12 |
| fs 125 C 1.62 V | 138.71 | 29.95 | 4.03 | 2.66 | 1.20 | -0.44 | +0.73 |
| fs 125 C 1.98 V | 135.84 | 27.82 | 3.53 | 2.22 | 4.69 | -0.41 | -0.36 |
| tt 27 C 1.8 V (not gated) | 128.88 | 24.91 | 3.09 | 1.91 | 14.57 | -0.33 | -0.28 |

- The worst error after the preamble is 4.26 mV (fs, -40 C, 1.62 V), the worst at the end of amplify 2.88 mV at the same corner, the worst at the end of autozero 26.01 mV (ff, -40 C, 1.98 V), and the worst step -0.91 mV (sf, -40 C, 1.98 V).
- The refresh capacitors are smaller than the sense capacitors (nascol size, doc/sizing.md), so each cycle leaves about two thirds of the error, and what is left after ten cycles is the decay of the 200 mV start, not an offset. vbcm stands 0.26 mV to 0.46 mV below the sink gate voltage at every corner.
- The first two forms of the vbcm leg left 2.97 mV to 7.14 mV (a diode of M9, commit 462319b) and 0.36 mV to 3.92 mV (M9 under a copy of M7, commit c52a1e1) of offset at 1.62 V, which the refresh cannot remove. With the diode, 7 of the 10 corners at 1.62 V ended the preamble more than 5 mV from vcm. cgm_bias now makes vbcm from one half of the core (doc/bias.md, section vbcm).
- The falling edge of phi2 leaves charge on cmfb, and the loop turns it into a move of the output common mode over the next 100 ns to 200 ns, which the next phi2 takes back. The direct step across each edge stays below 1 mV, but the output common mode at the end of autozero lies up to 26 mV from vcm, so the offset is stored at that common mode. The case is listed as nascol:case:cmfb_autozero_cm.

### Hand ratio of one refresh cycle

The loop brings cmfb back to the gate voltage that the sinks need at the end of every phase. The charge of the cluster cmfb, rbp and rbn is conserved through each phi2, so a capacitor from the cluster to a driven node (vss, a clock or a bias line) returns the same charge each cycle and cannot change the ratio. It only moves the settled error. The part of the error that one cycle leaves is then

    r = C(cluster to outputs) / (C(cluster to outputs) + C(cluster to rtp and rtn))

which for the drawn circuit is Cc / (Cc + Cr). `nascol.cmfb` reads every capacitor element of a netlist (`--capacitors`, the core netlist by default) and adds the models' own capacitances of its kit devices from one operating point at tt, 27 C, 1.8 V in the amplify state (the MIM value, the gate capacitances of each FET to drain, source and bulk and its junctions). It sums the capacitors that touch each node and between the node groups.

On the schematic netlist build/netlist/fc_ota.spice, with the models' capacitances alone, `make cmfb` on commit 5001eb6 gave the figures below. The MIM capacitors read 38.72 fF (Cc) and 18.00 fF (Cr), the kit's 2 fF/um2 over the drawn sides each grown by 0.15 um, as a test checks.

| node | all capacitance (fF) | besides Cc and Cr (fF) | mostly |
|---|---|---|---|
| cmfb | 829.06 | 751.62 | gates of M9 and M10 |
| rbp, rbn | 18.46 | 0.46 | switch junctions |
| rtp, rtn | 18.85 | 0.85 | switch junctions |
| outp, outn | 47.27 | 8.55 | M5, M6, M7, M8, switches |

The hand ratio is 77.44 / (77.44 + 36.00) = 0.6827. The least-squares ratio of each cycle's change of the error to the one before it, from the tt, 27 C, 1.8 V run, is 0.6319, 8.0% below. `make cmfb` fails when the two are more than 20% apart, which a factor of 2 would be. The cause of the 8% is not found (nascol:case:cmfb_hand_ratio). With the equal 5 um capacitors of the first drawing the two read 0.5000 and 0.4732 (commit 462319b), 5.7% apart in the same sense.

The extracted netlist of the sign-off run (build/signoff/column/netlists/fc_ota.spice of commit 45191cd's tree, extracted with "rc") was run once through the same runner, as core and as capacitor source (`python -m nascol.cmfb --core X --capacitors X`, with X a copy of that netlist, on commit 9842d76's code). The reader joins the pieces that resistance extraction names NET__labelN. The hand ratio reads 0.6696 (86.78 fF to the outputs against 42.83 fF to the refresh plates, the wiring included) against 0.7548 simulated, 11.3% apart. The extracted cell does not hold the 5 mV bound: 10 of the 20 corners end the preamble between -14.5 mV (sf, -40 C, 1.62 V) and -5.3 mV from vcm, the step at a phase edge grows to -5.4 mV, and the end of autozero to 66.7 mV (ff, -40 C, 1.98 V). cmfb - vbcm also spreads from -7.4 mV (sf) to +6.5 mV (fs), against the schematic's -0.46 mV to -0.26 mV, because the laid-out core meets a vbcm half-core that is not laid out yet. The case is listed as nascol:case:cmfb_extracted, and CI runs `make cmfb` on the schematic netlist only.

To check that parasitics to driven nodes leave the ratio alone, we added capacitors to hand-edited copies of the tt deck (in build/probe_par, not committed) and ran them once.

| added | ratio | error after the preamble (mV) |
|---|---|---|
| nothing | 0.4732 | 6.09 |
| 1 pF from cmfb to vss | 0.4806 | 6.11 |
| 100 fF from rbp and from rbn to vss | 0.4808 | 17.77 |
| 100 fF from rtp and from rtn to vss | 0.4786 | 6.45 |

The ratio holds, but a parasitic Cpb on the rbp and rbn plates scales the vbcm offset by 1 + Cpb / Cr (6.02 mV times 2.89 is 17.4 mV, against 17.77 mV simulated). The refresh capacitors must therefore keep their top plate (c0, capm) on rbp and rbn, and the extracted netlist must be read again for this term once the layout exists.

### Tests of the CMFB transient

`python -m pytest tests/test_cmfb.py` gave 48 passed on commit 9842d76, in under a second.

- The bound after the preamble passes at 4.99 mV and fails at 5.01 mV of either sign, and the start passes at 195.01 mV and 204.99 mV and fails at 194.99 mV and 205.01 mV. The hand ratio passes at 0.801 and 1.199 times the simulated one and fails at 0.799 and 1.201 times, at 2 and 0.5 times, and against a ratio that is not a number.
- The worst corner is picked with unequal values in both orders, and an empty list or a value that is not a number fails.
- A log with a figure missing, garbled, printed as nan or printed twice fails, and so does a figure that is not a number in the judgement.
- The capacitor reader is run on a netlist in the form Magic writes (tests/cases/cmfb/capacitors.spice), whose node sums and hand ratio were added up by hand. A capacitor value that is not a number, a missing cell and a missing file fail.
- The bench is netlisted with xschem and its instances checked, a core netlist in another port order is refused, and the MIM capacitance of the capacitance run equals 2 fF/um2 on the drawn sides each grown by 0.15 um.

Not run: Monte Carlo, and the extracted netlist in CI.

## Layout

`make layout` runs nascol/layout/fc_ota.py, which reads the sizes from the schematic's netlist, has Magic draw each kind of device once with its own generator to read the terminal positions, and then writes the Magic Tcl of the cell. Magic saves build/mag/fc_ota.mag, build/gds/fc_ota.gds and build/lef/fc_ota.lef.

- Every device other than the pair is one generator device with all its fingers and its own guard ring (p-tap on vss for NMOS, n-tap on vdd for PMOS).
- The devices stand in three columns. The left column holds the output branch of outn (M9, M7, M5, M3 from the bottom), the right one mirrors it for outp, and the middle holds M0 under the pair. The PMOS wells of each column merge.
- The pair is two rows of single fingers. For M1 (A) and M2 (B) of nf = 4k each, the lower row holds k ABBA groups and the upper row k BAAB groups, so the first cut (k = 1) reads DABBAD over DBAABD. The dummy (D) at each end of each row has its gate, source and drain strapped to the ring. Every finger has its source on the left, so all fingers carry current in the same direction. A p-tap ring on li and met1, drawn by the kit's ring procedure, surrounds the pair and the dummies. A pair whose nf is not a multiple of 4 is refused.
- The straps of a device narrower than 3.6 um between its outer source and drain stripes are widened to 3.6 um, centred on the device, so that five met3 stubs can land on it side by side. A single-finger tail device is one such case.
- Inside each device met1 joins the gate contacts and met2 straps join the sources, the drains and the gates. Between devices each terminal rises on a met3 stub to a met4 trunk, one trunk per net.
- The router takes one net at a time, the net with the narrowest landing first, and gives it the first stubs and trunk that keep their spacing. A net that finds no room is moved to the head of the order and the routing starts again from the placed devices, at most once for each net. The default core routes in the first order.
- The ports are labelled on their met4 trunks in the top cell, and the internal nets tail, fn, fp, sn and sp carry plain labels.

### CMFB

The core routes on met3 stubs and met4 trunks over its devices, and a MIM capacitor needs met3 under it and met4 over it. We place the CMFB beside the core, to the right of the outp column, rather than re-route the core below met3 under the capacitors. The block is 40.9 um wide and stands within the core's height.

- The eight switches stand in columns, one transmission gate per column, with the NMOS half (nfet_01v8_lvt) in a row at the bottom of the cell and the PMOS half (pfet_01v8_lvt) in a row above it. The columns hold, from the left, outp to rtp, vcm to rtp, cmfb to rbp and vbcm to rbp, and then the same four for the n side.
- Each switch is one generator finger with its own guard ring. A finger narrower than 1 um has no room for two straps one above the other, so its stripes take a via1 on the diffusion's centre line and one met2 strap leaves to the left and the other to the right. Both halves of a gate put the same node on the left, and a stub that crosses a strap of its own net takes a via2 there instead of a second stub. In the layout of commit 383e4f6, 11 of the 16 PMOS straps of the switches sit on the stub of the NMOS strap below them. Switches of 1 um and wider are strapped as the core devices are.
- The generator leaves the met1 sides of such a small ring 0.08 um apart at the corners, below the 0.14 um of met1.2, so every switch ring is closed with a frame of met1. Met1 bars join the rings of each row, so the row reaches vss (NMOS) or vdd (PMOS) through one stub.
- The four capacitors stand in a row at the top of the cell (CCP, CRP, CRN, CCN from the left), with their bottoms aligned. The bottom plate (c1, met3) is reached by a met3 stub that runs into it from below. The top plate (c0, capm and met4) gets a met4 tab down past the bottom plate, and a via3 at its end drops to the stub. The kit's Magic technology extracts sky130_fd_pr__cap_mim_m3_1 with the capm terminal first and the met3 terminal second, which is the order of c0 and c1 in the schematic.
- Any met3 of another net keeps 1.25 um from a bottom plate, because capm.2b_a asks 1.2 um from the plate and capm.11 asks 1.34 um from the capm, which lies 0.2 um inside the plate. Neighbouring plates are 1.5 um apart.
- vcm, vbcm, phi1, phi1_b, phi2 and phi2_b have met4 trunks over the switch rows and carry their port labels there. outn, cmfb, vdd and vss run across the core into the block, and rtp, rbp, rtn and rbn carry plain labels.
- Two met3 or met4 shapes of one net either overlap or keep the full spacing, because the rule applies to every pair of shapes that do not touch.
- Two stubs of one net can overlap by less than a via, which would leave their via2 areas closer than 0.12 um or their via3 areas closer than 0.08 um. Such areas in one row or column are drawn as one, and Magic places the cuts in it.

Every size is read from the netlist. On the tree of commit 383e4f6, before it was committed, we also built the cell with 8 um by 8 um capacitors and 2 um switches, and with 3 um by 3 um sense and 3 um by 8 um refresh capacitors and 0.84 um and 1 um switches (copies of the netlist, not committed). `signoff run signoff/column.toml --only drc,lvs -j 2` passed both, at 165.405 um and 161.985 um wide.

On the core that `nascol size` chooses for a settling target of 1 us (tests/cases/layout/fc_ota_relaxed.spice), the stubs of vcm, rtp and rbp, two of them on their way up to the capacitors, leave phi1_b no place on the gate strap of M14 at any trunk height. The first order therefore finds no route for phi1_b, and the fourth order routes. On commit 91a2642 we built four size sets, the default in the working tree and the others each in a scratch copy of the tree with its netlist in build/netlist (not committed). `python -m nascol.layoutcheck` and `signoff run signoff/column.toml --only drc,lvs -j 2` passed all four, and LVS matched 31 devices and 17 ports in each.

| size set | first order | cell size |
|---|---|---|
| default core | routes | 162.345 um by 25.315 um |
| core for 1 us settling (Cc 2.9 um, Cr 2 um, 0.42 um switches) | no route for phi1_b, routes in the fourth | 122.385 um by 25.315 um |
| default core, 8 um by 8 um capacitors, 2 um switches | routes | 165.405 um by 25.315 um |
| default core, 3 um by 3 um Cc, 3 um by 8 um Cr, 0.84 um NMOS and 1 um PMOS switches | no route for phi2_b, routes in the second | 159.865 um by 25.315 um |

Before the via areas were joined, the last set failed drc on via3.2, with two via3 of one net 0.03 um apart.

tests/test_route.py builds the layout of fc_ota_relaxed.spice and runs the layout check on it. It also checks the order of nets, a net that never routes, and the joining of via areas just inside and at their spacing, without Magic. `python -m pytest tests/test_route.py` gave 11 passed, and the whole suite 1071 passed and 3 expected failures, on the tree of commit 9ad79e1.

A script that is not committed also ran the router of commit 60efa1b, without Magic's final run, on 400 size sets. They hold the default core and the core for 1 us settling, square capacitors (Cc from 2 um to 8 um, Cr from 2 um to 5 um) and the switch widths of nascol.cmfb_sizing, one width for all switches in 240 sets and a random width for each half of each switch in the other 160. The first order left a net without a route in 119 sets, and every set routed within 7 orders. 52 of the sets, 26 of them from among those 119, were built and passed the layout check and `--only drc,lvs` on that commit.

### Sign-off

![fc_ota with its CMFB](fc_ota/layout.png)

The picture is the layout of commit 45191cd, written by `make views` (nascol/layout/picture.py). The core stands on the left, the CMFB on the right, with its capacitors in the top row and its switches in the two rows below.

The cell is 162.345 um by 25.315 um (views/lef/fc_ota.lef). The column pitch row asks 20 um, so the cell is about 8 pitches wide, and the core alone (120 um) is already 6. The pitch row is measured on cds_column, which is not laid out yet.

`signoff run signoff/column.toml -j 3` on commit 45191cd ended SIGNOFF OPEN: drc, lvs, pex, lef, rebuilt and the six faults passed, and spec stays open because its benches are not built (signoff/pending). The sized core without its CMFB was run on the working tree of commit 28358d7, and the first cut's figures are from the full sign-off run of the earlier commits.

| figure | with CMFB (45191cd) | sized core | first cut |
|---|---|---|---|
| cell size | 162.345 um by 25.315 um | 120.02 um by 25.315 um | 47.97 um by 25.315 um |
| fc_ota.area_um2 | 4099.4 | 3028.9 | 1211.7 |
| fc_ota.wiring_fF (rc extraction) | 510.1 | 381.2 | 182.8 |
| LVS | 31 devices and 17 ports match | 11 devices and 11 ports match | 11 devices and 11 ports match |

`python -m nascol.wiring build/signoff/column/netlists/fc_ota.spice` sums the capacitors of the extracted netlist of that run that touch each net, a coupling capacitor counted on both of its nets. The capacitors add up to 510.1 fF, the same as signoff's wiring_fF.

| net | wiring capacitance (fF) | net | wiring capacitance (fF) |
|---|---|---|---|
| outp | 29.2 | outn | 41.4 |
| rtp | 8.8 | rtn | 12.2 |
| rbp | 9.6 | rbn | 11.6 |
| cmfb | 99.5 | tail | 37.0 |
| fp | 47.4 | fn | 49.5 |
| sp | 21.1 | sn | 20.6 |
| inp | 25.7 | inn | 25.8 |
| phi1 | 12.3 | phi1_b | 13.6 |
| phi2 | 11.6 | phi2_b | 13.8 |
| vcm | 8.3 | vbcm | 8.6 |
| vbn | 2.9 | vbp | 49.8 |
| vcn | 45.5 | vcp | 34.8 |
| vdd | 161.4 | vss | 218.1 |

The two outputs no longer load equally. On the first cut outn and outp carried 10.6 fF each, and now outn carries 12.2 fF more than outp, because its trunk runs from the left column across the whole core to the CMFB block. The design file therefore loads each output with 42 fF of wiring (specs/column.toml, column.wiring), and the difference is listed as nascol:case:output_wiring. The n side of the block (rtn, rbn) is also 2 fF to 3 fF above the p side. cmfb gathers the sink gates of both columns, both sense capacitors and two switches on one long trunk.

The fault tests/faults/no_cmfb_cap.patch leaves CCN out of the layout. In that run lvs caught it (three cap_mim_m3_1 in the layout against four, the top plate missing on cmfb and the bottom plate on outn), and the clean copy passed lvs. The other five faults were caught as well, swap_ss_ff by the bias rows of `make agree`.

`make check-layout` runs our own check of the pair (nascol/layoutcheck.py) on the GDS. On the build of commit 383e4f6 it reported a closed p-tap ring on vss around all 36 pair and dummy gates, a dummy at both ends of both rows, and the centroids of M1 and M2 both at (59.955, 8.280) um, so dx and dy are 0.

### Vias

Each terminal of a device rises from met1 to its met2 strap through via1 cuts, one over each gate pad and one on each source or drain stripe. A device of nf fingers has nf + 1 stripes, with the sources on the even stripes and the drains on the odd ones, and each single-finger unit of the pair has one cut of each kind. A guard ring reaches its bulk net through one via1, under the met3 stub that the router lands on one of its sides. The dummies of the pair have no via1, because their gate, source and drain join the ring on met1. A switch of the CMFB has one stripe on each side of its single finger and one gate pad, so each of its terminals stands on one via1, and the met1-joined rings of each switch row share one via1.

`make vias` runs `python -m nascol.vias build/gds/fc_ota.gds --netlist build/netlist/fc_ota.spice`, which counts the cuts in the GDS. It follows each via1 down through met1 and li1 to the poly, diffusion or tap below it and up to the labelled met4 trunk of its net. Each generated transistor cell is matched to one of M0 to M26 by its model and its three nets, so the sixteen switches are counted with the core. Rings that li1 and met1 join count as one, with every device inside them. The four MIM capacitors are left out and named in the output, because their plates are met3 and met4 and carry no via1. The count checks only that the layout holds as many generated capacitors as the netlist. A via3 over capm is taken to join the top plate to met4, so the two plates stay two nets. The count stops with an error on a via1 whose net is not the netlist's net for the terminal below it, on one that reaches two devices, on a cell that matches no device, and on a capacitor count that differs.

`make vias` on commit 383e4f6 gave the table below. For M1 and M2 the cuts are summed over the 16 units of each device, and the two devices share the pair's ring. The two devices of each other group gave the same counts, and the core's counts are those of commit 7014ef3.

| device | gate | source | drain | ring |
|---|---|---|---|---|
| M0 | 2 | 2 | 1 | 1 |
| M1, M2 | 16 | 16 | 16 | 1 (shared) |
| M3, M4 | 13 | 7 | 7 | 1 |
| M5, M6 | 8 | 5 | 4 | 1 |
| M7, M8 | 10 | 6 | 5 | 1 |
| M9, M10 | 18 | 10 | 9 | 1 |
| M11 to M26 (each) | 1 | 1 | 1 | 1 (one for each row of eight) |

The run found 353 via1 on device terminals, 12 on the ten core rings and the two switch rows, and 4 dummies. In the core the fewest are at M0, with 2 on its gate (vbn), 2 on its source (vss) and 1 on its drain (tail). Every switch stands on 1 via1 at each terminal. A hand count from the placement rules of nascol/layout/fc_ota.py, as given in the first paragraph, gives the same figure at every terminal and ring.

tests/test_vias.py builds a two-device layout in a temporary folder and checks the counts, a dropped gate via1 (one fewer) and a dropped ring via1 (zero). It also checks the least pick with unequal values in both orders, and that a missing or garbled GDS, a missing netlist, a missing cell and a device that cannot be matched each fail. `python -m pytest tests/test_vias.py` gave 15 passed on the tree of commit e25bc19 before it was committed. The tests now also count a pair of nfet_01v8_lvt devices, count two rings joined by a met1 bar as one ring with two via1, keep the plates of a MIM capacitor on two nets (its via3 over capm would short them otherwise), name the capacitor they leave out, and fail when the layout holds a capacitor that the netlist lacks or the other way round. `python -m pytest tests/test_vias.py` gave 21 passed on commit 383e4f6. On a copy of the GDS with one gate via1 of M0 removed by a klayout script that is not committed, the count read 1 at the gate of M0 and 304 on the terminals, and `python -m nascol.layoutcheck` passed on that copy.

Nothing checks for a single via, neither `make check-layout` nor signoff's drc, lvs or pex. The met1 bar over the gate pads joins every finger, so a lost gate via1 leaves the circuit unchanged. On the first cut, the third review dropped the first gate via1 of the nine devices outside the pair, and make check-layout and signoff's drc, lvs and pex all passed, with only the rebuilt LEF differing from views/lef/fc_ota.lef. That was not repeated on the sized core, and signoff was not run on the copy above. The switches of the CMFB add 48 terminals on a single via1 each. The cases are listed as nascol:case:single_gate_vias and nascol:case:single_ring_vias in signoff/pending.

## ac_open bench

The gain row of the specification is measured by the testbench xschem/benches/ac_open.sch. `make benches` netlists it with xschem into build/benches/ac_open.spice, a top-level deck that places cgm_bias and two fc_ota cores by name. signoff replaces the cells with its own netlists, so fc_ota runs extracted with parasitics rc and cgm_bias on its schematic until it is laid out.

| group | contents |
|---|---|
| supply | vdd at the run's supply, vss at 0 V |
| clocks | the amplify state, with phi2 and phi1_b at vdd and phi1 and phi2_b at vss |
| bias | cgm_bias, which drives vbn, vbp, vcp, vcn, vcm and vbcm of both cores |
| core at rest (xrest) | outputs servoed to vcm with no difference between them |
| core spread (xspread) | outputs servoed to vcm + 0.25 V (outp) and vcm - 0.25 V (outn) |
| loads | 500 fF from each output of each core to vss |
| input servo | 10 times the output difference less its target, clamped to 0.5 V, through 1 Tohm and 1 F, sets inp and inn either side of vcm |
| common-mode servo | the output common mode less vcm through 1 Tohm and 1 F, times 1e6 and clamped to 1 kV, drives cmfb through 1 Tohm |
| AC input | 1 V on acin, applied as +0.5 and -0.5 of it to inp and inn |

Both servos have their corner near 1.6e-13 Hz, so at 1 Hz, where the gain is read, they are inert. The inputs follow a copy of vcm and draw nothing from the line. The deck sets gmin to 1e-15 S, because the junctions of the CMFB switches would otherwise outweigh the 1 Tohm into cmfb.

The common-mode servo first had the agreement's gain of 1000 and a 100 V clamp. At 125 C the servo must supply about 36 pA to cmfb, which 1 Tohm carries only with 36 V across it, so the outputs stood 35.8 mV above vcm at every 125 C run and no gain was printed. The current is the leakage of the switch junctions on cmfb and on the refresh plates behind it. The schematic netlists of make agree and make ac-grid carry no junction areas, and there the servo held with 3.4 pA. With a gain of 1e6 the error is 0.036 mV.

The deck prints these figures.

| figure | meaning |
|---|---|
| servo_mv | largest error of the four servoed output voltages |
| gain_rest_db | differential gain of xrest at 1 Hz |
| gain_spread_db | differential gain of xspread at 1 Hz |
| gain_db | the lower of the two, which the gain row judges |
| ugf_hz | where the gain of xrest crosses 0 dB, from a sweep at 10 points a decade |

A run whose servo_mv exceeds 1 mV, or whose cmfb nodes leave the rails, prints no gain and so fails the row.

The operating point starts from a .nodeset on every bias line, output, cmfb node and labelled inner node of the cores (fn, fp, sn, sp, tail, rtp, rtn, rbp, rbn) and of cgm_bias. The guesses are straight lines in vdd and temperature, fitted to the solved points of the schematic at the 30 runs. The control block copies the run's temperature into the parameter celsius with alterparam and reset. With guesses on the outputs and five nodes of cgm_bias alone, ngspice fell back to gmin stepping, which took about 2,500 iterations and 55 s of CPU on the two extracted cores. Guesses that ignored temperature fell back to it at -40 C. With the fitted guesses the operating point took 6 to 9 iterations at the 30 runs of the schematic, and 7 and 8 in the two extracted runs that we counted. A guess on a node that does not exist is ignored by ngspice, so a later layout of cgm_bias only slows the run.

### Results

`signoff run signoff/column.toml --only spec -j 3` on commit 7daebea ran the bench at the 30 points of the gain row. Every run printed its gain, with servo errors of 0.011 mV to 0.036 mV. The least gain is 69.64 dB with the outputs spread at fs, 125 C, 1.62 V, and the largest 74.88 dB, so item gain/schematic passes the 60 dB row. Item gain fails and stays on the pending list, because the bench holds cgm_bias, which has no layout yet. The least UGF is 16.78 MHz at ss, 125 C, 1.62 V.

### Comparison with the AC grid run

`python -m nascol.acopen` compares the figures of the sign-off run with build/sizing/ac.csv of `make ac-grid`, which runs the agreement's AC bench on the schematic netlists with the same servos, clocks and gmin, on 542 fF a side (CL and the design's wiring allowance) and with the gain read at 10 Hz. We ran `make ac-grid` on commit 721eb8e, whose figures equal those in doc/sizing.md. Each cell gives the bench on the extracted core, then the grid run.

| point | gain at rest (dB) | gain spread (dB) | UGF (MHz) |
|---|---|---|---|
| tt -40 C 1.62 V | 72.53 / 72.58 | 71.94 / 71.99 | 20.97 / 21.71 |
| tt -40 C 1.98 V | 72.85 / 72.89 | 72.54 / 72.56 | 22.32 / 23.04 |
| tt 27 C 1.62 V | 73.31 / 73.36 | 72.44 / 72.50 | 19.95 / 20.75 |
| tt 27 C 1.98 V | 73.87 / 73.91 | 73.40 / 73.42 | 21.05 / 21.78 |
| tt 125 C 1.62 V | 72.89 / 72.92 | 71.26 / 71.32 | 18.11 / 18.71 |
| tt 125 C 1.98 V | 73.85 / 73.89 | 73.01 / 73.02 | 18.83 / 19.45 |
| ss -40 C 1.62 V | 72.30 / 72.62 | 71.70 / 72.01 | 19.53 / 20.55 |
| ss -40 C 1.98 V | 72.63 / 72.96 | 72.34 / 72.65 | 20.65 / 21.76 |
| ss 27 C 1.62 V | 73.10 / 73.37 | 72.21 / 72.49 | 18.63 / 19.56 |
| ss 27 C 1.98 V | 73.67 / 73.96 | 73.24 / 73.50 | 19.49 / 20.52 |
| ss 125 C 1.62 V | 72.70 / 72.91 | 71.05 / 71.27 | 16.78 / 17.57 |
| ss 125 C 1.98 V | 73.70 / 73.93 | 72.93 / 73.13 | 17.49 / 18.29 |
| ff -40 C 1.62 V | 72.82 / 72.59 | 72.22 / 72.01 | 22.83 / 23.18 |
| ff -40 C 1.98 V | 73.12 / 72.88 | 72.80 / 72.53 | 24.19 / 24.60 |
| ff 27 C 1.62 V | 73.58 / 73.39 | 72.70 / 72.53 | 21.79 / 22.18 |
| ff 27 C 1.98 V | 74.12 / 73.92 | 73.62 / 73.39 | 22.90 / 23.32 |
| ff 125 C 1.62 V | 73.10 / 72.97 | 71.45 / 71.35 | 19.59 / 20.04 |
| ff 125 C 1.98 V | 74.06 / 73.90 | 73.13 / 72.93 | 20.41 / 20.88 |
| sf -40 C 1.62 V | 74.47 / 72.73 | 73.91 / 72.17 | 21.16 / 21.28 |
| sf -40 C 1.98 V | 74.72 / 72.95 | 74.39 / 72.59 | 22.56 / 22.62 |
| sf 27 C 1.62 V | 74.92 / 73.50 | 74.08 / 72.67 | 20.13 / 20.40 |
| sf 27 C 1.98 V | 75.40 / 73.95 | 74.88 / 73.39 | 21.26 / 21.46 |
| sf 125 C 1.62 V | 74.19 / 73.08 | 72.63 / 71.54 | 18.25 / 18.46 |
| sf 125 C 1.98 V | 75.06 / 73.90 | 74.05 / 72.85 | 18.99 / 19.22 |
| fs -40 C 1.62 V | 70.61 / 72.41 | 69.95 / 71.75 | 20.76 / 22.15 |
| fs -40 C 1.98 V | 70.99 / 72.83 | 70.70 / 72.52 | 22.05 / 23.47 |
| fs 27 C 1.62 V | 71.70 / 73.19 | 70.73 / 72.22 | 19.80 / 21.12 |
| fs 27 C 1.98 V | 72.33 / 73.86 | 71.90 / 73.42 | 20.82 / 22.11 |
| fs 125 C 1.62 V | 71.55 / 72.71 | 69.64 / 70.81 | 17.96 / 18.96 |
| fs 125 C 1.98 V | 72.63 / 73.86 | 71.90 / 73.10 | 18.66 / 19.69 |

The command reads 24 of the 60 gains more than 0.5 dB apart, all at sf and fs. The largest is -1.84 dB at fs, -40 C, 1.98 V at rest. At tt the bench reads 0.00 dB to 0.06 dB low, at ss 0.20 dB to 0.33 dB low and at ff 0.10 dB to 0.27 dB high.

The difference comes from the kit's process corners, not from the layout. The models shift the threshold of each corner by an amount that scales with the instance's W (the factor 0.035 * 7 / w + 0.965 on delvto of nfet_01v8 in the kit's continuous models). The schematic gives a device of nf fingers as one instance with the total W, and the extraction gives nf instances of W / nf each, which take a larger shift. At tt the shift is zero. A single nfet_01v8 of W = 20 um and nf = 10 at sf, -40 C carries 43.35 uA, and ten of 2 um each carry 45.11 uA, at the same bias. We checked this on the decks of the sign-off run, with the extracted cells swapped for the schematic netlists (not committed):

- With the schematic netlists, as they are, the bench reads the figures of ac.csv within 0.003 dB at all 60 gains.
- With every device of fc_ota split into single-finger instances, the bench reads within 0.08 dB of the extracted core at all 60 gains, between -0.08 dB and +0.01 dB.

The wiring of the layout therefore moves the gain by less than 0.1 dB. The UGF of the bench lies 0.3% to 6.3% below that of the grid run. The extracted core carries its own wiring and the finger-wise corner shift, while the grid run adds a fixed 42 fF to each output.

The sizing and `make ac-grid` simulate the schematic, so they miss the finger-wise shift. On the extracted core the spread gain at fs falls to 69.64 dB (125 C, 1.62 V) and 69.95 dB (-40 C, 1.62 V), below the design's own 70 dB target, while the locked row asks 60 dB. This stands as nascol:case:finger_corners in signoff/pending.

### Short-cascode fault

tests/faults/short_cascode.patch cuts L of M5, M6, M7 and M8 to 0.15 um in xschem/fc_ota.sch, and its [[fault]] rebuilds the netlist, the layout and the bench deck (`make layout benches`) before signoff runs the gain row. At L = 0.15 um the kit's generator puts every other gate contact below the diffusion. The layout generator then strapped only one row, so half the fingers of each cascode had open gates and LVS failed. ngspice fell back to a transient operating point with the servos 0.8 V off, and the fault was caught only because no gain was printed. The generator now straps each row of gate pads, and on the patched tree the layout passes drc and lvs. The default core's Magic script is unchanged.

On commit 7daebea, `signoff run` with the fault alone (a copy of signoff/column.toml without the other faults, not committed) caught it with spec:gain. The patched core read 42.23 dB at fs, 125 C, 1.62 V with the outputs spread, and all 30 runs fell below 60 dB.

| figure | least | at | greatest | at |
|---|---|---|---|---|
| gain at rest | 50.52 dB | ff 125 C 1.62 V | 55.06 dB | sf -40 C 1.98 V |
| gain spread | 42.23 dB | fs 125 C 1.62 V | 54.57 dB | sf -40 C 1.98 V |
| UGF | 17.37 MHz | ss 125 C 1.62 V | 25.07 MHz | ff -40 C 1.98 V |

signoff reports the caught figure in the fault's item of build/signoff/column/report.json and keeps each run's log under faults/short_cascode/run/spec/ac_open.

### Run time

One run solves one operating point and one AC sweep of 91 points on about 3,450 equations. Run one after another on commit 7daebea, the 30 decks took 3.5 s to 6.2 s of CPU each (median 4.5 s, 138 s in all), with wall time equal to CPU time. On one deck (tt, 27 C, 1.62 V) reading the kit's models and the two extracted cores took 1.4 s, the operating point with its reset 0.6 s and the AC sweep 1.7 s.

| command | wall | CPU (user) |
|---|---|---|
| `signoff run signoff/column.toml --only spec -j 3` | 47 s (spec stage 46 s) | 120 s |
| `signoff run signoff/column.toml --only spec -j 2` | 72 s (spec stage 71 s) | 128 s |

The bench has no transient to shorten, and its 2.0 s before the first AC point stays whatever the sweep. A sweep of 5 points a decade saved 0.6 s but moved the UGF by 2.4%. The short-cascode fault adds 110 s of wall time on -j 3, which includes rebuilding the layout and a clean run of the row.

## CI

The spec stage of `signoff run` now runs four benches at the 30 points of their rows, 120 runs in all. We timed it with `signoff run signoff/column.toml --only spec` on commit e710765, on an otherwise quiet machine, once on all 8 cores and once with `-j 2`.

| cores | wall | CPU (user and system) |
|---|---|---|
| 8 | 38.5 s | 260.8 s |
| 2 | 127.6 s | 246.2 s |

| bench | row | runs | CPU per run | measured by |
|---|---|---|---|---|
| startup | startup | 30 | about 1.5 s | doc/bias.md, Start-up |
| idd | supply_current | 30 | 0.70 s to 1.42 s, mean 1.03 s | doc/cds_column.md, Supply current |
| ac_loop | phase_margin | 30 | 0.45 s to 0.77 s, mean 0.49 s | doc/cds_column.md, Loop |
| ac_open | gain | 30 | 3.5 s to 6.2 s, median 4.5 s | ac_open bench, Run time |

The three transient and AC short forms on cds_column and cgm_bias stay under 2 s of CPU per run. ac_open takes 4.5 s, because it reads two extracted cores (1.4 s with the models) before its operating point, and it has no transient to shorten. The faults check runs the gain and startup rows again under their planted faults: the short-cascode fault adds about 110 s of wall time on 3 cores, with the layout rebuilt, and each start-up fault one more pass of the startup row.

The rows still to come are settling, settling_step and settling_yield on the settle bench, offset on its bench, and the stretch rows noise, psrr and droop. Taking a transient row of cds_column at about 1.5 s of CPU (the idd bench runs the same row) and an AC run at about 0.5 s:

| bench | runs | CPU estimate |
|---|---|---|
| settle, at the 30 points | 30 | 45 s |
| settle, 40 mismatch samples at ss (settling_yield) | 40 | 60 s |
| offset, 40 samples at three corners | 120 | 180 s |
| noise, psrr and droop (stretch, five corners each, psrr two rows a run) | 15 | 25 s |

That adds about 310 s of CPU to the 250 s of today, so the whole spec stage would take about 80 s of wall time on 8 cores and about 5 minutes on 2. These are estimates from the benches that exist, not runs.
