# Device tables

The sizing reads every device figure from tables of the kit's 1.8 V FETs, swept in ngspice over bias, length, process corner, temperature and source-bulk voltage. The tables are built from source by `make tables` (or `nascol tables`) into build/tables and are never committed.

## What is swept

Each table point is one DC operating point of a single finger (nf = 1) at the unit finger width that the layout repeats. The magnitudes of the voltages are swept for the PMOS, so every axis below reads the same for both types.

| axis | values |
|---|---|
| device (finger W) | nfet_01v8 (2 um), pfet_01v8 (4 um), nfet_01v8_lvt (2 um) |
| L (um) | 0.15, 0.165, 0.18, 0.21, 0.25, 0.35, 0.5, 0.7, 1, 1.5, 2, 2.8, 4, 5.6, 8 |
| VGS (V) | 0 to 1.8 in 10 mV steps (181 points) |
| VDS (V) | 0.05 to 0.6 in 50 mV steps, then 0.7, 0.8, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0 (21 points) |
| VSB (V) | 0, 0.1, 0.2, 0.3, 0.45, 0.6 |
| corner | tt, ss, ff, sf, fs |
| temperature (C) | -40, 27, 125 |

We store id, gm, gds, gmb, cgg, vth and vdsat of the BSIM4 instance at every point. The VSB axis is there because the input pair, the NMOS cascodes and M2 of the bias all sit above the substrate (design review R3). The VDS axis is dense where saturation sets in, because gds falls by a decade there within a few tens of millivolts, and it reaches 2.0 V because on the lines of cgm_bias the pair stands at |VDS| of up to 1.68 V at 1.98 V (M2 at ss, -40 C, with the outputs spread, in tests/test_fc_ota.py). The kit's models are binned in L, with bin edges at 0.15, 0.18, 0.25, 0.5, 1, 2, 4 and 8 um for our finger widths, so the L axis holds every edge and one point inside each bin. At an edge the kit takes the model of the bin above, and the pfet_01v8 current jumps by 4% across the 0.25 um edge at one probed point. Loading a table adds gm/ID, ID/W (A/um), gm/gds, VA = ID/gds, fT = gm / (2 pi cgg) and IC.

One deck covers one device, L, corner and temperature: 126 DC sweeps of VGS, one for each VDS and VSB, each written to its own file by `wrdata`. The deck includes the corner's model files one by one, as signoff's decks do, and runs as one ngspice process with one thread in its own folder under build/sweep. The 675 decks share the cores through a pool (`-j`, default the core count). A deck that fails, prints an ngspice error, leaves a file out or writes a short, garbled or misnumbered row fails the whole build with its folder named, so a table is never shorter than the grid. Loading checks the same again: a missing, truncated or garbled file, a missing column, a value that is not finite, a duplicated point or a corner with fewer than 21 x 6 x 181 points per L fails. The 8 um length is there for the long diodes of the bias lines (the vcn diode of the headroom bench is one finger of M9 at 8 um).

The build took these times on this machine (8 cores), with nothing else running for the first and the test suite on the other six cores for the second:

| run | decks | ngspice runs at once | time |
|---|---|---|---|
| `nascol tables` | 675 | 8 | 132.3 s |
| `taskset -c 0,1 nascol tables -j 2` (two cores) | 675 | 2 | 279.1 s |

Both runs are from commit a245b95 and wrote the same I0 table as build/tables, byte for byte. All 85,050 data files are read and checked in one Python process. Building one frame per deck from whole columns, rather than one per file, cut that from 0.47 s to 0.15 s a deck, which had held the 8-worker build to about 5 minutes.

## Lookup

nascol/lookup.py answers any stored or derived quantity at a device, corner, temperature, L, VDS and VSB, given one of VGS, gm/ID, IC or ID/W.

- Between swept points the lookup interpolates the logarithm of every quantity except VGS, vth and vdsat. Along VDS and along log L it uses a monotonic cubic (PCHIP), along VSB a straight line. At a swept point it returns the stored value exactly. The PCHIP slopes along VDS are computed once per device, corner and temperature, and those along L and VGS from the four points around the interval, which gives the same curve as the whole axis.
- Along VGS it interpolates with a monotonic cubic (PCHIP). gm/ID, IC and ID/W are inverted on the branch next to strong inversion, where ID/W rises and gm/ID falls without a turn. On the kit's pfet_01v8 that branch can stop at the shoulder described below.
- Corner and temperature must be swept values. A point outside any range (L, VDS, VSB, VGS, or the gm/ID, IC or ID/W of the branch) is refused with the axis and its range in the message.
- `Tables.worst` returns the least or greatest value over a set of corners and temperatures, with the corner and temperature that gave it.

## Between the swept points

`make table-check` (nascol/tablecheck.py) compares the lookup with a direct ngspice operating point of one finger at 90 points between the swept values of every axis: two for each device, corner and temperature, with L drawn on a log scale from 0.15 um to 8 um, VDS from 0.05 V to 2.0 V, VSB from 0 to 0.6 V and VGS from 0.3 V to 1.8 V, from a fixed seed (1224). Each point runs in its own folder. The bounds are on the 95th percentile of the error: 2% on id and gm/ID, 5% on gm/gds. A point past a bound is printed and must stand on the pending list with its error, as must a percentile past its bound. The check fails on an unlisted miss, on a listed error that has grown, and on a listed row that now holds.

From `make table-check` on commit bb8c8fa:

| figure | median | 95th percentile | bound | worst point |
|---|---|---|---|---|
| id | 0.27% | 3.36% | 2% | -10.1% (nfet_01v8, ff, -40 C, L 0.174 um, VGS 0.469 V) |
| gm/ID | 0.05% | 1.13% | 2% | +5.7% (nfet_01v8_lvt, tt, 125 C, L 2.076 um, VGS 1.681 V, VDS 0.782 V) |
| gm/gds | 0.31% | 8.40% | 5% | +32.5% (the same point) |

The percentiles of id and gm/gds miss their bounds and are listed, with 21 point misses. Most of the misses lie where no sizing works: 17 of the 90 points carry less than 1 nA per um of width, some of them 1e-19 A, and the worst gm/gds point is in the triode region (gm/gds of 2), where gds moves by 25% between L = 2.0 um and 2.076 um. Over the 73 points above 1 nA/um the 95th percentiles are 2.86% on id, 1.13% on gm/ID and 4.46% on gm/gds, printed by the same run for information only. The figures went through three attempts, each run with the same points:

| attempt | id | gm/ID | gm/gds |
|---|---|---|---|
| VDS dense to 2.0 V, PCHIP along VDS, eight L points, linear in log L | 31.9% | 5.45% | 24.4% |
| L at every bin edge and inside every bin (15 points) | 5.15% | 1.59% | 8.37% |
| PCHIP along log L as well | 3.36% | 1.13% | 8.40% |

The first attempt already had the dense VDS axis, so at these points the larger remaining error came from the sparse L axis. The bin edge at 0.18 um still costs the short end (the worst id point lies just below it), and a point just below each edge would remove that at 50% more sweep time.

### Sized devices between swept lengths

Every transistor of the sized fc_ota and cgm_bias stands at a swept length except two diodes of the bias block. These are the vcp diode MDC (pfet_01v8, L 1.85 um, between 1.5 and 2.0 um) and the vcn diode MDN (nfet_01v8, L 2.12 um, between 2.0 and 2.8 um). `make table-check` runs each of them as well, at the bias that the prediction of cgm_bias gives it at each of the 30 grid points (VGS = VDS, VSB = 0), and judges every point on the same bounds as a random one. These 60 points stay out of the percentiles. From `make table-check` on commit c5db54a:

| device | L | \|VGS\| over the grid | id, median and worst | gm/ID, median and worst | gm/gds, median and worst |
|---|---|---|---|---|---|
| MDC | 1.85 um | 1.157 V to 1.405 V | 0.13%, -0.18% (ff -40 C 1.62 V) | 0.03%, +0.08% (ff -40 C 1.62 V) | 0.74%, -1.01% (ff -40 C 1.62 V) |
| MDN | 2.12 um | 0.750 V to 0.840 V | 0.19%, -0.36% (ff -40 C 1.62 V) | 0.04%, +0.10% (sf -40 C 1.62 V) | 0.57%, -0.96% (fs -40 C 1.62 V) |

Both lie well inside the bounds. The listed misses of the random points do not touch the design. They lie below 1 nA/um, at lengths below 0.6 um, in triode, or on nfet_01v8_lvt, and no sized device of fc_ota or cgm_bias stands at such a point. The nfet_01v8_lvt switches of the SC CMFB will stand in triode, and they are sized from direct ngspice runs of nascol/switch.py rather than from the tables.

## Inversion coefficient

IC = ID / (I0 W/L), with the technology current I0 = 2 n0 mu0 Cox' UT^2 of the reference paper (A High-Temperature Folded-Cascode Operational Transconductance Amplifier in 0.8-um BCD-on-SOI, section II, equation 1). nascol/tables.py takes n0 and I0 from each table's own gm/ID curve in saturation (VDS = 0.5 V) while it builds the tables, once per device, corner, temperature, L and VSB, and nascol/ic.py reads them back.

- n0 comes from the weak-inversion plateau: gm/ID at the plateau is 1 / (n0 UT).
- I0 is the current per square at which gm/ID has fallen to 0.618 of the plateau. In the EKV interpolation gm/ID falls as 1 / (0.5 + sqrt(0.25 + IC)) of its plateau, which is 0.618 at IC = 1.

We take the curve from its top (strong inversion) downwards, past the step where gm/ID rises fastest, and call the plateau the first point where gm/ID rises by less than 0.1% per 10 mV step, or where its rise per step is below 1% and has stopped falling. The global peak of gm/ID would be simpler, and it is the right answer for an EKV-like device, but the kit's pfet_01v8 has a second plateau far below moderate inversion. At L = 1 um, tt, 27 C its gm/ID sits at 30.7 /V below about 1e-12 A, falls to a shoulder near 17.4 /V between about 30 nA and 0.5 uA, and only then drops into strong inversion (plot below). An earlier build of these tables that took the global peak gave n0 = 1.26 and I0 = 3.6 nA there, and 2.5 nA at L = 1.5 um, which put the first-cut PMOS sources (L = 1.5 um, 1.25 uA per 4 um finger, gm/ID 13.3 /V) at IC near 190. The plateau next to moderate inversion gives n0 = 2.23 and I0 = 0.94 uA at L = 1 um and 0.92 uA at L = 1.5 um, so the same devices sit at IC = 0.51. The rule has costs that we accept and state:

- On nfet_01v8 at L = 4 um and 8 um (27 C and 125 C), and at several L at 125 C, the rule stops at a kink at about 0.88 of the deep plateau (23.7 /V against 26.8 /V at tt, 27 C), so n0 reads 1.6 rather than 1.4 there.
- On pfet_01v8 at 125 C and L of 0.25 um and above, where the two plateaus merge, the shoulder is found by the 1% rule. A threshold of 0.7% or lower walked past it at some corners (n0 of 1.21 at L = 1 um).
- A curve without a point 0.618 below its plateau fails the build rather than giving an I0.

I0 and n0 at tt, 27 C and VSB = 0, from the tables built by `nascol tables`:

| device | L 0.15 | 0.25 | 0.5 | 1 | 1.5 | 2 | 4 | 8 um |
|---|---|---|---|---|---|---|---|---|
| nfet_01v8 I0 (uA) | 0.828 | 1.000 | 0.997 | 0.762 | 0.996 | 1.106 | 1.720 | 1.598 |
| nfet_01v8 n0 | 1.53 | 1.47 | 1.47 | 1.37 | 1.41 | 1.44 | 1.63 | 1.62 |
| pfet_01v8 I0 (uA) | 0.857 | 0.969 | 0.904 | 0.942 | 0.924 | 0.909 | 0.939 | 0.927 |
| pfet_01v8 n0 | 2.54 | 2.40 | 2.24 | 2.23 | 2.22 | 2.21 | 2.25 | 2.25 |
| nfet_01v8_lvt I0 (uA) | 2.368 | 1.041 | 0.980 | 0.698 | 0.560 | 0.495 | 0.547 | 0.542 |
| nfet_01v8_lvt n0 | 1.74 | 1.41 | 1.40 | 1.30 | 1.25 | 1.22 | 1.23 | 1.23 |

The I0 of nfet_01v8 at L = 1 um stands below its neighbours at every corner. The kit's models are binned in L, and the 1 um device falls in another bin than 0.5 um and 1.5 um.

## Plots

The plots are generated by `python3 -m nascol.plots` (matplotlib, from the plot extra) from build/tables, at L = 1 um, VDS = 0.5 V and VSB = 0, for tt at 27 C, ss at 125 C and ff at -40 C.

![gm/ID against IC](tables/gm_id_ic.png)

![gm/gds against gm/ID](tables/gm_gds_gm_id.png)

![VA against L](tables/va_l.png)

![fT against gm/ID](tables/ft_gm_id.png)

## Checks

tests/test_tables.py holds these, each run in CI by `make test`. tests/test_tablecheck.py tests the random-point check itself: each bound just inside and just past, the worst point in both orders, and a missing or garbled pending row or ngspice output.

| check | result |
|---|---|
| gm/ID, gm/gds and VA from the tables against a direct ngspice operating point of one finger, outside the sweep (nascol/probe.py, a gate servo holding ID and VDS) | within 1% at tt 27 C, ss 125 C, ff -40 C (nfet_01v8) and at tt 27 C with VSB = 0.3 V (pfet_01v8) |
| first-cut M1 point (tt, 27 C, L = 1 um, VDS = 1.0 V, VSB = 0.2 V, 3.75 uA over four 2 um fingers) | gm/ID = 19.27 /V against 19.3 /V in doc/fc_ota.md |
| vth against VSB (body effect in the right sense) | rises by more than 5 mV per VSB step for both types |
| IC at one point against ID / (I0 W/L) worked out in the test | equal within 1e-6 |
| n0 and I0 of a synthetic EKV curve on the 10 mV grid, at -40, 27 and 125 C | within 1% and 2% |
| the same curve with a higher plateau added far below moderate inversion | the lower plateau is taken |
| lookups just outside and just inside each swept range, a temperature or corner that was not swept | refused outside, answered inside |
| worst value over corners, with the corners and temperatures in both orders, and unequal values in both orders | least and greatest picked with their corner |
| missing, truncated and garbled files, a dropped point, a NaN, a text column, a dropped column, a duplicated point, a missing I0 | each fails |
| a sweep on the kit name nokit, an ngspice error, a data file missing, short, garbled or with other columns | each fails with the deck named |
| the committed slice (tests/cases/tables: nfet_01v8, tt, 27 C, L = 1 and 2 um) regenerated by the same code | equal to 1e-9 |
| PCHIP of the lookup against scipy's PchipInterpolator, 2 to 21 points, with a flat secant | equal to 1e-12 |
| the imports of sweep, tables, lookup and ic | each imports only those before it |
| the sized devices between swept lengths: only those off the L axis taken, a resistor segment left out, the VGS, VDS and VSB of each type in its own sense, a node without a predicted voltage, a missing or garbled netlist, a point just inside and just past its bound, listed or not, and the percentiles taken without these points (tests/test_tablecheck.py) | each as stated |
| the largest \|VDS\| of the core on the predicted lines of cgm_bias at the 15 points at 1.98 V, at rest and spread (tests/test_fc_ota.py) | 1.655 V (M2, ss, -40 C, outputs spread), inside the axis and beyond its old 1.5 V end, on the sized core of commit a11b30c; 1.678 V on the first cut |
