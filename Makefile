PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := vco10g_pair vco10g_coarse_unit vco10g_spiral vco10g_coarse
export PDK_ROOT ?= /opt/pdk

.PHONY: all install test schematics views layout spiral pair build signoff voltages coarse-unit-ac coarse-feeds coarse-ac unit-cell-netlists characterise unit-cells clean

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

# the pair's own extracted netlist, which holds its isolbox
pair: layout
	$(PY) -m ovaltank.layout.extraction --gds build/gds/vco10g_pair.gds --out build/pair/vco10g_pair.spice

build: schematics layout spiral pair unit-cells

signoff: build
	cat signoff/pending
	signoff run signoff/vco10g.toml

# the voltage check on the schematic and the extracted netlists of each bench in
# benches/voltages, written to doc/voltages; the target fails where a device is past its limit
# or a junction that no bench exempts is forward-biased
VOLTAGE_BENCHES := vco10g_pair:vco10g_pair vco10g_coarse_unit_b0:vco10g_coarse_unit vco10g_coarse_unit_bvdd:vco10g_coarse_unit \
    vco10g_coarse_all_set:vco10g_coarse vco10g_coarse_all_clear:vco10g_coarse

voltages: layout pair
	for cell in vco10g_pair vco10g_coarse_unit vco10g_coarse; do signoff extract signoff/vco10g.toml $$cell || exit 1; done
	status=0; for bench in $(VOLTAGE_BENCHES); do \
	    deck=$${bench%%:*}; cell=$${bench##*:}; \
	    PYTHON=$(PY) sh benches/voltages/run $$deck netlist/$$cell.spice schematic || status=1; \
	    PYTHON=$(PY) sh benches/voltages/run $$deck build/extracted/$$cell.spice extracted || status=1; \
	done; exit $$status

# the coarse unit's .ac, schematic and extracted
build/extracted/vco10g_coarse_unit.spice: layout
	signoff extract signoff/vco10g.toml vco10g_coarse_unit

coarse-unit-ac: build/extracted/vco10g_coarse_unit.spice
	$(PY) benches/coarse_unit/run.py ac

# the drawn feed resistance of each coarse bit, from the GDS
coarse-feeds: layout
	$(PY) -m ovaltank.layout.coarse --gds build/gds/vco10g_coarse.gds --report doc/coarse_feeds.txt

# the coarse bank's differential C at tt with each bit set alone, schematic and extracted, into
# benches/coarse/ac_tt.txt, which tests/test_coarse_bank.py reads
coarse-ac: layout
	signoff extract signoff/vco10g.toml vco10g_coarse
	$(PY) benches/coarse/run.py

# the unit-cell table design/unit_cells.csv, with its conditions in design/unit_cells.txt: each unit
# cell alone in ngspice, schematic and extracted, at the locked corners
UNIT_CELLS := vco10g_coarse_unit vco10g_pair

unit-cell-netlists: layout pair
	for cell in $(UNIT_CELLS); do signoff extract signoff/vco10g.toml $$cell || exit 1; done

characterise: unit-cell-netlists
	$(PY) -m ovaltank.cli characterise --out design/unit_cells.csv --about design/unit_cells.txt

# a fresh table that [[rebuilt]] holds the committed one to
unit-cells: unit-cell-netlists
	$(PY) -m ovaltank.cli characterise --out build/characterise/unit_cells.csv --about build/characterise/unit_cells.txt

clean:
	rm -rf build
