BUILD := build
PYTHON3 ?= python3
VENV ?= $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python
CELL := fc_ota

# Every target but the tables rebuilds from source, so a patched copy of the tree never reuses stale
# output. The tables take a minute and are remade whenever the code that makes them changes.
.PHONY: all setup tables table-check size ac-grid ac-check bias agree startup startup-prediction netlist benches loop-check mc mc-full layout vias check-layout headroom cmfb views signoff test lock clean

all: tables table-check size agree ac-grid startup headroom check-layout signoff

setup: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON3) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

TABLES := $(BUILD)/tables/i0.parquet $(BUILD)/tables/resistors.csv

tables: $(TABLES)

$(BUILD)/tables/i0.parquet: nascol/sweep.py nascol/tables.py nascol/pdk.py nascol/spice.py | setup
	$(PYTHON) -m nascol.cli tables --out $(BUILD)/tables --runs $(BUILD)/sweep

$(BUILD)/tables/resistors.csv: nascol/resistors.py nascol/pdk.py nascol/spice.py | setup
	$(PYTHON) -m nascol.resistors --out $(BUILD)/tables --runs $(BUILD)/resistors

table-check: tables netlist
	$(PYTHON) -m nascol.tablecheck --tables $(BUILD)/tables --out $(BUILD)/tablecheck --core $(BUILD)/netlist/$(CELL).spice --bias $(BUILD)/netlist/cgm_bias.spice

SIZED := $(BUILD)/sizing/netlist/$(CELL).spice

# the sizes go into the drawn schematics, which are committed; CI checks that a fresh run changes neither
size: tables
	$(PYTHON) -m nascol.cli size specs/column.toml --tables $(BUILD)/tables --schematics xschem

$(SIZED): specs/column.toml signoff/column.limits.toml $(wildcard nascol/*.py) $(TABLES)
	$(PYTHON) -m nascol.cli size specs/column.toml --tables $(BUILD)/tables --schematics xschem

# AC and headroom of the sized core at the 30 grid points against predictions.csv, into ac.csv and doc/sizing.md
ac-grid: $(SIZED)
	$(PYTHON) -m nascol.acgrid --sizing $(BUILD)/sizing

# the AC section of doc/sizing.md as committed at HEAD against the figures of the last ac-grid
ac-check: setup
	git show HEAD:doc/sizing.md > $(BUILD)/sizing/committed.md
	$(PYTHON) -m nascol.acgrid --sizing $(BUILD)/sizing --check $(BUILD)/sizing/committed.md

# developers only: resize cgm_bias and write the sizes into its drawn schematic
bias: setup
	$(PYTHON) -m nascol.schematic xschem/$(CELL).sch $(BUILD)/netlist
	$(PYTHON) -m nascol.schematic xschem/cgm_bias.sch $(BUILD)/netlist
	$(PYTHON) -m nascol.cli bias --tables $(BUILD)/tables --core $(BUILD)/netlist/$(CELL).spice --bias $(BUILD)/netlist/cgm_bias.spice --schematic xschem/cgm_bias.sch

netlist: setup
	$(PYTHON) -m nascol.schematic xschem/$(CELL).sch $(BUILD)/netlist
	$(PYTHON) -m nascol.schematic xschem/cgm_bias.sch $(BUILD)/netlist
	$(PYTHON) -m nascol.schematic xschem/cds_column.sch $(BUILD)/netlist

# the signoff benches, each a top-level deck in build/benches
BENCHES := startup idd ac_loop ac_loop_az ac_open settle offset

benches: netlist
	for bench in $(BENCHES); do $(PYTHON) -m nascol.schematic --bench xschem/benches/$$bench.sch $(BUILD)/benches || exit 1; done

# ac_loop against the same loop broken by an inductor, and both against the sizing's crossover and folding pole,
# at tt 27 C 1.8 V, and ac_loop_az against the sizing's autozero loop at ss -40 C 1.62 V; reads
# build/sizing/predictions.csv of make size
loop-check: netlist
	$(PYTHON) -m nascol.schematic --bench xschem/benches/ac_loop.sch $(BUILD)/loop
	$(PYTHON) -m nascol.schematic --bench xschem/benches/ac_loop_lc.sch $(BUILD)/loop
	$(PYTHON) -m nascol.schematic --bench xschem/benches/ac_loop_az.sch $(BUILD)/loop
	$(PYTHON) -m nascol.loopcheck --benches $(BUILD)/loop --netlists $(BUILD)/netlist --predictions $(BUILD)/sizing/predictions.csv --runs $(BUILD)/loop/runs

layout: netlist
	$(PYTHON) -m nascol.layout.fc_ota $(BUILD)/netlist/$(CELL).spice --build $(BUILD)

# via1 on each gate, source, drain and guard ring of the core
vias: layout
	$(PYTHON) -m nascol.vias $(BUILD)/gds/$(CELL).gds --netlist $(BUILD)/netlist/$(CELL).spice

agree: netlist
	$(PYTHON) -m nascol.cli agree --netlist $(BUILD)/netlist/$(CELL).spice --tables $(BUILD)/tables --out $(BUILD)/agreement

startup: netlist
	$(PYTHON) -m nascol.startup --netlist $(BUILD)/netlist/cgm_bias.spice --core $(BUILD)/netlist/$(CELL).spice --tables $(BUILD)/tables --build $(BUILD)/startup

# the predicted bias current at every point of the startup row, which the signoff bench reads; committed
startup-prediction: netlist
	$(PYTHON) -m nascol.startup --netlist $(BUILD)/netlist/cgm_bias.spice --core $(BUILD)/netlist/$(CELL).spice --tables $(BUILD)/tables --predictions xschem/benches/startup_prediction.csv

check-layout: layout
	$(PYTHON) -m nascol.layoutcheck $(BUILD)/gds/$(CELL).gds --cell $(CELL)

headroom: netlist
	$(PYTHON) -m nascol.headroom $(BUILD)/netlist/$(CELL).spice --bias $(BUILD)/netlist/cgm_bias.spice --build $(BUILD)/headroom

# the SC CMFB in a transient at the locked corners, and the hand ratio of one refresh cycle against tt
cmfb: netlist
	$(PYTHON) -m nascol.cmfb --core $(BUILD)/netlist/$(CELL).spice --bias $(BUILD)/netlist/cgm_bias.spice --build $(BUILD)/cmfb

# refresh the committed LEF after a layout change
views: layout
	cp $(BUILD)/lef/$(CELL).lef views/lef/$(CELL).lef
	$(PYTHON) -m nascol.layout.picture $(BUILD)/gds/$(CELL).gds doc/$(CELL)/layout.png

# Monte Carlo outside CI: the offset and settling-yield rows with SAMPLES fixed-seed samples each, and offset and
# settling with 40 samples at every point of the grid. Each run folder is signoff's own (build/signoff/column.sim.*).
SAMPLES ?= 200
GRID := --corner tt,ss,ff,sf,fs --at temp=-40,27,125 --at vdd=1.62,1.98

mc: benches
	signoff sim signoff/column.toml offset --schematic --samples $(SAMPLES)
	signoff sim signoff/column.toml settle --schematic --samples $(SAMPLES) --corner ss --at temp=125 --at vdd=1.62

mc-full: benches
	signoff sim signoff/column.toml offset --schematic --samples 40 $(GRID)
	signoff sim signoff/column.toml settle --schematic --samples 40 $(GRID)

signoff: layout benches
	signoff run signoff/column.toml

test: netlist tables
	$(PYTHON) -m pytest -q tests

# developers only: CI uses the committed copy
lock:
	cp ../shared/lock/signoff/column.limits.toml signoff/column.limits.toml

clean:
	rm -rf $(BUILD)
