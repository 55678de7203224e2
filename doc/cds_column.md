# cds_column

cds_column is the column slice: fc_ota with its SC CMFB, wired as an autozeroed switched-capacitor amplifier with a gain of Cs / Cf = 4. Each side has an input capacitor Cs from its line to the summing node, and a feedback capacitor Cf with an autozero transmission gate across it, from the summing node to a feedback port.

The feedback ports are named after the output that the parent ties them to. The p side (colp, sump, the OTA's inp) feeds back through fbn, and the n side (refn, sumn, inn) through fbp. The loop therefore closes outside the cell, where every bench ties fbp to outp and fbn to outn, and where ac_loop can break it. A rise on colp drives outn down and outp up, so the differential output outp - outn is 4 (colp - refn) once the loop has settled, and the 125 mV pedestal on refn starts it at -0.5 V.

The schematic is xschem/cds_column.sch with its symbol xschem/cds_column.sym. Both were typed out by xschem/draw_cds_column.py, and `nascol size` writes the W and L of every capacitor and gate into the schematic afterwards. A test holds both files to the generator's output, apart from the written sizes.

## Operation

While phi_az is high each gate joins a summing node to its feedback port, so each OTA input sits at the opposite output. Cf is cleared and the OTA's offset is stored on Cs while colp holds its first level. phi1 is high at the same time, so the CMFB refreshes. After the non-overlap the gates open, phi2 rises, refn takes its pedestal and colp its step, and the output settles to 4 times the difference.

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
| cmfb | test | CMFB control node of fc_ota |
| vcm, vbcm | bias | CMFB references of fc_ota |
| phi1, phi1_b, phi2, phi2_b | clock | CMFB refresh phases and their complements |
| phi_az, phi_az_b | clock | autozero phase and its complement |

The ports are listed in the symbol's order, which is the subcircuit's.

## Devices

| device | model | size | on each side |
|---|---|---|---|
| CSP1 to CSP4, CSN1 to CSN4 (Cs) | cap_mim_m3_1 | 6.95 x 6.95 um | 4 units |
| CFP1, CFN1 (Cf) | cap_mim_m3_1 | 6.95 x 6.95 um | 1 unit |
| MNP, MNN | nfet_01v8_lvt | W 0.42 um, L 0.15 um, nf 1 | 1 |
| MPP, MPN | pfet_01v8_lvt | W 0.42 um, L 0.35 um, nf 1 | 1 |
| xota | fc_ota | as doc/sizing.md gives it | |

The sizes are those of `make size` on commit e6569e2 (doc/sizing.md, Column slice). The unit is the smallest square on the 0.05 um grid that reaches column.unit_capacitor of the design file (100 fF) at the nominal capacitor corner. It gives 100.8 fF there and up to 115.4 fF over the grid's capacitor corners. Cs and Cf are repeated instances of this one unit, so their ratio is exactly 4 at every corner. A design file with another gain or cf_units needs the unit counts of the generator changed and the drawing typed out again, because the writer refuses a schematic with more or fewer units than the sizing.

## Autozero gates

Each gate must clear Cf to 0.1% of its charge within the 1 us autozero phase, so its on-resistance must stay under 1 us / (Cf ln 1000) with Cf at the point's capacitor corner. Cf and not Cs sets the time constant, because the OTA holds the summing node while the gate is closed. The charge left on Cf then decays through the gate with Ron Cf, and Cs adds only Cs / (A + 1).

The switch run of `nascol size` is the one that sizes the CMFB switches. It takes every candidate width, from 0.42 um to 2.1 um on both halves at the kit's shortest L, through an operating point at each of the 30 grid points, with the gates at vdd and 0 V. The nodes are five points from vcm - 250 mV to vcm + 250 mV, with vcm from the bias block at that point, because the output comes back to vcm from either end of its swing when the gate closes. Both gates pass the same nodes, so one run serves both, and the narrowest width that holds everywhere is kept.

| gates | nodes | W (um) | worst on-resistance | at | limit there |
|---|---|---|---|---|---|
| MNP/MPP, MNN/MPN | sump and fbn, sumn and fbp | 0.42 | 80.1 kohm | ss -40 C 1.62 V, 0.817 V | 1254 kohm |

The run is on commit e6569e2. The narrowest candidate holds the limit about 15 times over, so the width sets only the charge that the gate injects, which the offset bench will read. tests/test_column_sizing.py holds the choice just inside and just past the limit at either point, the worst point against its own limit, and a run output with a missing, garbled or nan value, which must fail. It also compares one gate of the bank with the single-gate run of nascol.switch at ss, -40 C, 1.62 V.

## Netlist

`make netlist` writes build/netlist/cds_column.spice. xschem expands the subcircuit of every cell that a schematic places, and nascol.schematic leaves out fc_ota's, which has its own netlist in the same folder, so the file holds the one subcircuit cds_column. A deck that places cds_column includes fc_ota's netlist as well. While cds_column has no layout, signoff puts fc_ota's schematic netlist under it, not the extracted fc_ota (the cells.spice of each idd run on commit 245b710).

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

`signoff run signoff/column.toml --only spec -j 3` on commit 245b710 passes supply_current/schematic at all 30 points of the row. The worst point is ff, 125 C, 1.98 V (res and cap low) at 25.03 uA against the 45 uA limit, where `nascol size` predicts 25.40 uA for the core (doc/sizing.md). The least is 17.05 uA at sf, -40 C, 1.62 V.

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
| ff | 125 C | 23.60 | 25.03 | 61.12 | 65.67 |
| sf | -40 C | 17.05 | 18.79 | 44.71 | 48.53 |
| sf | 27 C | 19.08 | 20.61 | 49.84 | 53.58 |
| sf | 125 C | 21.67 | 23.02 | 56.44 | 60.57 |
| fs | -40 C | 18.83 | 20.60 | 48.25 | 52.09 |
| fs | 27 C | 20.70 | 22.27 | 53.06 | 56.87 |
| fs | 125 C | 23.10 | 24.48 | 59.28 | 63.53 |

The ss corner runs with res and cap high, ff with both low. In the same run cm_start_mv lay between -3.0 mV and +16.1 mV and step_v between 0.9983 V and 0.9988 V. No point missed, so the design was not changed. The bias block's current is shared by every column and has no row of its own.

Each run took 0.70 s to 1.42 s of CPU (user and system, mean 1.03 s, the most at ss, -40 C, 1.62 V). We measured this by running each of the 30 decks of that signoff run again in ngspice under /usr/bin/time, three at a time on a machine shared with other jobs, and each run printed the same idd_ua as in signoff.

### Hand comparison at tt, 27 C, 1.8 V

All of the core's current flows from vdd through the PMOS sources M3 and M4, so the column draws 2 Ip in DC. The tool chose sources of 10 uA at tt, 27 C (doc/sizing.md), which gives 20.0 uA. The CMFB's switched capacitors are the two refresh capacitors Cr of 18.0 fF. The sense capacitors Cc stay on the outputs and do not switch. In each row, Cr moves from its output to vcm in phi1 and back onto an output in phi2, and each output sits 0.25 V from vcm at the pedestal and at full scale. The row of the bench lasts 3.51 us, so one refresh happens at 284.9 kHz.

| term | C | V | f | C V f |
|---|---|---|---|---|
| core, 2 Ip | | | | 20.0 uA |
| Cr, p side, phi1 and phi2 | 18.0 fF | 0.25 V | 2 x 284.9 kHz | 2.6 nA |
| Cr, n side, phi1 and phi2 | 18.0 fF | 0.25 V | 2 x 284.9 kHz | 2.6 nA |
| hand total | | | | 20.005 uA |

Even with every transfer swinging the whole 1.8 V, the switching current would be 37 nA. Most of this charge does not pass through the column supply, because the folded cascode's output current is a share of the fixed currents of M3 and M4, and Cr is charged from vcm and vbcm of the bias block in phi1.

`signoff sim signoff/column.toml idd --corner tt --at temp=27 --at vdd=1.8` on commit 245b710 reads idd_ua = 20.674 uA, 3.3% above the hand total, so a factor of 2 would show. The gap comes from the sources themselves. An operating point added to a copy of the same deck puts 10.335 uA in each of M3 and M4 (20.671 uA) on the vbp line of cgm_bias, against the 10 uA that the tool predicts on its own replica legs. The row's average lies 3.6 nA above that operating point, which is of the size of the Cr terms. We have not split the 3.6 nA further.

## Sign-off

signoff/column.toml lists cds_column with layout = "" and parasitics "rc", which applies once the layout exists. `signoff run signoff/column.toml --only drc,lvs` on commit 5639654 passes drc and lvs on fc_ota and notes cgm_bias and cds_column as not laid out, so not checked.

The idd bench runs on the schematic, so signoff fails the supply_current row for the missing layout and judges the item supply_current/schematic, which passes at all 30 points (Supply current). The row stays on the pending list until the layout exists. The rows phase_margin, settling, settling_step, offset and settling_yield each fail on their missing bench and stand on the pending list. Once a bench runs on the schematic, signoff judges the item ROW/schematic, which then needs a pending row of its own only while it fails. Such a row cannot be listed before the bench: with column:spec:phase_margin/schematic in signoff/pending, `signoff run --only spec` fails because nothing fails under it.

## Open

- The layout of cds_column (nascol:cell:cds_column), with every port labelled on metal in the top cell, and its LEF (nascol:view:cds_column_lef).
- The other benches on cds_column (ac_loop, settle, offset, noise, psrr, droop).
- A transient that shows Cf cleared in the autozero phase (nascol:case:switch_ron).
