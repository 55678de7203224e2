Inputs of tests/test_cmfb.py.

| file | what it is |
|---|---|
| tt_27C_1.8V.out | the figure lines of the tt, 27 C, 1.8 V run of `make cmfb` on commit d5274f8, as ngspice printed them |
| missing.out | the same without cm_cycle_10_mv |
| garbled.out | the same with cm_end_mv broken |
| nan.out | the same with step_mv printed as nan |
| capacitors.spice | a netlist in the form Magic writes, for the capacitor reader and the hand ratio |
| garbled_capacitor.spice | a capacitor whose value is not a number |
