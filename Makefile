PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := vco10g_pair vco10g_coarse_unit vco10g_spiral
export PDK_ROOT ?= /opt/pdk

.PHONY: all install test schematics views layout spiral build signoff clean coarse-unit-ac coarse-unit-voltages

all: signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/installed

test: install
	$(PY) -m pytest -q

# committed views, written from their templates and, for the spiral's model, from its drawn layout
views: layout
	$(PY) -m ovaltank.cli schematics --schematics xschem --netlists netlist
	$(PY) -m ovaltank.cli spiral --model netlist/inductor3.spice

# fresh views that [[rebuilt]] holds the committed ones to
schematics: install
	$(PY) -m ovaltank.cli schematics --schematics build/xschem --netlists build/netlist

layout: install
	$(PY) -m ovaltank.cli layout --out build/gds $(CELLS)

# the spiral's model and its own extracted netlist, from the drawn spiral
spiral: layout
	$(PY) -m ovaltank.cli spiral --model build/netlist/inductor3.spice --extracted build/spiral/vco10g_spiral.spice

build: schematics layout spiral

signoff: build
	cat signoff/pending
	signoff run signoff/vco10g.toml

# the coarse unit alone, schematic and extracted
build/extracted/vco10g_coarse_unit.spice: layout
	signoff extract signoff/vco10g.toml vco10g_coarse_unit

coarse-unit-ac: build/extracted/vco10g_coarse_unit.spice
	$(PY) benches/coarse_unit/run.py ac

coarse-unit-voltages: build/extracted/vco10g_coarse_unit.spice
	$(PY) benches/coarse_unit/run.py voltages

clean:
	rm -rf build
