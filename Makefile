PYTHON ?= build/venv/bin/python
BUILD := build
CELL := fc_ota

# Every target rebuilds from source, so a patched copy of the tree never reuses stale output
.PHONY: all setup tables agree netlist layout check-layout headroom views signoff test lock clean

all: tables agree check-layout signoff

setup: $(BUILD)/venv/.done

$(BUILD)/venv/.done: pyproject.toml
	python3 -m venv --system-site-packages $(BUILD)/venv
	$(BUILD)/venv/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

tables: setup
	$(PYTHON) -m nascol.cli tables --out $(BUILD)/tables --runs $(BUILD)/sweep

netlist: setup
	$(PYTHON) -m nascol.schematic xschem/$(CELL).sch $(BUILD)/netlist

layout: netlist
	$(PYTHON) -m nascol.layout.fc_ota $(BUILD)/netlist/$(CELL).spice --build $(BUILD)

agree: netlist
	$(PYTHON) -m nascol.cli agree --netlist $(BUILD)/netlist/$(CELL).spice --tables $(BUILD)/tables --out $(BUILD)/agreement

check-layout: layout
	$(PYTHON) -m nascol.layoutcheck $(BUILD)/gds/$(CELL).gds --cell $(CELL)

headroom: netlist
	$(PYTHON) -m nascol.headroom $(BUILD)/netlist/$(CELL).spice

# refresh the committed LEF after a layout change
views: layout
	cp $(BUILD)/lef/$(CELL).lef views/lef/$(CELL).lef

signoff: layout
	signoff run signoff/column.toml

test: netlist
	$(PYTHON) -m pytest -q tests

# developers only: CI uses the committed copy
lock:
	cp ../shared/lock/signoff/column.limits.toml signoff/column.limits.toml

clean:
	rm -rf $(BUILD)
