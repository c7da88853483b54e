PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := vco10g_pair vco10g_coarse_unit vco10g_spiral vco10g_fine vco10g_varactor vco10g_varactor_b vco10g_tail vco10g_coarse
# the second drawn size of each scalable cell, the other point of the unit-cell table
CELLS += vco10g_pair_second vco10g_coarse_unit_second vco10g_coarse_second vco10g_fine_second vco10g_varactor_second
CELLS += vco10g_varactor_b_second vco10g_tail_second
# the coarse unit's narrow switch, the sizing's other choice of on/off ratio, and its bank
CELLS += vco10g_coarse_unit_narrow vco10g_coarse_narrow
export PDK_ROOT ?= /opt/pdk

.PHONY: all install test schematics views layout spiral wells build signoff voltages coarse-unit-ac fine-ac unit-cell-netlists characterise unit-cells em em-drawn em-far clean varactor-resonance tail-netlists tail-currents tail-table tail-running coarse-feeds coarse-ac coarse-states pair-running pair-wiring size sizing calibrate calibration size-check

all: signoff

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

install: $(VENV)/installed

test: install
	$(PY) -m pytest -q

# committed views, written from their templates and, for the spiral's model and the isolated wells, from the
# drawn layout
views: layout
	$(PY) -m ovaltank.cli schematics --schematics xschem --netlists netlist
	$(PY) -m ovaltank.cli spiral --model netlist/inductor3.spice
	$(PY) -m ovaltank.cli wells --out netlist/wells/{cell}.spice

# fresh views that [[rebuilt]] holds the committed ones to
schematics: install
	$(PY) -m ovaltank.cli schematics --schematics build/xschem --netlists build/netlist

layout: install
	$(PY) -m ovaltank.cli layout --out build/gds $(CELLS)

# the spiral's model and its own extracted netlist, from the drawn spiral
spiral: layout
	$(PY) -m ovaltank.cli spiral --model build/netlist/inductor3.spice --extracted build/spiral/vco10g_spiral.spice

# the isolated wells of the drawn cells, as kit isolbox instances that every bench of those cells includes
wells: layout
	$(PY) -m ovaltank.cli wells --out build/netlist/wells/{cell}.spice

# the 3D EM solves of the chosen spiral of design/vco10g.toml, the drawn one of design/drawn.toml and one at the
# far end of the sizing's ranges, the second simulation of the spiral's L and Q, from which the sizing takes each
# candidate's R and EM L (doc/spiral.rst). Each takes 25 to 60 minutes and 10 to 15 GB on 2 cores, so run one at
# a time.
em: install
	$(PY) -m ovaltank.cli layout --design design/vco10g.toml --out build/gds-chosen vco10g_spiral
	$(PY) -m ovaltank.cli em --design design/vco10g.toml --gds build/gds-chosen/vco10g_spiral.gds \
	    --runs build/em-chosen --table design/spiral_em.csv

em-drawn: layout
	$(PY) -m ovaltank.cli em --design design/drawn.toml --gds build/gds/vco10g_spiral.gds --runs build/em \
	    --table design/spiral_em_drawn.csv

# The far spiral holds over four times the drawn one's metal, so it is meshed at 3 and 2.5 um. The run at 2.5 um
# took 14.95 GB, and one at 2 um would need about 22 GB by the growth from 3 to 2.5 um.
em-far: install
	$(PY) -m ovaltank.cli layout --design tests/cases/em_spiral_far.toml --out build/gds-far vco10g_spiral
	$(PY) -m ovaltank.cli em --design tests/cases/em_spiral_far.toml --gds build/gds-far/vco10g_spiral.gds \
	    --runs build/em-far --sizes 3 2.5 --table design/spiral_em_far.csv

build: schematics layout spiral wells unit-cells tail-table calibration sizing

signoff: build
	cat signoff/pending
	signoff run signoff/vco10g.toml

# the voltage check on the schematic and the extracted netlists of each bench in
# benches/voltages, written to doc/voltages; the target fails where a device is past its limit
# or a junction that no bench exempts is forward-biased
# An entry DECK:CELL:OTHER also hands the deck the netlist of OTHER.
VOLTAGE_BENCHES := vco10g_pair:vco10g_pair vco10g_pair_second:vco10g_pair_second
VOLTAGE_BENCHES += vco10g_coarse_unit_b0:vco10g_coarse_unit vco10g_coarse_unit_bvdd:vco10g_coarse_unit
VOLTAGE_BENCHES += vco10g_coarse_unit_narrow_b0:vco10g_coarse_unit_narrow vco10g_coarse_unit_narrow_bvdd:vco10g_coarse_unit_narrow
VOLTAGE_BENCHES += vco10g_fine_all_set:vco10g_fine vco10g_fine_all_clear:vco10g_fine
VOLTAGE_BENCHES += vco10g_varactor_low:vco10g_varactor vco10g_varactor_high:vco10g_varactor
VOLTAGE_BENCHES += vco10g_tail_1111:vco10g_tail:vco10g_pair vco10g_tail_0001:vco10g_tail:vco10g_pair
VOLTAGE_BENCHES += vco10g_tail_second_1111:vco10g_tail_second:vco10g_pair vco10g_tail_second_0001:vco10g_tail_second:vco10g_pair
VOLTAGE_BENCHES += vco10g_coarse_all_set:vco10g_coarse vco10g_coarse_all_clear:vco10g_coarse
VOLTAGE_BENCHES += vco10g_coarse_narrow_all_set:vco10g_coarse_narrow vco10g_coarse_narrow_all_clear:vco10g_coarse_narrow
VOLTAGE_CELLS = $(sort $(foreach bench,$(VOLTAGE_BENCHES),$(wordlist 2,3,$(subst :, ,$(bench)))))

voltages: layout
	for cell in $(VOLTAGE_CELLS); do signoff extract signoff/vco10g.toml $$cell || exit 1; done
	status=0; for bench in $(VOLTAGE_BENCHES); do \
	    deck=$${bench%%:*}; rest=$${bench#*:}; cell=$${rest%%:*}; other=$${rest#$$cell}; other=$${other#:}; \
	    PYTHON=$(PY) sh benches/voltages/run $$deck netlist/$$cell.spice schematic \
	        $${other:+netlist/$$other.spice} || status=1; \
	    PYTHON=$(PY) sh benches/voltages/run $$deck build/extracted/$$cell.spice extracted \
	        $${other:+build/extracted/$$other.spice} || status=1; \
	done; exit $$status

# the .ac of the coarse unit and of its narrow variant, schematic and extracted, into doc/
build/extracted/vco10g_coarse_unit.spice: layout
	signoff extract signoff/vco10g.toml vco10g_coarse_unit

coarse-unit-ac: build/extracted/vco10g_coarse_unit.spice
	signoff extract signoff/vco10g.toml vco10g_coarse_unit_narrow
	$(PY) benches/coarse_unit/run.py ac --report doc/coarse_unit_ac.txt
	$(PY) benches/coarse_unit/run.py ac --cell vco10g_coarse_unit_narrow --report doc/coarse_unit_narrow_ac.txt

# the varactor's predicted gain against the .ac resonance of the schematic varactor across a bench tank
varactor-resonance: install
	$(PY) benches/varactor/resonance.py

# the drawn feed resistance of each coarse bit of each bank, from the GDS
coarse-feeds: layout
	$(PY) -m ovaltank.layout.coarse --gds 'build/gds/{cell}.gds' --report doc/coarse_feeds.txt

# the coarse bank's differential C at tt with each bit set alone, schematic and extracted, into
# benches/coarse/ac_tt.txt, which tests/test_coarse_bank.py reads
coarse-ac: layout
	signoff extract signoff/vco10g.toml vco10g_coarse
	$(PY) benches/coarse/run.py

# the clear and all-set C and Q of each coarse bank at slow_hot, schematic and extracted, from the unit-cell bench,
# into benches/coarse/states_slow_hot.txt
coarse-states: layout
	signoff extract signoff/vco10g.toml vco10g_coarse vco10g_coarse_second vco10g_coarse_narrow
	$(PY) benches/coarse/states.py --report benches/coarse/states_slow_hot.txt

# the unit-cell table design/unit_cells.csv, with its conditions in design/unit_cells.txt: each unit
# cell and coarse bank alone in ngspice, at both drawn sizes, schematic and extracted, at the locked corners,
# and the pair running on the tail array in a bench tank (ovaltank.running)
UNIT_CELLS := vco10g_coarse_unit vco10g_pair vco10g_varactor vco10g_fine vco10g_coarse
UNIT_CELLS += vco10g_coarse_unit_second vco10g_pair_second vco10g_varactor_second vco10g_fine_second vco10g_coarse_second
UNIT_CELLS += vco10g_coarse_unit_narrow vco10g_coarse_narrow

unit-cell-netlists: layout
	for cell in $(UNIT_CELLS) vco10g_tail vco10g_tail_second; do signoff extract signoff/vco10g.toml $$cell || exit 1; done

characterise: unit-cell-netlists
	$(PY) -m ovaltank.cli characterise --out design/unit_cells.csv --about design/unit_cells.txt

# a fresh table that [[rebuilt]] holds the committed one to
unit-cells: unit-cell-netlists
	$(PY) -m ovaltank.cli characterise --out build/characterise/unit_cells.csv --about build/characterise/unit_cells.txt \
	    --gain build/characterise/varactor_gain.txt

# the core's sizes from the committed unit-cell, tail and calibration tables, into design/vco10g.toml and
# doc/sizing.rst; where no choice meets coverage and start-up together the nearest is written and the conflict
# stated
size: install
	$(PY) -m ovaltank.cli size --nearest

# fresh ones that [[rebuilt]] holds the committed ones to
sizing: install
	$(PY) -m ovaltank.cli size --nearest --out build/sizing/vco10g.toml --doc build/sizing/sizing.rst

# the start-up calibration: the extracted pairs and tail at slow_hot in the predicted tank of the sizes in
# design/vco10g.toml, into design/startup_calibration.csv
calibrate: unit-cell-netlists
	$(PY) -m ovaltank.cli calibrate

# a fresh table that [[rebuilt]] holds the committed one to
calibration: unit-cell-netlists
	$(PY) -m ovaltank.cli calibrate --out build/sizing/startup_calibration.csv --runs build/calibration

# the calibration again at the chosen sizes' own tank, against the ratio that the search used
size-check: unit-cell-netlists
	$(PY) -m ovaltank.cli size --nearest --check

# the tail's DC current at every code with the pair on TAIL, schematic and extracted, at the locked corners,
# written to design/tail_currents.txt; the target fails where a code draws no more than the one below it
tail-netlists: layout
	for cell in vco10g_pair vco10g_tail vco10g_tail_second; do signoff extract signoff/vco10g.toml $$cell || exit 1; done

tail-currents: tail-netlists
	$(PY) benches/tail/run.py --out design/tail_currents.txt

# a fresh table that [[rebuilt]] holds the committed one to
tail-table: tail-netlists
	$(PY) benches/tail/run.py --out build/tail/tail_currents.txt

# the schematic tail and pair in an ideal tank of the lowest band, at 1010 and 1111, for the running current
tail-running:
	for corner in tt fast_cold; do \
	    folder=build/tail/running-$$corner; rm -rf $$folder; mkdir -p $$folder; \
	    cp benches/tail/running_$$corner.cir netlist/vco10g_pair.spice netlist/vco10g_tail.spice $$folder/; \
	    mkdir $$folder/wells; cp netlist/wells/vco10g_pair.spice $$folder/wells/; \
	    cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/; \
	    (cd $$folder && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b running_$$corner.cir > ngspice.log 2>&1) || exit 1; \
	    ! grep -i error $$folder/ngspice.log || exit 1; \
	    grep "^code" $$folder/ngspice.log; \
	done

# the pair's running state in the bench tank of the lowest band: the tail code trimmed to I_trim of
# design/drawn.toml, then that code and one below it, extracted and schematic, at the locked corners
pair-running: tail-netlists
	$(PY) -m ovaltank.running --runs build/running

# the pairs' wiring capacitance: both drawn pairs in the unit-cell bench's tail_off entry, schematic and
# extracted, at the locked corners, into benches/pair/wiring.txt; the target fails where a pair's wiring
# passes 25 fF for each 100 um of device width
pair-wiring: layout
	for cell in vco10g_pair vco10g_pair_second; do signoff extract signoff/vco10g.toml $$cell || exit 1; done
	$(PY) benches/pair/wiring.py

clean:
	rm -rf build

# the fine bank's .ac, levels and one-capacitor comparison, schematic and extracted
build/extracted/vco10g_fine.spice: layout
	signoff extract signoff/vco10g.toml vco10g_fine

fine-ac: build/extracted/vco10g_fine.spice
	$(PY) benches/fine/run.py ac
	$(PY) benches/fine/run.py levels
	$(PY) benches/fine/run.py device
	$(PY) benches/fine/run.py step
