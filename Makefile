PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := vco10g_pair vco10g_coarse_unit
export PDK_ROOT ?= /opt/pdk

.PHONY: all install test schematics views layout build signoff clean

all: signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/installed

test: install
	$(PY) -m pytest -q

# committed views, written from their templates
views: install
	$(PY) -m ovaltank.cli schematics --schematics xschem --netlists netlist

# fresh views that [[rebuilt]] holds the committed ones to
schematics: install
	$(PY) -m ovaltank.cli schematics --schematics build/xschem --netlists build/netlist

layout: install
	$(PY) -m ovaltank.cli layout --out build/gds $(CELLS)

build: schematics layout

signoff: build
	cat signoff/pending
	signoff run signoff/vco10g.toml

clean:
	rm -rf build
