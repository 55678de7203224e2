# cds_column

cds_column is the column slice: fc_ota with its SC CMFB, wired as an autozeroed switched-capacitor amplifier with a gain of Cs / Cf = 4. Each side has an input capacitor Cs from its line to the summing node, and a feedback capacitor Cf with an autozero transmission gate across it, from the summing node to a feedback port.

The feedback ports are named after the output that the parent ties them to. The p side (colp, sump, the OTA's inp) feeds back through fbn, and the n side (refn, sumn, inn) through fbp. The loop therefore closes outside the cell, where every bench ties fbp to outp and fbn to outn, and where ac_loop can break it. A rise on colp drives outn down and outp up, so the differential output outp - outn is 4 (colp - refn) once the loop has settled, and the 125 mV pedestal on refn starts it at -0.5 V.

The schematic is xschem/cds_column.sch with its symbol xschem/cds_column.sym. Both were typed out by xschem/draw_cds_column.py, and `nascol size` writes the W and L of every capacitor and gate into the schematic afterwards. A test holds both files to the generator's output, apart from the written sizes.

## Operation

While phi_az is high each gate joins a summing node to its feedback port, so each OTA input sits at the opposite output. Cf is cleared and the OTA's offset is stored on Cs while colp holds its first level. phi1 is high at the same time, so the CMFB refreshes. After the non-overlap the gates open, phi2 rises, refn takes its pedestal and colp its step, and the output settles to 4 times the difference.

After power-up, or after cmfb has been pulled to a rail, the SC CMFB needs more refresh cycles (phi1, then phi2) than the 10 of the bench preamble before the output common mode is back at vcm, and rows read before then are not valid. The number of cycles needed is not characterised.

The gates use nfet_01v8_lvt and pfet_01v8_lvt, because a 1.8 V gate of the same size stops conducting near vcm at ss, -40 C, 1.62 V (design review C1). The top plate (c0) of every capacitor is on the summing node, so the bottom plate's capacitance to the substrate loads the line or the feedback port and not the summing node.

## Ports

| port | kind | meaning |
|---|---|---|
| colp | input | column line, through Cs of the p side to sump |
| refn | input | reference line, through Cs of the n side to sumn |
| outp, outn | output | OTA outputs |
| fbp, fbn | feedback | output ends of Cf and of the autozero gates of the n and p side; the parent ties fbp to outp and fbn to outn |
| sump, sumn | test | summing nodes, the OTA's inp and inn |
| vdd, vss | supply | 1.62 V to 1.98 V, and ground |
| vbn, vbp, vcp, vcn | bias | tail, PMOS source and cascode lines of fc_ota |
| cmfb | test | CMFB control node, left unconnected on the chip, where only the SC CMFB drives it. The benches hold it only to set the operating point. |
| vcm, vbcm | bias | CMFB references of fc_ota |
| phi1, phi1_b, phi2, phi2_b | clock | CMFB refresh phases and their complements |
| phi_az, phi_az_b | clock | autozero phase and its complement |

The ports are listed in the symbol's order, which is the subcircuit's.

## Devices

| device | model | size | on each side |
|---|---|---|---|
| CSP1 to CSP4, CSN1 to CSN4 (Cs) | cap_mim_m3_1 | 6.95 x 6.95 um | 4 units |
| CFP1, CFN1 (Cf) | cap_mim_m3_1 | 6.95 x 6.95 um | 1 unit |
| MNP, MNN | nfet_01v8_lvt | W 1 um, L 0.15 um, nf 1 | 1 |
| MPP, MPN | pfet_01v8_lvt | W 1 um, L 0.35 um, nf 1 | 1 |
| xota | fc_ota | as doc/sizing.md gives it | |

The sizes are those of `make size` on commit 95ed90a (doc/sizing.md, Column slice). The unit is the smallest square on the 0.05 um grid that reaches column.unit_capacitor of the design file (100 fF) at the nominal capacitor corner. It gives 100.8 fF there and up to 115.4 fF over the grid's capacitor corners. Cs and Cf are repeated instances of this one unit, so their ratio is exactly 4 at every corner. A design file with another gain or cf_units needs the unit counts of the generator changed and the drawing typed out again, because the writer refuses a schematic with more or fewer units than the sizing.

## Autozero gates

Each gate must clear Cf to 0.1% of its charge within the 1 us autozero phase, so its on-resistance must stay under 1 us / (Cf ln 1000) with Cf at the point's capacitor corner. Cf and not Cs sets the time constant, because the OTA holds the summing node while the gate is closed. The charge left on Cf then decays through the gate with Ron Cf, and Cs adds only Cs / (A + 1).

In autozero each gate also closes the OTA's own loop, in parallel with Cf from an output to the opposite summing node, which Cs and the pair's input capacitance Cin load. The feedback factor falls from 1 towards Cf / (Cf + Cs + Cin) through a pole near 1 / (2 pi Ron (Cf + Cs + Cin)) and a zero near 1 / (2 pi Ron Cf). A crossover between the two takes the lag of that doublet on top of the folding pole's, so the gate's on-resistance sets the phase margin of this loop (phase_margin_autozero row). The output carries the bench's 500 fF and Cc, while phi1 holds Cr between vcm and vbcm.

The switch run of `nascol size` is the one that sizes the CMFB switches. It takes every candidate width, from 0.42 um to 2.1 um on both halves at the kit's shortest L, through an operating point at each of the 30 grid points, with the gates at vdd and 0 V. The nodes are five points from vcm - 250 mV to vcm + 250 mV, with vcm from the bias block at that point, because the output comes back to vcm from either end of its swing when the gate closes. Both gates pass the same nodes, so one run serves both. For each width the tool then predicts the autozero loop at every grid point (autozero_margin in nascol/cds.py) from the core's gm, output resistance and folding pole, the gate's on-resistance at vcm, Cs, Cf and Cc at the point's capacitor corner and the design file's load and wiring. It keeps the narrowest width that clears Cf and gives the loop targets.phase_margin_autozero of the design file, 60 deg, at every point. The 5 deg above the row are for the prediction's own error and the wiring of the slice.

| gates | nodes | W (um) | worst on-resistance | at | limit there | least predicted autozero phase margin | at |
|---|---|---|---|---|---|---|---|
| MNP/MPP, MNN/MPN | sump and fbn, sumn and fbp | 1 | 23.7 kohm | ss -40 C 1.62 V, 0.817 V | 1254 kohm | 60.01 deg | ss -40 C 1.62 V |

The run is on commit 95ed90a. The narrowest candidate, 0.42 um, clears Cf about 15 times over but is predicted to give the loop 50.90 deg, and 0.84 um 57.61 deg, so the loop sets the width (doc/sizing.md, Column slice). tests/test_column_sizing.py holds the clearing choice and the loop choice each just inside and just past its bound at either point, and a run output or core figure that is missing, garbled or nan, which must fail. It also compares one gate of the bank with the single-gate run of nascol.switch at ss, -40 C, 1.62 V. tests/test_cds.py holds the loop prediction against two hand cases, a shorted gate, where the loop is a follower with CL, Cs and Cin on the output, and an open gate, where it is the amplify-phase loop.

## Netlist

`make netlist` writes build/netlist/cds_column.spice. xschem expands the subcircuit of every cell that a schematic places, and nascol.schematic leaves out fc_ota's, which has its own netlist in the same folder, so the file holds the one subcircuit cds_column. A deck that places cds_column includes fc_ota's netlist as well. For the item ROW/schematic signoff puts fc_ota's schematic under cds_column, even when the same run extracts fc_ota (`signoff run --only pex,spec`): build/signoff/column/netlists/cds_column.schematic.spice holds both subcircuits from the schematics. The benches on cds_column therefore run on the schematic of the whole slice until the slice is laid out. The cells.spice of each idd run on commit 245b710 shows the same.

## Supply current

The idd bench (xschem/benches/idd.sch) places cgm_bias on one source and cds_column on another, both at the point's vdd, and runs one row of the operating sequence. Each output carries 500 fF, fbp is tied to outp and fbn to outn, and cmfb hangs on 1 Tohm from a common-mode servo that sets the outputs to vcm in the operating point and is inert in the transient.

| phase | length | clocks | lines |
|---|---|---|---|
| preamble | 5 cycles of 420 ns | phi_az high, phi1 and phi2 each 200 ns between 10 ns gaps | colp and refn at 1 V |
| autozero | 1 us | phi_az and phi1 high | |
| non-overlap | 10 ns | all low | |
| amplify | 2.5 us | phi2 high | refn +125 mV at the start, colp +250 mV 1 us later |

The bench prints the average current of each supply from the start of autozero to the end of amplify (3.51 us), and two figures that show the row ran.

| figure | meaning |
|---|---|
| idd_ua | column supply, average over the row |
| idd_bias_ua | supply of cgm_bias, average over the row |
| cm_start_mv | output common mode against vcm at the start of amplify |
| step_v | differential output change from just before the column step to the end of amplify |

The operating point already puts the outputs at vcm, so the preamble has 5 cycles, half as many as the cmfb bench. A copy of the deck of commit 245b710 with 10 cycles, run in ngspice at tt, 27 C, 1.8 V, moved the row's average by 0.04 nA and cm_start_mv from 8.3 mV to 9.5 mV. The run is bounded by its stop time of 5.62 us, a largest step of 10 ns and the iteration limits itl1 = 500 and itl4 = 100.

### Results

`signoff run signoff/column.toml --only pex,spec -j 6` on commit 95ed90a passes supply_current/schematic at all 30 points of the row. The worst point is ff, 125 C, 1.98 V (res and cap low) at 25.03 uA against the 45 uA limit, where `nascol size` predicts 25.40 uA for the core (doc/sizing.md). The least is 17.05 uA at sf, -40 C, 1.62 V.

| corner | temp | idd_ua at 1.62 V | idd_ua at 1.98 V | idd_bias_ua at 1.62 V | idd_bias_ua at 1.98 V |
|---|---|---|---|---|---|
| tt | -40 C | 17.93 | 19.68 | 46.47 | 50.30 |
| tt | 27 C | 19.88 | 21.43 | 51.44 | 55.21 |
| tt | 125 C | 22.38 | 23.74 | 57.85 | 62.04 |
| ss | -40 C | 17.30 | 18.98 | 44.71 | 48.34 |
| ss | 27 C | 19.11 | 20.60 | 49.34 | 52.84 |
| ss | 125 C | 21.44 | 22.74 | 55.29 | 59.16 |
| ff | -40 C | 18.77 | 20.62 | 48.79 | 52.88 |
| ff | 27 C | 20.89 | 22.52 | 54.18 | 58.27 |
| ff | 125 C | 23.59 | 25.03 | 61.12 | 65.67 |
| sf | -40 C | 17.05 | 18.79 | 44.71 | 48.53 |
| sf | 27 C | 19.08 | 20.61 | 49.84 | 53.58 |
| sf | 125 C | 21.67 | 23.02 | 56.44 | 60.57 |
| fs | -40 C | 18.83 | 20.60 | 48.25 | 52.09 |
| fs | 27 C | 20.70 | 22.27 | 53.06 | 56.87 |
| fs | 125 C | 23.10 | 24.48 | 59.28 | 63.53 |

The ss corner runs with res and cap high, ff with both low. In the same run cm_start_mv lay between -2.8 mV and +15.6 mV and step_v between 0.9983 V and 0.9988 V. The bias block's current is shared by every column and has no row of its own.

Each run took 0.70 s to 1.42 s of CPU (user and system, mean 1.03 s, the most at ss, -40 C, 1.62 V) on commit 245b710, with the 0.42 um autozero gates of that commit. We measured this by running each of the 30 decks of the signoff run of that commit again in ngspice under /usr/bin/time, three at a time on a machine shared with other jobs, and each run printed the same idd_ua as in signoff.

### Hand comparison at tt, 27 C, 1.8 V

All of the core's current flows from vdd through the PMOS sources M3 and M4, so the column draws 2 Ip in DC. The tool chose sources of 10 uA at tt, 27 C (doc/sizing.md), which gives 20.0 uA. The CMFB's switched capacitors are the two refresh capacitors Cr of 18.0 fF. The sense capacitors Cc stay on the outputs and do not switch. In each row, Cr moves from its output to vcm in phi1 and back onto an output in phi2, and each output sits 0.25 V from vcm at the pedestal and at full scale. The row of the bench lasts 3.51 us, so one refresh happens at 284.9 kHz.

| term | C | V | f | C V f |
|---|---|---|---|---|
| core, 2 Ip | | | | 20.0 uA |
| Cr, p side, phi1 and phi2 | 18.0 fF | 0.25 V | 2 x 284.9 kHz | 2.6 nA |
| Cr, n side, phi1 and phi2 | 18.0 fF | 0.25 V | 2 x 284.9 kHz | 2.6 nA |
| hand total | | | | 20.005 uA |

Even with every transfer swinging the whole 1.8 V, the switching current would be 37 nA. Most of this charge does not pass through the column supply, because the folded cascode's output current is a share of the fixed currents of M3 and M4, and Cr is charged from vcm and vbcm of the bias block in phi1.

`signoff sim signoff/column.toml idd --schematic --corner tt --at temp=27 --at vdd=1.8` on commit 95ed90a reads idd_ua = 20.674 uA, 3.3% above the hand total, so a factor of 2 would show, and the same on commit 245b710 with the 0.42 um autozero gates. The gap comes from the sources themselves. An operating point added to a copy of that commit's deck puts 10.335 uA in each of M3 and M4 (20.671 uA) on the vbp line of cgm_bias, against the 10 uA that the tool predicts on its own replica legs. The row's average lies 3.6 nA above that operating point, which is of the size of the Cr terms. We have not split the 3.6 nA further.

## Loop

The ac_loop bench (xschem/benches/ac_loop.sch) measures the differential loop gain of the slice in the amplify phase, and signoff judges the phase_margin row on it. cgm_bias makes the lines, the clocks stand with phi2 high and phi1 and phi_az low, colp and refn sit on a copy of vcm, and each output carries 500 fF. The bench and its second source below were typed out by xschem/draw_ac_loop.py, and a test holds both files to its output.

The loop is broken where it leaves the cell (design review C2). A voltage source joins outp to fbp and another outn to fbn, and a current source feeds each of fbp and fbn. The two halves are driven in antiphase, so only the differential loop is excited. A voltage run gives Tv = -(v(outp) - v(outn)) / (v(fbp) - v(fbn)). A current run then gives Ti, the part of the injected current that turns into the outputs over the part that enters fbp and fbn. The control script combines them as T = (Tv Ti - 1) / (Tv + Ti + 2), which takes the loading on both sides of the break into account. loop_ugf_hz is where |T| falls through 1, pm_deg is 180 degrees plus the phase of T there, and loop_gain_db is |T| at 1 Hz.

The probes carry no DC, so servos set the operating point:

| node | held by | target |
|---|---|---|
| sump, sumn | 1 Gohm (noisy=0) in series with 1e13 H from a servo | mean at vcm, difference where the outputs balance |
| cmfb | 1 Tohm from a servo | output common mode at vcm |

Each servo reads its error through 1 Tohm and 1 F, so it is inert at every frequency of the AC runs. The bench prints in_cm_mv, out_cm_mv and out_diff_mv of the operating point. It prints no loop figure when the summing nodes sit more than 30 mV from vcm (design review C3), when the outputs miss their servos by more than 1 mV, or when cmfb leaves the rails, so such a run fails the row.

### Results

`signoff run signoff/column.toml --only pex,spec -j 6` on commit 95ed90a passes phase_margin/schematic at all 30 points of the row, from 86.82 deg (sf, -40 C, 1.62 V) to 87.30 deg against the row's 55 deg. `python -m nascol.loopcheck --summary` on that run's folders gives each corner's least figures:

| corner | least PM (deg) | at | least crossover (MHz) | at | least loop gain (dB) | at | largest in_cm_mv | at |
|---|---|---|---|---|---|---|---|---|
| tt | 86.92 | -40 C 1.62 V | 2.913 | 125 C 1.62 V | 56.27 | -40 C 1.62 V | 0.00036 | 125 C 1.98 V |
| ss | 87.01 | -40 C 1.98 V | 2.758 | 125 C 1.62 V | 56.60 | -40 C 1.62 V | 0.00033 | 125 C 1.98 V |
| ff | 86.89 | -40 C 1.62 V | 3.084 | 125 C 1.62 V | 55.94 | -40 C 1.62 V | 0.00039 | 27 C 1.98 V |
| sf | 86.82 | -40 C 1.62 V | 2.875 | 125 C 1.62 V | 56.44 | -40 C 1.62 V | 0.00043 | 125 C 1.98 V |
| fs | 87.01 | -40 C 1.62 V | 2.952 | 125 C 1.62 V | 56.08 | 125 C 1.62 V | 0.00030 | 125 C 1.98 V |

The phase margin stays within 0.3 deg of 87 deg, as for a single-pole loop with its next pole about 20 times above the crossover. The summing nodes stay within 0.5 uV of vcm at every point, so the pair runs at its amplify-phase common mode.

Each run took 0.45 s to 0.77 s of CPU (0.49 s on average) on commit 7a405a9, from ngspice run again with /usr/bin/time in each of signoff's 30 run folders of the sign-off run of that commit.

The row stands on the schematic of fc_ota (see Netlist). The same deck was run once at tt, 27 C, 1.8 V with the extracted fc_ota of `signoff run --only pex` on commit 7a405a9 under cds_column, with the 0.42 um autozero gates of that commit, through nascol.loopcheck's deck builder. It reads a crossover of 2.885 MHz against 3.308 MHz on the schematic, 86.70 deg against 87.01 deg and a loop gain of 61.57 dB against 57.38 dB. Without node sets that operating point took about a minute of CPU.

### Second simulation

`make loop-check` runs ac_loop and xschem/benches/ac_loop_lc.sch at tt, 27 C, 1.8 V outside signoff, with the same models and cell netlists. ac_loop_lc breaks the same loop with 1e15 H from each output to its feedback port and drives fbp and fbn through 1 F in antiphase, so T = -(v(outp) - v(outn)) / (v(fbp) - v(fbn)). The prediction is the sizing's loop crossover, beta gm / (2 pi CLeff), and its folding pole gm5 / (2 pi (Cgg5 + 25.1 fF)), from build/sizing/predictions.csv. The grid has no 1.8 V point, so both are taken halfway between the rows at 1.62 V and 1.98 V, and the predicted phase margin is 90 deg less atan(crossover / folding pole).

| figure | Middlebrook | inductor break | error | prediction | error |
|---|---|---|---|---|---|
| crossover | 3.305 MHz | 3.791 MHz | +14.7% | 3.347 MHz | +1.3% |
| phase margin | 87.01 deg | 86.56 deg | -0.45 deg | 87.04 deg | +0.03 deg |
| loop gain at 1 Hz | 57.38 dB | 57.38 dB | 0.00 dB | | |

The figures are from `make loop-check` on commit 95ed90a, where the predicted folding pole is 64.8 MHz. The bounds are 25% on the crossover, 10 deg on the phase margin and 1 dB on the loop gain, so a crossover off by a factor of 2 or a loop of the wrong sign (180 deg) fails. The inductor break leaves out the load that the feedback network puts on each output, Cf (1 - beta) or about 84 fF, so its crossover reads high by CLeff / (CLeff - 84 fF). The 14.7% measured corresponds to a CLeff near 655 fF. At 1 Hz that load is negligible, and the two loop gains agree. The sizing's effective load (691 fF) counts 42 fF of wiring and the design file's 100 fF of CMFB allowance, against 57 fF of Cc and Cr and no wiring in the schematic. We have not split the 1.3% of the predicted crossover into its load and gm parts.

tests/test_loopcheck.py holds each bound just inside and just past it in both directions, a crossover off by a factor of 2 and a phase off by 180 deg, and a prediction file or run log that is missing, garbled or printed twice, which must fail. It runs the bench itself with the summing nodes held 29.5 mV and 30.5 mV (and -30.5 mV) off vcm, and the output servos 0.9 mV and 1.1 mV off, and requires the figures in the first case of each and none in the second. It also sets the summing-node servo's 1e13 H to 0 H (design review D2) and requires the loop gain at 1 Hz to fall by at least 40 dB. Run once on commit 7a405a9, that copy reads 9.76 dB instead of 57.38 dB, because the 1 Gohm takes the summing nodes over from Cs and Cf, while the crossover and the phase margin stay as they are.

### Autozero loop

In autozero the OTA closes a loop of its own through Cf and the autozero gates (Autozero gates). The ac_loop_az bench (xschem/benches/ac_loop_az.sch, typed out by the same generator) breaks it at fbp and fbn exactly as ac_loop does, with the clocks in the autozero state: phi_az and phi1 high, phi2 low. signoff judges the phase_margin_autozero row on it. The gates tie each summing node to its feedback port, so the loop holds the summing nodes itself and the bench has no summing-node servo. cmfb is held as in ac_loop, and the probes, the loads and the operating-point gate are the same.

`signoff run signoff/column.toml --only pex,spec -j 6` on commit 95ed90a passes phase_margin_autozero/schematic at all 30 points, from 59.01 deg (ss, -40 C, 1.62 V) to 77.75 deg against the row's 55 deg. `python -m nascol.loopcheck --summary` on that run's folders of ac_loop_az gives:

| corner | least PM (deg) | at | least crossover (MHz) | at | least loop gain (dB) | at | largest in_cm_mv | at |
|---|---|---|---|---|---|---|---|---|
| tt | 69.90 | -40 C 1.62 V | 10.802 | 125 C 1.62 V | 72.58 | -40 C 1.62 V | -0.0022 | 125 C 1.98 V |
| ss | 59.01 | -40 C 1.62 V | 9.625 | 125 C 1.62 V | 72.62 | -40 C 1.62 V | -0.0022 | 125 C 1.98 V |
| ff | 73.52 | -40 C 1.62 V | 12.121 | 125 C 1.62 V | 72.59 | -40 C 1.62 V | -0.0023 | 125 C 1.98 V |
| sf | 74.18 | -40 C 1.62 V | 10.700 | 125 C 1.62 V | 72.73 | -40 C 1.62 V | -0.0024 | 125 C 1.98 V |
| fs | 65.08 | -40 C 1.62 V | 10.838 | 125 C 1.62 V | 72.41 | -40 C 1.62 V | -0.0021 | 125 C 1.98 V |

The loop gain at 1 Hz is the OTA's own gain, because the feedback factor is 1 at DC. At 1.98 V every point reads 76.3 deg to 77.8 deg. Each corner's least margin lies at -40 C and 1.62 V, where the pfet_01v8_lvt half of each gate has the least overdrive, so the gate's resistance is highest. The slow-PMOS corners ss and fs read least.

`make loop-check` runs ac_loop_az at ss, -40 C, 1.62 V (res and cap high, the grid point) against the autozero loop that `nascol size` predicts there, from build/sizing/predictions.csv. On commit 95ed90a the bench reads 59.01 deg and 9.892 MHz, the prediction 60.01 deg and 9.967 MHz (+0.99 deg, +0.8%). The bounds are 3 deg and 25%. At this point a gate of half or twice the resistance moves the margin by about 8 deg, and the crossover by a factor of 2 fails. The prediction leaves out the gates' own capacitance, which grows with their width. With the 0.42 um gates it read 50.90 deg against the bench's 50.41 deg.

The row stands on the schematic of the slice (see Netlist). The same deck was run at ss, -40 C, 1.62 V with the extracted fc_ota (`signoff extract signoff/column.toml fc_ota`, "rc", on the layout of commit 95ed90a) under the schematic of cds_column, through nascol.loopcheck's deck builder with the passive corner given, and with each gate width set in a copy of the cds_column netlist. The low-passive case is a crossing of the ss transistors with res and cap low, which no row binds. There the low resistor corner raises the bias current, and the crossover moves up towards the folding pole.

| gates (um) | passives | schematic fc_ota | extracted fc_ota |
|---|---|---|---|
| 0.42 | high | 50.41 deg, 7.05 MHz | 48.78 deg, 6.52 MHz |
| 0.42 | low | 46.78 deg, 9.10 MHz | 44.93 deg, 8.35 MHz |
| 1 (chosen) | high | 59.01 deg, 9.89 MHz | 57.89 deg, 9.09 MHz |
| 1 (chosen) | low | 53.08 deg, 13.05 MHz | 51.80 deg, 11.93 MHz |
| 1.26 | high | 62.50 deg, 10.42 MHz | 61.41 deg, 9.55 MHz |
| 1.26 | low | 56.17 deg, 13.90 MHz | 54.98 deg, 12.67 MHz |

Each extracted run took about two minutes of CPU. At 1 um the extracted fc_ota costs 1.1 deg at the row's worst point, which leaves 2.9 deg for the wiring of the slice. The low-passive crossing misses 55 deg at 1 um on both netlists, and is listed as nascol:case:autozero_low_passives.

## Settling

The settle bench (xschem/benches/settle.sch) is drawn like idd, with cgm_bias and cds_column on one supply. Each output carries 500 fF, fbp is tied to outp and fbn to outn, and cmfb hangs on 1 Tohm from the common-mode servo. The clocks take the row timing of the design file (specs/column.toml): 10 preamble cycles of 420 ns, 1 us of autozero, 10 ns of non-overlap and 2.5 us of amplify. refn rises by 125 mV at the start of amplify and colp by 250 mV 1 us later, so the differential output moves from -0.5 V to +0.5 V. tests/test_settle_bench.py holds these values to the design file.

| figure | meaning |
|---|---|
| t_settle_us | time from the column step until the differential output stays within 1 mV of its final value |
| step_v | differential output change from just before the step to the final value |
| settled | 1 when t_settle_us is at most 1.0 and step_v lies within 2% of 1 V, else 0 |
| cm_start_mv | output common mode against vcm at the start of amplify |

The final value is read at the end of amplify, 1.5 us after the step. All four figures are measured in the deck's control block. A run whose output common mode starts amplify more than 30 mV from vcm prints cm_start_mv and no settling figure, so it fails every settling row. tests/test_settle_bench.py runs that control block on outputs drawn by PWL sources and holds each bound just inside and just past it: the 1 mV band on either side, 1.0 us, the 2% step above and below, and 30 mV either way. A drawing with an output missing, or a row that ends before its step, must fail in ngspice.

### Results

`signoff run signoff/column.toml --only pex,spec -j 6` on commit 95ed90a passes settling/schematic and settling_step/schematic at all 30 points and settling_yield/schematic with 40 of 40 samples settled. The rows settling, settling_step and settling_yield fail only because cds_column and cgm_bias have no layout, and stay on the pending list. Each corner's worst point over its six temperatures and supplies is given below, and in every corner the slowest point and the smallest step are at 125 C and 1.62 V.

| corner | worst t_settle_us | worst step_v | cm_start_mv range | largest cm_start_mv at |
|---|---|---|---|---|
| tt | 0.367 | 0.99844 | 2.7 to 14.7 | 27 C, 1.98 V |
| ss | 0.389 | 0.99849 | 2.9 to 10.9 | 125 C, 1.98 V |
| ff | 0.345 | 0.99837 | 1.4 to 18.5 | -40 C, 1.98 V |
| sf | 0.371 | 0.99849 | 7.4 to 15.5 | 125 C, 1.98 V |
| fs | 0.362 | 0.99835 | -3.2 to 2.9 | 27 C, 1.98 V |

The slowest point, ss at 125 C and 1.62 V (res and cap high), settles in 0.389 us against the 1.0 us row. The fastest is 0.293 us at ff, -40 C, 1.98 V. The step lies 0.13% to 0.17% below 1 V at every point, which is the error that a loop gain of 56 dB to 57 dB leaves (Loop). The common mode at the start of amplify stays within 19 mV of vcm, under the bench's 30 mV bound but above the design file's 5 mV residual after the preamble, because of the charge that the phi2 edge leaves on cmfb (nascol:case:cmfb_autozero_cm).

The yield row runs 40 mismatch samples with fixed seeds at ss, 125 C, 1.62 V. All 40 settle (yield 1.0 against 0.95), t_settle_us spreads from 0.359 to 0.435 (mean 0.387, the slowest is sample 36), step_v from 0.99720 to 0.99945 and cm_start_mv from -1.7 to 7.0.

Each run took 0.78 s to 1.24 s of CPU (user and system, mean 0.89 s over the 30 points and 0.87 s over the 40 samples, the most at ss, 125 C, 1.62 V) on commit 551f7d8, with the 0.42 um autozero gates of that commit. We measured this by running the 70 decks of the signoff run of that commit again in ngspice under /usr/bin/time, three at a time, and each printed the same t_settle_us as in signoff. The spec stage of that commit's run took 47 s of wall time with `-j 3`, but it is no CI figure: build/gds/fc_ota.gds was not built in that tree, so gain/schematic gave no value and ac_open did not run.

## Offset

The offset bench (xschem/benches/offset.sch) is the settle bench with refn and colp held at 1 V through the whole row, so it has no pedestal and no step. It runs the same preamble of 10 cycles, 1 us of autozero, 10 ns of non-overlap and 2.5 us of amplify. With no signal, the difference left on the outputs at the end of amplify is the offset that autozero did not remove, times the gain of 4.

| figure | meaning |
|---|---|
| vos_mv | differential output at the end of amplify divided by 4, in mV |
| cm_start_mv | output common mode against vcm at the start of amplify |

Both figures are measured in the deck's control block. As in settle, a run whose output common mode starts amplify more than 30 mV from vcm prints no vos_mv, so it fails the row. tests/test_offset_bench.py runs that control block on drawn outputs. It checks the division by 4 on known differences of either sign, that the difference is read at the end of amplify, 30 mV either way just inside and just past, and that a drawing with an output missing fails in ngspice.

### Results

The offset row takes the sigma of 40 fixed-seed mismatch samples at tt, ss and ff, each at -40 C and 125 C and at 1.62 V and 1.98 V, which is 480 runs. `signoff run signoff/column.toml --only pex,spec -j 6` on commit 95ed90a passes offset/schematic at all 12 points. All 480 runs printed vos_mv. The row itself fails only because cds_column and cgm_bias have no layout, and it stays on the pending list.

| corner | temp | vdd | sigma (mV) | vos_mv range | cm_start_mv range |
|---|---|---|---|---|---|
| tt | -40 C | 1.62 V | 0.576 | -1.096 to 1.371 | -0.9 to 7.9 |
| tt | -40 C | 1.98 V | 0.586 | -1.112 to 1.395 | 7.4 to 18.6 |
| tt | 125 C | 1.62 V | 0.556 | -1.039 to 1.331 | -2.3 to 6.8 |
| tt | 125 C | 1.98 V | 0.562 | -1.052 to 1.350 | 5.9 to 17.9 |
| ss | -40 C | 1.62 V | 0.571 | -1.081 to 1.407 | -0.9 to 8.1 |
| ss | -40 C | 1.98 V | 0.580 | -1.092 to 1.435 | 3.9 to 13.9 |
| ss | 125 C | 1.62 V | 0.554 | -1.037 to 1.316 | -1.7 to 7.0 |
| ss | 125 C | 1.98 V | 0.560 | -1.049 to 1.333 | 5.8 to 16.4 |
| ff | -40 C | 1.62 V | 0.580 | -1.100 to 1.395 | -1.8 to 9.0 |
| ff | -40 C | 1.98 V | 0.590 | -1.121 to 1.423 | 12.9 to 25.1 |
| ff | 125 C | 1.62 V | 0.558 | -1.040 to 1.348 | -3.4 to 4.5 |
| ff | 125 C | 1.98 V | 0.565 | -1.053 to 1.367 | 4.6 to 16.5 |

The worst point is ff at -40 C and 1.98 V with a sigma of 0.590 mV against the 2.0 mV row. The sigma barely moves with the corner and falls by 4% from -40 C to 125 C. The mean of the 40 samples is 0.22 mV to 0.25 mV at every point, which is about 2.7 times the standard error of the mean, so part of the offset is systematic and not mismatch. We have not traced it. The common mode at the start of amplify spreads from -3.4 mV to 25.1 mV over the 480 runs. The largest value, at ff, -40 C, 1.98 V, is 4.9 mV inside the bench's 30 mV bound (nascol:case:cmfb_autozero_cm).

`signoff sim signoff/column.toml offset --corner tt --schematic --at temp=27 --at vdd=1.8` gives a sigma of 0.559 mV on commit 95ed90a. On commit 2763f66, with the 0.42 um gates, it gave 0.551 mV and took 43.9 s of CPU (user and system) for its 40 samples, or 1.10 s per run with signoff's own work included. We ran the deck of sample 1 again in ngspice under /usr/bin/time three times, with the same compatibility mode as signoff, and it took 0.82 s, 1.25 s and 0.94 s while the spec run above shared the machine. At 1.10 s a run, the row's 480 runs take about 530 s of CPU, which is about 66 s on 8 cores and 265 s on 2 if they divide evenly. The spec stage of the run above took 184 s of wall time with `-j 4` for every bench. It is no CI figure because build/gds/fc_ota.gds was not built in that tree, so gain/schematic gave no value and ac_open did not run.

## Monte Carlo

`make mc SAMPLES=N` runs the offset row and the settling-yield row with N fixed-seed samples through `signoff sim`, and `make mc-full` runs offset and settling with 40 samples at all 30 points of the grid, sf and fs included. Neither is a CI step. Both ran once on the benches and cells of commit 95ed90a, with the 1 um autozero gates, and took 7 min 12 s and 7 min 19 s of wall time on 8 cores.

| run | figure | result | worst at |
|---|---|---|---|
| `make mc SAMPLES=200` | offset sigma at the row's 12 points | 0.590 mV to 0.625 mV | ss, -40 C, 1.98 V |
| `make mc SAMPLES=200` | offset sigma at ff, -40 C, 1.98 V (the worst point of the 40 samples in CI, 0.590 mV) | 0.622 mV | |
| `make mc SAMPLES=200` | settling yield at ss, 125 C, 1.62 V | 200 of 200, t_settle_us 0.336 to 0.456 | |
| `make mc-full` | offset sigma at the 30 points | 0.537 mV to 0.600 mV | fs, -40 C, 1.98 V |
| `make mc-full` | settling yield at the 30 points | 40 of 40 at each, slowest sample 0.435 us | ss, 125 C, 1.62 V |

With 200 samples the sigma at the worst point of the CI run reads 5% above the 40-sample figure, within what 40 samples can tell (a sigma from 40 samples carries about 11% of standard error). Every figure stays under a third of the 2.0 mV row. The same runs on commit 8273a6a, with the 0.42 um gates, read 0.588 mV to 0.626 mV and 0.532 mV to 0.591 mV.

## Sign-off

signoff/column.toml lists cds_column with layout = "" and parasitics "rc", which applies once the layout exists. `signoff run signoff/column.toml --only drc,lvs` on commit 5639654 passes drc and lvs on fc_ota and notes cgm_bias and cds_column as not laid out, so not checked.

The phase_margin, phase_margin_autozero and supply_current rows run on ac_loop, ac_loop_az and idd. Each fails because cds_column has no layout, and its item ROW/schematic passes at all 30 points (Loop, Supply current), so only column:spec:phase_margin, column:spec:phase_margin_autozero and column:spec:supply_current stand on the pending list. The settling, settling_step and settling_yield rows run on the settle bench and fail only for the missing layout (Settling). The offset row runs on the offset bench and fails only for the missing layout (Offset). Once a bench runs on the schematic, signoff judges the item ROW/schematic, which needs a pending row of its own only while it fails: signoff refuses a pending row under which nothing fails.

## Open

- The layout of cds_column (nascol:cell:cds_column), with every port labelled on metal in the top cell, and its LEF (nascol:view:cds_column_lef).
- The benches on cds_column other than ac_loop, idd, settle and offset (noise, psrr, droop).
- A transient that shows Cf cleared in the autozero phase (nascol:case:switch_ron).
