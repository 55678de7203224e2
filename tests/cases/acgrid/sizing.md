# Sizing of the OTA core

The tool chose a tail of 40 uA.

## AC run of the sized core

`python -m nascol.acgrid` (`make ac-grid`) ran the AC bench of the agreement on the sized netlists in build/sizing (fc_ota with its cgm_bias) at the 2 grid points, on commit 0123abc. The run took 3 s with two ngspice runs at a time and wrote build/sizing/ac.csv.

| figure | simulated | at | predicted there |
|---|---|---|---|
| least gain over the swing | 70.98 dB | tt 27 C 1.62 V | 71.39 dB |
| least UGF | 20.83 MHz | ss -40 C 1.98 V | 22.11 MHz |
| least margin above VDSsat | 61.2 mV (M4, hi) | ss -40 C 1.98 V | 60.1 mV (M4, spread) |

The design's 70 dB target is met at every point.

| point | gain at rest (dB) | gain spread (dB) | UGF (MHz) | least margin above VDSsat |
|---|---|---|---|---|
| tt 27 C 1.62 V | 73.36 / 73.57 | 70.98 / 71.39 | 24.18 / 26.13 | 74.9 mV (M4, hi) / 75.0 mV (M4, spread) |
| ss -40 C 1.98 V | 72.96 / 72.92 | 72.67 / 72.64 | 20.83 / 22.11 | 61.2 mV (M4, hi) / 60.1 mV (M4, spread) |

Each cell gives the simulated value, then the prediction of `nascol size`.

## Notes

A later section, which the check must not read.

| figure | simulated | at | predicted there |
|---|---|---|---|
| least UGF | 99.99 MHz | tt 27 C 1.62 V | 99.99 MHz |
