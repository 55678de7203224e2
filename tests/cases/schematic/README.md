# Schematic test cases

follower.sch and follower.sym are a two-transistor source follower drawn by hand for the netlister tests. Every other schematic here is follower.sch with one edit. The tests copy follower.sym beside each one under its own name, so only the schematic differs.

| case | edit | xschem 3.4.7 alone | stopped by |
|---|---|---|---|
| garbled.sch | a SPICE netlist in place of the schematic | skips every line, exits 10 | format check |
| truncated.sch | file cut inside the attributes of M2 | reports a missing close brace, exits 10 | format check |
| stray_line.sch | one line with the unknown tag R | skips the line, exits 0 with a complete netlist | format check, and the SKIP RECORD line in the xschem log |
| unknown_symbol.sch | M2 placed from nokit/nfet_01v8.sym | exits 0 and writes "M2 ... IS MISSING" in place of the device | "Symbol not found" in the xschem log, and the netlist check |
| missing_pin.sch | input pin vb deleted | reports that symbol pin vb is not in the schematic, exits 10 | exit code |

The column "xschem alone" was taken from runs of xschem on these files without our format check. test_xschem_reports_broken_schematic runs xschem the same way on each of them and expects a failure.

netlists/ holds netlist texts for the netlist check. follower.spice is the LVS netlist that xschem writes for follower.sch, with the sch_path comment shortened. The others are edits of it:

| case | edit |
|---|---|
| empty_subckt.spice | no ports and no devices, as xschem writes for a garbled schematic that has no symbol |
| commented_subckt.spice | the default netlist form, where .subckt and .ends are comments and .end follows |
| missing_instance.spice | M2 replaced by the IS MISSING comment |
| model_include.spice | a .lib line of the kit models after .ends |
| port_order.spice | port vb moved to the end |
| placed_cell.spice | written in the form xschem gives a cell that places another: pair places follower twice, and the follower subcircuit follows it |
