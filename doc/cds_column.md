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

`make netlist` writes build/netlist/cds_column.spice. xschem expands the subcircuit of every cell that a schematic places, and nascol.schematic leaves out fc_ota's, which has its own netlist in the same folder, so the file holds the one subcircuit cds_column. A deck that places cds_column includes fc_ota's netlist as well. Which fc_ota signoff puts under cds_column is not seen yet, because no bench places the cell.

## Sign-off

signoff/column.toml lists cds_column with layout = "" and parasitics "rc", which applies once the layout exists. `signoff run signoff/column.toml --only drc,lvs` on commit 5639654 passes drc and lvs on fc_ota and notes cgm_bias and cds_column as not laid out, so not checked.

No bench on cds_column exists yet, so the rows phase_margin, supply_current, settling, settling_step, offset and settling_yield each fail on their missing bench and stand on the pending list. Once a bench runs on the schematic, signoff judges the item ROW/schematic, which then needs a pending row of its own until the layout exists. Such a row cannot be listed before the bench: with column:spec:phase_margin/schematic in signoff/pending, `signoff run --only spec` fails because nothing fails under it.

## Open

- The layout of cds_column (nascol:cell:cds_column), with every port labelled on metal in the top cell, and its LEF (nascol:view:cds_column_lef).
- The benches on cds_column, none of which is built yet (ac_loop, idd, settle, offset, noise, psrr, droop).
- A transient that shows Cf cleared in the autozero phase (nascol:case:switch_ron).
