# Nascol

Nascol sizes the CDS amplifier of an image-sensor column and its constant-gm bias on SKY130 1.8 V devices, and proves the result on a laid-out column slice. The amplifier is a fully differential folded-cascode OTA with an NMOS input pair and a switched-capacitor CMFB, used as an autozeroed amplifier with a gain of 4 on MIM capacitors.

So far the project carries the design file specs/column.toml and the OTA core sized from it and written into its schematic (doc/sizing.md), the device tables of the kit's 1.8 V FETs (doc/tables.md), the design equations of the OTA core and the CDS amplifier with their agreement against ngspice (doc/equations.md), the constant-gm bias block cgm_bias sized from the tables and drawn as an xschem schematic (doc/bias.md), the OTA core of fc_ota from an xschem schematic through a Magic layout to sign-off, and the column slice cds_column drawn and sized as an xschem schematic (doc/cds_column.md). What is not built yet is listed in signoff/pending.

## Commands

Run the main job on the default specification (device tables, the sizing of the OTA core from specs/column.toml, netlist, the agreement of the predictions with ngspice, the start-up and headroom checks on the bias lines, layout, our layout check and the whole sign-off):

    make all

Run the tests:

    make test

Both commands set themselves up: they make a virtual environment in build/venv and install the package with its test extra (numpy, scipy, pandas, pyarrow, tqdm, klayout, pytest) from PyPI. The package runs on Python 3.11 to 3.13. `make test PYTHON3=/usr/bin/python3 VENV=build/venv-debian` runs the suite under another interpreter in a venv of its own, which CI does with the system's Debian python3. CI runs .ci/run, which builds the tables, calls `make test`, and then sizes, builds and signs off everything from source.

`make tables` (or `build/venv/bin/nascol tables`, with `-j N` for the number of ngspice runs at once) sweeps the devices into build/tables. `make tables` also measures the kit's resistors into build/tables/resistors.csv. `make table-check` compares the tables with direct ngspice operating points at 90 points between the swept values. `make agree` then runs the fc_ota core on the lines of cgm_bias, compares the predictions of both with ngspice at the five corners and writes build/agreement/ota.csv and bias.csv. `make size` runs `nascol size specs/column.toml`, which chooses the OTA core's sizes from the design file specs/column.toml and the locked rows, writes W, L and nf into the drawn xschem/fc_ota.sch, xschem/cgm_bias.sch and xschem/cds_column.sch, and writes build/sizing/sizes.toml, build/sizing/predictions.csv, sized copies of the schematics with their netlists in build/sizing, and doc/sizing.md. CI checks that a fresh `make size` leaves the schematics exactly as committed. `make ac-grid` runs the AC bench of the agreement and the headroom bench on the same netlists at the 30 grid points, writes build/sizing/ac.csv and replaces the section on the AC run at the end of doc/sizing.md. `make headroom` runs the headroom bench on the lines of cgm_bias at the 30 grid points. `make cmfb` runs the transient testbench xschem/benches/cmfb.sch of fc_ota with its SC CMFB at the five locked process corners at -40 C and 125 C and 1.62 V, and compares the error left by one refresh cycle at tt with a hand calculation from the netlist's capacitors (doc/fc_ota.md, CMFB transient). `make bias` resizes cgm_bias alone for the core in the schematic and writes its sizes into xschem/cgm_bias.sch; a test checks that it reproduces the committed file. `make benches` netlists the signoff benches in xschem/benches into build/benches. The gain row is judged by signoff on xschem/benches/ac_open.sch, and `python -m nascol.acopen` compares the ac_open figures of a sign-off run with build/sizing/ac.csv (doc/fc_ota.md, ac_open bench). The startup row is judged by signoff on xschem/benches/startup.sch, which starts cgm_bias from a 1 ns ramp, a 1 ms ramp and the zero-current state at the 30 corners of the row, and whose post script (nascol/startup_bench.py) reads the predicted bias current from xschem/benches/startup_prediction.csv. `make startup-prediction` writes that file from the tables, and CI checks that a fresh run leaves it as committed. The supply_current row is judged by signoff on xschem/benches/idd.sch, which runs cgm_bias and cds_column, each on a supply of its own, through one row of the operating sequence and prints the average current of each supply (doc/cds_column.md, Supply current). `make startup` runs the same cases and judgement outside signoff, with the prediction taken straight from the tables, and prints every corner's times and reasons in one table. It is kept for designers and is no longer a CI step. The settling, settling_step and settling_yield rows are judged by signoff on xschem/benches/settle.sch, which runs cgm_bias and cds_column through the preamble and one row with the pedestal and the column step, and prints the settling time, the step and the common mode at the start of amplify (doc/cds_column.md, Settling). The phase-margin row is judged by signoff on xschem/benches/ac_loop.sch, which breaks the loop of cds_column at fbp and fbn with a Middlebrook probe in each half. The phase_margin_autozero row is judged on xschem/benches/ac_loop_az.sch, the same break with the clocks in the autozero state, where the OTA closes its loop through Cf and the autozero gates. `make loop-check` runs ac_loop and its second source xschem/benches/ac_loop_lc.sch (the same loop broken by an inductor) at tt, 27 C, 1.8 V and compares both with the crossover and folding pole of build/sizing/predictions.csv, and runs ac_loop_az at ss, -40 C, 1.62 V against the autozero loop that the sizing predicts there (doc/cds_column.md, Loop). `make mc SAMPLES=N` runs the offset and settling-yield rows with N fixed-seed samples through `signoff sim`, and `make mc-full` runs offset and settling with 40 samples at every point of the grid, sf and fs included; neither is a CI step (doc/cds_column.md, Monte Carlo). The plots in doc/tables are redrawn by `python3 -m nascol.plots` after `pip install -e '.[plot]'`.

## Tools

The project needs these tools on PATH, as installed on the design machine:

| tool | used for |
|---|---|
| signoff | the sign-off: DRC, LVS, extraction, LEF, the specification's rows and the faults |
| xschem | schematics and their netlists |
| Magic | the layout, drawn with the PDK's device generators, and the LEF |
| netgen | LVS, run by signoff |
| ngspice | operating points and benches |
| KLayout (the klayout Python module) | our own layout check |

The PDK is sky130A under PDK_ROOT (default /opt/pdk).

`signoff run signoff/column.toml` is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), and CI prints that list.

## Layout

| path | contents |
|---|---|
| xschem/ | schematics and symbols |
| nascol/ | the Python package |
| nascol/layout/ | Python that writes the Magic Tcl of each cell |
| signoff/column.toml | the sign-off configuration |
| signoff/column.limits.toml | exact copy of the locked specification (`make lock` refreshes it) |
| signoff/pending | every unmet row and everything of the plan not built yet |
| views/lef/ | committed LEF, rebuilt and compared in every sign-off |
| doc/ | design notes and the design review table |
| tests/ | tests, test inputs we wrote (cases/) and planted faults (faults/) |

Generated output goes to build/ and is never committed.
