Inputs of tests/test_column_sizing.py.

| file | what it is |
|---|---|
| ss_m40C_1.62V.out | the figure lines of the autozero switch run at ss, -40 C, 1.62 V with vcm 0.85 V and a swing of 250 mV, on commit 9ae559f, as ngspice printed them |
| missing.out | the same without ron_autozero_100_2 |
| garbled.out | the same with ron_autozero_042_3 broken |
| nan.out | the same with ron_autozero_210_4 printed as nan |
