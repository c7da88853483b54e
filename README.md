# ovaltank

ovaltank sizes, draws and signs off vco10g, a 10 GHz NMOS-only cross-coupled LC-VCO on IHP SG13G2 with 1.2 V devices. It evaluates the equivalent-Q model of a tank whose inductor and capacitor banks reach the pair through interconnect resistance, writes the xschem schematics from templates, draws the layout with klayout.db from its own primitives, and hands every cell to `signoff`.

## Set-up and use

Two commands do all the set-up on a fresh checkout.

```
make test    # installs the Python package and its dependencies into .venv, then runs the unit tests
make         # builds every schematic, netlist and layout from source, then runs signoff run signoff/vco10g.toml
```

`make test` does all the set-up that the unit tests need, including pypdf, with which tests/test_kit.py reads the kit's documents.

`make` prints signoff/pending, the list of open items, before it runs signoff. Only a last line of SIGNOFF PASS means that vco10g is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and no release is made while that list holds a row. `make` exits 0 on SIGNOFF OPEN as well as on SIGNOFF PASS, so only the last line, not the exit status, says whether vco10g is signed off.

signoff's lock check compares signoff/vco10g.limits.toml with its locked original in ../shared/lock, beside the checkout. Without that folder the check is N/A and signoff prints "there is no ../shared/lock, so nothing was compared" (`signoff lock` alone prints "there is no ../shared"). An N/A check does not stop a SIGNOFF PASS, so a run that is to sign off vco10g is made with shared/ beside the checkout.

`make characterise` runs each unit cell and the coarse bank alone in ngspice, schematic and extracted, at tt, slow_hot and fast_cold, and rewrites design/unit_cells.csv, the unit-cell table that the sizing and the tank model read, with its conditions in design/unit_cells.txt. Each scalable cell is drawn at two sizes, the first sizes of design/drawn.toml and the second sizes of its [second.*] sections (vco10g_pair_second, vco10g_coarse_unit_second, vco10g_coarse_second, vco10g_fine_second and vco10g_varactor_second with its bank B, vco10g_varactor_b_second), and the table's drawn column gives the size of each row, so that `ovaltank size` can interpolate between them. The coarse unit is also drawn with a narrower switch from [narrow.coarse_unit], as vco10g_coarse_unit_narrow with its bank vco10g_coarse_narrow, and the sizing chooses the switch between the two. It also runs the pair on the tail array in a bench tank at the trimmed code and one below (ovaltank.running, doc/pair_running.rst) and enters its running state. Its two steps, the extraction of the eleven cells and `ovaltank characterise` with 2 ngspice runs at once, took 5 min 2 s of wall time (8 min 6 s of CPU). It also rewrites design/varactor_gain.txt, the varactor's predicted tuning gain in the highest band (doc/varactor.rst). `make` builds the same three files under build/characterise/, and signoff's rebuilt check holds the committed ones equal to them.

`make tail-currents` runs both tail arrays, vco10g_tail and its second drawn size vco10g_tail_second, with the first pair at every code, schematic and extracted, at tt, slow_hot and fast_cold and at each corner's process at the trim's 27 C and 1.2 V (the corners named CORNER_trim), and rewrites design/tail_currents.txt, whose first column names the tail. With the layout of every cell, the extraction of three and 24 decks of sixteen .op, 2 decks at once, it took 25 s of wall time here. `make` builds the same table under build/tail/, which signoff's rebuilt check holds the committed one to. The sizing interpolates between the two tails in the conductance of their rppd legs. doc/tail.rst describes both tails.

`make tail-running` runs the committed schematic netlists of the pair and the tail array in an ideal tank of the lowest band, 0.3 nH a side near 8.5 GHz with a Q of 7, at tt and fast_cold. It prints the static and running current and the differential peak at codes 1010 and 1111, the figures of the ovaltank:budget:tail_tt_current row of signoff/pending.

`make coarse-unit-ac` runs the coarse unit's differential .ac at 8.5 GHz, schematic and extracted, at tt and slow_hot. It prints the on and off capacitance, their ratio and the Q of each, the figures of the ovaltank:budget:vco10g_coarse_unit row of signoff/pending, and doc/coarse_unit_ac.txt keeps the table.

`make size` runs `ovaltank size`, which chooses the core's sizes from design/sizing.toml, the committed unit-cell and tail tables, the spiral EM tables and the start-up calibration, and writes design/vco10g.toml and doc/sizing.rst, the prediction at every corner. It ranks the covering choices by the weakest corner's calibrated loop gain at slow_hot, trims the part once in the lowest band and gives every other band a code offset, and ranks the hundred best choices again for each lever of the plan's lever study. `make size` took 13 min 32 s of wall time here on 17bc063, with another job on the other core. The cells are still drawn from design/drawn.toml. `ovaltank size` alone exits non-zero where no choice in the ranges meets coverage and start-up together; `make size` passes `--nearest`, which then writes the nearest choice and states the conflict in doc/sizing.rst. `make` builds both files under build/sizing/ and signoff's rebuilt check holds the committed ones equal to them.

`make calibrate` runs `ovaltank calibrate`, the start-up calibration. It runs both drawn pairs, extracted, on the extracted tail at slow_hot in an ideal tank of the L, C and R that the sizing predicts for the lowest band of design/vco10g.toml at its lowest supported code, fits the envelope after a 0.1 fC kick to a loop gain, and writes the ratio of that loop gain to the sizing's estimate (gm - gds) R/2 to design/startup_calibration.csv (ovaltank/calibration.py). Its two transients took 60 s of wall time with both running at once, on a machine loaded with other jobs. `make` builds the same table under build/sizing/ for the rebuilt check. After a change of the chosen sizes, `make calibrate` and `make size` are run again, and `make size-check` runs the calibration at the chosen sizes' own tank and fails where the ratio moved by more than the 3 % of design/sizing.toml.

`make pair-running` prints the running bench's figures. `make pair-wiring` runs both drawn pairs with the tail off, schematic and extracted, and writes their wiring capacitance and Q at the three corners to benches/pair/wiring.txt (doc/pair.rst). `make coarse-states` runs the three coarse banks with every bit clear and every bit set at slow_hot and writes benches/coarse/states_slow_hot.txt (doc/coarse_bank.rst).

`make em` solves the chosen spiral of design/vco10g.toml in 3D with gmsh and Palace and writes design/spiral_em.csv, the second simulation of the spiral's L and Q. `make em-drawn` solves the drawn spiral into design/spiral_em_drawn.csv and `make em-far` the spiral at the far end of the sizing's ranges into design/spiral_em_far.csv, and the sizing takes each candidate's R and EM L from the three tables (doc/spiral.rst). The committed design/spiral_em.csv holds the spiral of attempt 1, since the solve of the spiral that the sizing now chooses is not understood yet (signoff/pending, ovaltank:model:spiral_em_chosen). The runs here took 39 minutes and 12.15 GB (`make em`) and 59 minutes and 14.95 GB (`make em-far`) on 2 cores shared with other jobs, so they run one at a time and CI runs none of them, and [[rebuilt]] does not cover the tables, whose run times and memory vary from run to run. `make test` installs gmsh and palace-solver with the test extra and solves a small strip case.

`make voltages` runs the project's voltage check, `ovaltank voltages`, on each unit cell and bank at the fast_cold case swing, schematic and extracted, and writes its reports to doc/voltages/. It fails today on the pair's drain junctions to TAIL, which are forward-biased on the falling edge by 29 to 93 mV, both with an ideal sink and with the tail array (the ovaltank:check:device_voltages:pair_junctions row of signoff/pending).

`make views` rewrites the committed schematics in xschem/ and their netlists in netlist/ from the templates in ovaltank/templates/ and the sizes in design/drawn.toml, netlist/inductor3.spice, the spiral's model, from the drawn spiral, and netlist/wells/, the isolated wells of the pair and the varactor, from their drawn layouts. signoff's rebuilt check holds the committed files equal to the ones that `make` builds under build/. doc/spiral.rst describes the spiral, its model and its own extracted netlist, and doc/wells.rst the wells.

signoff's LVS refuses the kit's isolbox in a schematic and Magic extracts none, so the schematics of vco10g_pair and vco10g_varactor hold no isolbox, and signoff's Magic rc netlist is their extracted view. `ovaltank wells` reads each isolated well from the GDS and writes one kit isolbox per well to netlist/wells/CELL.spice, which every bench of those cells includes beside the cell. The row ovaltank:check:wells of signoff/pending names that gap.

## What the project needs

| tool | use |
|---|---|
| signoff | the project's sign-off command: DRC, LVS, extraction and the specification rows |
| Python 3.11 with venv | the ovaltank package; numpy, scipy, spicelib, jinja2, klayout, pytest and pypdf come from the package index |
| gmsh, palace-solver | the spiral's EM solve (`make em`) and its strip test, from the package index with the test and em extras |
| xschem | netlists the schematics with the kit's xschemrc |
| Magic, Netgen, KLayout, ngspice | run by signoff |
| IHP SG13G2 kit | in $PDK_ROOT/ihp-sg13g2 |

## Layout of the repository

| folder | contents |
|---|---|
| ovaltank/ | the Python package: tank model, FoM, spiral and its model, EM solve, voltage check, characterisation, the running and calibration benches, the sizing (sizing.py for its inputs and model, prediction.py, search.py and sizing_report.py), schematic writer, layout primitives, cells and the isolated wells |
| design/ | sizing.toml (the sizing's targets and ranges), drawn.toml (the sizes the cells are drawn at, with a second size of each scalable cell), vco10g.toml (the sizes `ovaltank size` chose) and the generated tables: unit_cells.csv, varactor_gain.txt, tail_currents.txt, the spiral EM tables spiral_em.csv, spiral_em_drawn.csv and spiral_em_far.csv, startup_calibration.csv |
| benches/ | ngspice decks and bench scripts of the cells, the voltage benches and the study |
| xschem/, netlist/ | generated schematics and their netlists, the spiral's model and netlist/wells/ |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | reference documents and the design review table |
| tests/ | unit tests, cases/ (own inputs), fixtures/ (taken from elsewhere), faults/ |

## Development notes

CI runs .ci/run on a clean clone. It installs its system packages, runs `make test` with an empty home folder, builds everything from source and runs `signoff run signoff/vco10g.toml` whole.

`taskset -c 0,1 bash .ci/run` on a clean clone with shared/ beside it took 24 min 29 s of wall time on 056937f with the seventeen cells (the eight, the seven second sizes and the narrow coarse unit with its bank), their wells, the unit-cell table with the running pair, the tail table, the start-up calibration, the sizing with its lever study and the shorted-MSB fault, and ended SIGNOFF OPEN with rebuilt 49 of 49, lvs 34 of 34, and drc and pex 17 of 17 passed. Only a short duplicate scan ran beside it. The unit tests took 2 min 9 s of it, including the EM strip case, and the sizing about 17 minutes, most of the rest. That leaves about half of the 60 minute CI budget to the core and its benches. `make voltages` and `make em` are not part of CI. `make voltages` takes well over an hour on one thread a run: the pair, varactor and tail decks with the wells took 34 minutes together, and each coarse bank's all-set extracted deck alone 24 to 27 minutes.

### Listed misses

These test cases fail and stay in as strict expected failures, so that they are seen on every run.

| case | what fails | why |
|---|---|---|
| tests/test_fom.py, column [3] of Table I | FoM and FoM_T are 0.20 and 0.17 dB away from the printed values, against a 0.1 dB tolerance | The printed FoM_T follows from the printed FoM, so the difference lies in the printed inputs. The printed FoM would need a 20.38 GHz carrier or 8.48 mW, and the cited work is not in the paper's references to settle which. |
| tests/test_spiral.py, 48 of 218 sweep points | the modified Wheeler expression lies more than 5 % from the current-sheet expression (strict xfails on the bare expressions) | 31 points are single turns with a fill ratio under 0.06 and 17 are nearly full three-turn spirals with a fill ratio over 0.64, where the two expressions of the same paper part. Two-turn spirals agree within 1 % throughout. `Spiral` refuses each of these by its fill ratio (0.06 to 0.64), and test_spiral_refuses_each_miss holds that. Each point is listed with its figures in the test's MISSES table. |
