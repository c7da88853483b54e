PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := vco10g_pair vco10g_coarse_unit vco10g_spiral
export PDK_ROOT ?= /opt/pdk

.PHONY: all install test schematics views layout spiral em build signoff clean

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

# the spiral's 3D EM solve, the second simulation of its L and Q: about 25 minutes and 10 GB on 2 cores
EM_TABLE ?= design/spiral_em.csv
em: layout
	$(PY) -m ovaltank.cli em --gds build/gds/vco10g_spiral.gds --runs build/em --table $(EM_TABLE)

build: schematics layout spiral

signoff: build
	cat signoff/pending
	signoff run signoff/vco10g.toml

clean:
	rm -rf build
