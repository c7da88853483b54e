Design review
=============

The plan of vco10g was reviewed before any design work, read a second time for device voltages and spiral temperature, and reviewed again when its sizing, isolated wells and tail trim were written. The landed cells were reviewed twice, the first pair and tail were run for start-up and amplitude, a third review tried the commands with bad input and mutated the code of the sizing and the running bench, and the start-up estimate was probed and reviewed. The findings of each review are recorded under the review's own heading in the project's shared design review, except the two cases of the second reading, which are answered in the study of device voltages and spiral temperature. The findings that came up while the second sizes were drawn and sized are listed last. Each table says, for each finding, what failed, what the plan or the code now does, and which test or run covers it. A finding whose test or run belongs to a part that is not built yet says so, and the part stands in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 26 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - Two 100 fF capacitors of Q 50 in parallel have Q 50, but the unweighted reciprocal sum of equation (3) gives 25. Over the 13 capacitor groups of the 10 GHz code it predicts a tank Q near 2 instead of near 10.
     - high
     - Equations (1) and (2) are kept exactly. The tank Q is the reciprocal sum over the terms (C_k/C)/Q_eqC,k, which is the printed equation (3) for one group. The printed form is kept beside it for the floorplan study.
     - tests/test_tank.py, with one group against the printed form, two equal groups, one group split in two, and unequal groups in both orders. The tank bench at three codes is not built yet.
     - covered by unit tests
   * - DR2
     - A pair of about 100 um per device adds 138 fF differential, so the fixed capacitance is about 175 fF and f_high at tt falls to about 10.5 GHz. No pair width reaches a loop gain of 3 near 4 mA.
     - high
     - The pair's large-signal capacitance is counted from the first sizing step, the pair is sized from t90 at slow_hot, and `ovaltank size` exits non-zero naming the conflict.
     - `ovaltank size` with a conflicting case in tests/cases/, the tuning bench on the schematic at tt, and start-up at slow_hot. None is built yet.
     - not built yet
   * - DR3
     - A PMOS capacitor with its gate at VDD gives 11.9 fF with the bit at 0 V and 3.1 fF at 1.2 V, so a set bit would remove capacitance, against the port table.
     - high
     - A set FINE bit adds capacitance, because the fine cell inverts the bit.
     - tests/test_fine.py shows that each FINE bit adds capacitance and doubles the bit below it, within 1 % on the schematic and 2 % extracted at tt (benches/fine/ac.cir). The tuning bench's check of the sense of every step is not built yet.
     - covered for the cell, open for the tuning bench
   * - DR4
     - The tank node peaks near 2.1 V at fast_cold in the highest band. A fine PMOS capacitor with its channel side at 0 V, bank A at VTUNEP of 0.3 V and the pair's drain all exceed the kit's 1.6 V.
     - high
     - The voltage check reads the kit's limits from the model card. The fine cell's low drive level and the lowest VTUNEP are set from VDD_max + A_max - 1.6 V, or the amplitude is bounded per band.
     - `make voltages` runs the pair, the coarse unit with its bit set and clear, and the fine bank with every bit set and every bit clear, schematic and extracted, at the fast_cold case swing (doc/voltages/). The fine bank's LOW level (0.419 V at fast_cold) and HIGH level (about VDD - 0.24 V) are made on chip, and its least margin is +0.138 V. tests/test_voltages.py holds the cases just past the limit. The run on the extracted core, both tuning ends and bank A stand in signoff/pending. See also the second review, case 1.
     - covered for the unit cells and the fine bank, open for the core
   * - DR5
     - A core that never starts passes a t90 taken against its own settled amplitude, uic chaining starts every piece of an "rc" net at 0 V, and 1 ns of settling reads the frequency 1.7 % low at slow_hot.
     - high
     - An amplitude floor of 0.2 V peak differential for t90 and every frequency figure, no uic chaining, and one PWL-stepped transient per corner with settled windows.
     - TAIL at 0000 must fail the start-up and tuning benches, and doubling the settling may move no band edge by more than 10 MHz. The benches are not built yet.
     - not built yet
   * - DR6
     - Halving a 100 um pair leaves t90 at 16.1 ns, a pass. A 5 um wide Metal1 feed costs only about 5 dB. Shorting the LSB coarse bit is a marginal catch.
     - high
     - Start-up at the lowest supported tail code and lowest band at slow_hot, no sizing in a fault build, a 1.5 um wide Metal1 feed and a shorted MSB switch, each fault run early on a copy with its hand estimate printed beside it.
     - `signoff run --only faults` with all five entries. msb_short_lvs is an entry, and lvs of vco10g_coarse catches it. The other four need the core and the benches and stand in signoff/pending.
     - partly built
   * - DR7
     - With the shorted bit, the core fails LVS and the top's own netlist no longer matches, so the coverage row cannot be simulated and the fault crashes.
     - high
     - The benches instantiate vco10g_core's Magic netlist and vco10g_spiral side by side.
     - The shorted-bit fault failing both lvs and spec:coverage_high. The lvs half, msb_short_lvs, fails lvs of vco10g_coarse in `signoff run --only faults`. The coverage half waits for the tuning bench.
     - partly built
   * - DR8
     - Repeated short runs add up to about 148 CPU-minutes against a 60 minute CI on 2 cores.
     - high
     - One PWL-stepped transient per corner for tuning and for kvco, with faults and mismatch rows reusing the short forms.
     - `taskset -c 0,1 signoff run signoff/vco10g.toml -j 2` under 45 minutes, with per-bench times in the budget table. The CI time of the present cells is in the README's development notes.
     - partly covered
   * - DR9
     - A tail sized for 4.0 mA static at tt draws 5.56 mA running at fast_cold, failing core_current.
     - medium
     - One nominal tail code for every bench, sized for at most 4.5 mA running at fast_cold in the lowest band.
     - The nominal tail code is 1010 (doc/tail.rst). design/tail_currents.txt (make tail-currents) gives 3.66 mA static at fast_cold, and make tail-running gives 4.17 mA running at fast_cold and 3.34 mA at tt in an ideal tank of Q 7 at 8.5 GHz. The supply bench at fast_cold, printing its code, needs vco10g_core and is not built yet.
     - partly covered
   * - DR10
     - A fine-plus-varactor span of 1.33 coarse steps gives 24.8 % at tt and about 17 % at slow_hot, where the MIM step grows 10 %.
     - medium
     - A span of at least 1.5 coarse steps at tt, checked against the slow_hot step.
     - The tuning bench at slow_hot and at the crossings of the process corners with the passive (cap and res) corners, printing every adjacent pair including the 0111 to 1000 carry. Not built yet.
     - not built yet
   * - DR11
     - With the tail off the pair loads the tank with about 114 fF instead of 138 fF, which moves the predicted resonance by about 2.9 %.
     - low
     - The model takes the pair's state, and the tank bench's prediction uses the tail-off value.
     - The tank bench at three codes. Not built yet.
     - not built yet

Cases of the second review
--------------------------

A second reading of the plan raised two cases. Both were run with the shortest simulations that show them, an ideal-tank oscillator around kit devices, and both held. The decks and figures are in the study of device voltages and spiral temperature (doc/study_device_voltages.rst).

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 22 8

   * - case
     - what held
     - what the design does
     - test or run
     - status
   * - 1
     - With bodies on VSS, the pair's gate-to-body and drain-to-body voltages and bank A's gate-to-body voltage equal the tank peak, 1.88 V at fast_cold in the highest band with a 4 mA tail, against the kit's 1.6 V. Raising the lowest VTUNEP does not change them. The ideal tank peaked lower than the case claimed, so bounding the amplitude would cost 5 to 6 dB rather than 7.
     - vco10g_pair sits in an isolated p-well tied to TAIL, inside an NWell and nBuLay ring tied to VDD. Bank A goes into an isolated p-well tied to VTUNEP. Its gate-to-source voltage then becomes the tightest, which needs the lowest VTUNEP near 0.36 V at 4.5 mA. The pair's gate-to-drain voltage equals the differential peak and caps it at 1.6 V.
     - benches/study/device_voltages_fast_cold.cir, an ideal-tank study with the pair's body on TAIL. `make voltages` then ran the drawn pair alone, with its isolbox, at the fast_cold case swing: the worst \|V\| is 1.40 V on the schematic and extracted netlists, but the drain junctions to TAIL are forward-biased by up to 41 mV on the falling edge with TAIL held by an ideal sink (``doc/voltages/vco10g_pair-*.txt``). The run on the extracted core and the varactor cell stand in signoff/pending.
     - open: the pair's \|V\| holds, its junctions to TAIL need the core's own tail; bank A is built in an isolated p-well on VTUNEP with VTUNEP from 0.4 to 1.0 V, and `make voltages` at both tuning ends finds a worst of 1.571 V on the schematic and 1.554 V extracted (``doc/voltages/vco10g_varactor_*.txt``)
   * - 2
     - The spiral's resistance had no temperature term. TopMetal2 is 37 % more resistive at 125 C than at 27 C. With 40 % of a Q 7 tank's loss in the spiral, a 2.0 mA tail that starts in 15.8 ns with a room-temperature spiral does not start with the hot one.
     - The tank model raises every feed resistance by its metal's first-order coefficient from the kit's process specification. The spiral's inductor3 model carries tc1 and tc2 that pass through its extracted resistance at -40, 27 and 125 C. The choice of the lowest supported tail code is to take the hot spiral too.
     - tests/test_tank.py for the feed resistances, tests/test_inductor.py for the spiral model, and benches/study/startup_metal_temperature.cir. The sizing is not built yet and stands in signoff/pending.
     - fixed in the models, open for sizing

Findings of the review of the first landing
-------------------------------------------

The landed pair, coarse unit and models were reviewed by running the cells' netlists in ngspice, reading the GDS, mutating the model code and feeding the command line bad input. The ids are those of the shared design review. The figures below were printed by the runs named beside them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 30 30 8

   * - id
     - failing case
     - what the design does now
     - test or run
     - status
   * - L1
     - With B at 0 the pull-ups held the off bottom plates at VDD. At the fast_cold case swing (P and N at 1.26 V +/- 0.694 V, 11.62 GHz) BP1 peaked at 1.71 V on the schematic and 1.65 V extracted, past 1.6 V on M0, M1 and M2.
     - Each off plate is held near VDD/2 by a divider of kit devices, the pull-up M3 or M4 with its gate on B and a leg of four 0.15 um by 2.5 um NMOS in series with their gates on VDD. It costs a few uA per off unit and about 0.9 fF of off capacitance (doc/coarse_unit.rst).
     - `make voltages`, benches/voltages/vco10g_coarse_unit_b0.cir and _bvdd.cir, schematic and extracted, reports in doc/voltages/. The run on the extracted core stands in signoff/pending.
     - fixed for the unit cell
   * - L2
     - The extracted coarse unit had an on/off ratio of 2.68 and an on Q of 19.7 at tt and 14.1 at slow_hot, against 3.4 and about 23.
     - The switch strips take three Via1 at each end, the BP1 bar is off the source strips, the BP2 riser is 2 um wide and the divider legs are stacked. The wiring still adds about 3 fF of off capacitance, mostly between BP1 and BP2.
     - `make coarse-unit-ac`, doc/coarse_unit_ac.txt, with the attempts in doc/coarse_unit.rst. Extracted ratio 2.64 and Q 22.7 at tt, 2.78 and 15.9 at slow_hot.
     - open, in signoff/pending
   * - L3
     - The pair's nBuLay formed a junction from TAIL to VDD that neither the schematic nor the extraction held, and nothing checked the well tie.
     - The schematic holds no isolbox, so the pair passes signoff's lvs and pex. `ovaltank wells` writes the kit's isolbox from TAIL to VDD, sized from the drawn well, into netlist/wells/vco10g_pair.spice, which every bench of the pair includes (S1).
     - tests/test_layout.py reads the well, its marker and its ties to TAIL, VDD and VSS from the GDS, and tests/test_wells.py holds the wells file to the GDS.
     - fixed by S1, with a tool row for the wells
   * - L4
     - TAIL was one Metal4 bar 0.70 um wide for up to 4.5 mA, against 1.4 mA.
     - Every strap that carries the tail or a drain current is drawn to section 2.15 of the process specification. The pair is now 32 fingers of 3.125 um, so that each Metal1 strip stays under 0.36 mA. The specification gives these limits at 105 C only, which stands in signoff/pending.
     - tests/test_straps.py reads the drawn widths and cuts from the GDS against the current each carries.
     - fixed to the 105 C figures
   * - L5 to L9
     - Diagonal metal read up to 7 % high, via resistance below TopVia2 was untested, the skin factor's bound was stated backwards, temperatures outside -40 to 125 C were taken, and the current-sheet expression was used at fill ratios where it runs high.
     - The resistance solve refines its grid for narrow slanted tracks, every via has a hand-counted case, the skin factor takes the two-face form with a crowding factor that the spiral's 3D EM solve supports (doc/spiral.rst), temperatures outside the measured range are refused by name, and the spiral refuses fill ratios outside 0.06 to 0.64.
     - tests/test_resistance.py, tests/test_tank.py, tests/test_spiral.py and tests/test_kit.py.
     - fixed
   * - L10
     - A missing size crashed `ovaltank schematics` and left the committed views out of step.
     - Every cell's sizes are checked before anything is written, and each command writes all its files or none.
     - tests/test_cli.py and tests/test_schematic.py.
     - fixed
   * - L11
     - signoff/pending lacked rows for the stretch figures, the crossings run and the tools and tables still to come.
     - The rows are in signoff/pending.
     - signoff/pending, printed by CI.
     - fixed

Findings of the review of the second landing
--------------------------------------------

The landed banks, varactor, tail, spiral and EM solve were reviewed on main at 74e495e from a fresh clone with an empty HOME, by running a copy of the pair and varactor schematics without their isolbox lines through signoff's lvs and pex, running the unit-cell bench on those Magic netlists, mutating the model and check code (23 of 30 mutants killed, one equivalent) and feeding 39 bad-input cases. The review gave no severities, so they were assigned here by the yardstick of the first review's table. A finding is high where a row of the specification fails or sign-off is blind to a fault, medium where a margin or budget is thin, and low where the fault is in documentation or structure. The open work named below is that of the issues "Sizing: `ovaltank size` chooses the core from the extracted unit-cell table" (the sizing issue), "The cells redrawn at their sized values, with the sizing loop closed" (the redraw issue) and "vco10g_core schematic and the tuning, kvco, supply and startup benches at schematic" (the benches issue).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 26 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S1
     - The pair and the varactor failed lvs, because signoff's schematic reader refuses the isolbox line. Without it both pass lvs and rc pex, and the pair's Magic netlist holds 171.8 fF with a Q of 41 at 8.5 GHz at tt, against 143.0 fF and a Q of 625 from the project's own tracing.
     - high
     - The pair's and varactor's schematics hold no isolbox, and signoff's Magic rc netlist is their extracted view. `ovaltank wells CELL` reads each isolated well from the GDS and writes netlist/wells/CELL.spice with one kit isolbox per well, which every bench of those cells includes. The project's own tracing is removed, and the unit-cell, varactor gain and tail current tables are regenerated from Magic netlists. The kit's isolbox has a false operating point that ngspice accepts at its default tolerance, so every deck that holds a well without fixing its terminals runs at a relative tolerance of 1e-5 and the tail bench fails on more than 1 uA through the well (doc/wells.rst).
     - signoff's lvs and pex of both cells, and [[rebuilt]] for the regenerated tables. tests/test_wells.py holds the wells file to the GDS, and a well grown by 1 um on one side or a GDS with no nBuLay must fail. The row ovaltank:check:wells in signoff/pending names what signoff's lvs and Magic do not see.
     - fixed, with a tool row for the wells
   * - S2
     - With every bank at its minimum the extracted cells sum to about 425 fF at tt before the feeds, against 356 fF for 11.0 GHz with 588 pH, so the first sizes reach about 10 GHz. No L closes it, because C_max/C_min is 1.53 at fast_cold where covering both edges with 1.5 % margin needs 1.69.
     - high
     - The sizing chooses the core from the extracted unit-cell table (plan, Sizing steps 1 to 3). The fixed capacitance must fall by about 110 fF, from a narrower pair with low-capacitance cross-coupling and shorter coarse bars, which the sizing issue and the redraw issue do.
     - `ovaltank size` (make size) prints the needed and the available ratio per corner in doc/sizing.rst, and its chosen sizes cover 9.0 to 11.0 GHz at every corner with both L's and 1.5 % to spare in the prediction. No choice also starts at slow_hot in the lowest band (ovaltank:sizing:startup in signoff/pending). The tuning bench at every corner comes with the benches issue.
     - sizing built, start-up open
   * - S3
     - The extracted coarse step at slow_hot is 18.5 fF against a fine-plus-varactor span of 23.1 fF, an overlap of about 20 % against 25 %.
     - high
     - The sizing makes the fine-plus-varactor span at least 1.5 coarse steps at tt and checks it against the extracted slow_hot step (plan, Sizing step 4). This is part of the sizing issue.
     - doc/sizing.rst prints every adjacent pair of coarse bands at every corner; the chosen sizes predict at least 25.9 % at slow_hot, between 0111 and 1000, inside 25 % but under the sizing's margin of 1 point (ovaltank:sizing:overlap). The tuning bench at slow_hot comes with the benches issue.
     - predicted, bench open
   * - S4
     - The spiral's closed-form L is 588.1 pH against 558.6 pH from the Palace solve at its pins at 10 GHz, 5.3 % high.
     - high
     - Coverage is computed with both the closed-form L and the EM L, in the sizing and in the tuning bench. See R2.
     - `ovaltank size` computes coverage with both L's (doc/sizing.rst). The tuning bench with netlist/inductor3_em.spice comes with the benches issue.
     - sizing built, bench open
   * - S5
     - Six mutants survived. They were a comment line inside a .subckt body, MIN_COVERAGE halved, AIR_HEIGHT halved, a figure between 0 and 1 in the table reader, Metal5's narrowest width doubled and a temperature coefficient set on Via3.
     - medium
     - Each surviving mutant in code that remains has a test that kills it. The .subckt comment filter lived in ovaltank/layout/extraction.py, which is removed with the project's own tracing, so no code is left to mutate.
     - test_cells_of_a_sliver_carry_no_node (tests/test_resistance.py) for MIN_COVERAGE, and test_spiral_domain_reaches_200_um_beyond_the_cell_and_300_um_above_the_metal (tests/test_em.py) for AIR_HEIGHT. The mutant in the table reader was already killed by test_least_positive_q_reads, and the same mutant in the reader of ngspice's figures is killed by test_printed_figures_below_one_are_read (tests/test_characterise.py). test_widths_the_current_limits_cover and test_cuts_have_no_temperature_coefficient (tests/test_kit.py) hold Metal5's width and Via3's coefficient, and test_comment_lines_inside_a_subcircuit_are_left_out (tests/test_voltages.py) holds the comment filter of the voltage check.
     - fixed
   * - S6
     - A failed `ovaltank voltages` deleted the committed report, an empty deck gave a traceback, and --from-ns took nan and -5. `ovaltank characterise` exited 0 with the limits' kit set to nokit, and found a temperature outside the model's range only after 97 to 413 s of ngspice.
     - medium
     - A failed `ovaltank voltages` leaves the committed report untouched, an empty deck fails with one line, and --from-ns refuses nan and -5. `ovaltank characterise` checks the limits' kit and the corner temperatures before ngspice starts, and `ovaltank spiral` given another cell's GDS says that it found no TopMetal2 spiral.
     - One test for each case in tests/test_cli.py, tests/test_voltages.py, tests/test_characterise.py and tests/test_inductor.py.
     - fixed
   * - S7
     - The README did not say how make exits on SIGNOFF OPEN or name gmsh and palace-solver, and `make test` needed pdftotext without installing it. Targets named in signoff/pending were not described.
     - low
     - `make test` reads the kit's documents with pypdf, so poppler-utils is not needed. The README says that make exits 0 on SIGNOFF OPEN, names gmsh and palace-solver, and describes `make characterise` (which rewrites varactor_gain.txt), coarse-unit-ac, tail-running and what `make voltages` fails on.
     - tests/test_kit.py and the tail's resistor limit test, which read the kit's documents with pypdf. No test reads the README.
     - fixed
   * - S8
     - The pair's drains fall 29 to 84 mV below TAIL on the falling edge, and `make voltages` fails.
     - high
     - The sizing bounds the amplitude, and the voltage check then runs on the redrawn pair. Both wait for the sizing issue and the redraw issue.
     - `make voltages` on the redrawn pair with its tail. Until then the row ovaltank:check:device_voltages:pair_junctions stands in signoff/pending. In the running bench's tank of Q 7 the drains stay at least 77 mV above TAIL at the trimmed code and one below at every corner (make characterise, doc/pair_running.rst), and the sizing bounds the swing per band (doc/sizing.rst).
     - open
   * - S9
     - Two import cycles were hidden by imports inside functions, and voltages.py held a second class named Kit.
     - low
     - The model-card class in voltages.py is named ModelCard. The cycles between the command line and the layout's __main__ module and between the layout's cells and coarse modules are removed, so each function has one owner.
     - tests/test_imports.py holds every project import at the top of its module and finds no cycle, and the layout of all eight cells is unchanged by the move.
     - fixed

Findings of the review of the sizing and wells sections
-------------------------------------------------------

One reviewer read the requirements and the plan's new Sizing and Isolated wells sections and worked the budgets in arithmetic, with no simulator. All five findings were taken into the plan, and none of the fixes is built yet. The severities were assigned here by the same yardstick as the review of the second landing. A point below the reviewer's bar, that the extracted coarse step grows about 13 % from tt to slow_hot, is in Sizing step 4.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 26 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - The plan's target of 8.5 to 11.7 GHz at tt needs a C_max/C_min of 1.895, where the extracted cells give about 1.68. Only a pair of at most 30 um at 0.6 nH would meet it, and its loop gain would fall to about 0.8 to 1.0.
     - high
     - Sizing step 2 states the coverage condition at the corners themselves, the closed-form L at slow_hot for the top and the EM L at fast_cold for the bottom, each with a margin. Step 3 shows the needed and the available ratio, and the margin is bought first from the coarse bank's off capacitance.
     - `ovaltank size` printing both ratios per corner, with its conflicting case in tests/cases/, from the sizing issue.
     - plan corrected, not built yet
   * - R2
     - Every bench took inductor3 at the closed-form L, 5.3 % above the EM solve. The bench would pass a fast_cold bottom edge of 8.79 GHz where the EM L puts it at 9.02 GHz, past the 9.0 GHz row.
     - high
     - The tuning bench also runs with netlist/inductor3_em.spice, and the own rows coverage_low_em, coverage_high_em, coverage_gap_em and coarse_overlap_em hold that run to the same limits (plan, Schematics and benches).
     - Those rows in signoff/vco10g.toml on the tuning bench, from the benches issue.
     - plan corrected, not built yet
   * - R3
     - At fast_cold in the highest band, bank A at VTUNEP of 0.3 V sees 1.70 V. The pair's gate-to-drain voltage equals the differential peak of about 1.48 V, only 0.12 V inside 1.6 V.
     - high
     - The port table takes VTUNEP from 0.4 to 1.0 V around 0.7 V, as drawn. The sizing holds the differential peak at 1.52 V at fast_cold in the highest band, with a tail code per band where one code cannot serve. T3 then raised the lowest VTUNEP.
     - The sizing's printed amplitude per band, from the sizing issue, and `ovaltank voltages` on the extracted core at fast_cold in the highest band at both tuning ends, which stands in signoff/pending as ovaltank:check:device_voltages.
     - plan corrected, not built yet
   * - R4
     - The Metal1 fault's 300 um run at 1.5 um is about 200 squares, 27 ohm a side. In series with 262 fF at 10 GHz it drops R_p from 313 to 88 ohm, so a loop gain of 2.1 to 2.4 at slow_hot falls below 1 and the core stops, which crashes the bench instead of failing it.
     - high
     - The floorplan study chooses the width so that the faulted core keeps a loop gain of at least 1.5 at every corner and its phase noise moves past -100 dBc/Hz (plan, Sign-off).
     - The fault coarse_feed_metal1 in `signoff run --only faults`, with its hand estimate printed beside it. It waits for the floorplan study and the pnoise bench, and stands in signoff/pending.
     - plan corrected, not built yet
   * - R5
     - The large-signal slope goes as dC/(pi sqrt(A^2 - d^2)), so the smallest top-band swing, 0.59 to 0.67 V at slow_hot, gives 1.08 to 1.30 times the gain at fast_cold, where the plan sized the varactor.
     - high
     - Sizing step 5 takes the gain from the varactor's effective capacitance over one cycle at each corner's amplitude, and sizes for the worst corner.
     - The sizing's printed gain per corner, from the sizing issue, and the kvco bench at every corner, from the benches issue.
     - plan corrected, not built yet

Findings of the start-up and amplitude probe
--------------------------------------------

The first pair, at 100 um and redrawn at 50 um with its generator, was run from signoff's Magic netlists with the first tail array in a bench tank of 0.6 nH differential and Q 7 near 8.8 GHz at slow_hot, with a 1 ns supply ramp and a 10 uA kick. The severities were assigned here by the same yardstick as the review of the second landing.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 26 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - P1
     - Code 1010 runs 2.56 mA at slow_hot against 3.34 mA at tt and 4.17 mA at fast_cold. The 100 um pair then settles at 0.35 V differential with a t90 of 7.6 ns, and a 50 um pair does not start, reaching 0.7 mV after 40 ns.
     - high
     - The tail code is trimmed for each part to a running supply current I_trim, as T2 settled it (plan, Operating point). Start-up is measured one code below the trimmed code.
     - `ovaltank trim` writing design/tail_trim.csv, and the startup bench at slow_hot in the lowest band one code below the trimmed code. Both wait for the tail trim and the benches issue.
     - plan corrected, not built yet
   * - P2
     - The 50 um pair from its Magic netlist holds 86.7 fF at tt with the tail off, 60.2 fF of it in the devices and 26.5 fF in the wiring. The pair's capacitance scales at about 1.7 fF per um in the first drawing.
     - medium
     - The sizing interpolates the pair's capacitance between drawn sizes, and the redraw takes the wiring share as its target (plan, Sizing step 1).
     - The unit-cell table holds the pair at 100 um and at 49.9 um (vco10g_pair_second, 32 fingers of 1.56 um, which keeps the straps' current density), and `ovaltank size` interpolates between them. The narrower fingers keep the row's length, so the second pair's wiring does not shrink; that is the redraw's target.
     - built

Findings of the review of the tail trim
---------------------------------------

One reviewer read the requirements and the plan with the new tail trim and worked the cases in arithmetic. All five findings were taken into the plan, and none of the fixes is built yet. They wait for the tail trim (`ovaltank trim` and design/tail_trim.csv), the sizing issue and the benches issue. The severities were assigned here by the same yardstick as the review of the second landing.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 26 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - T1
     - At one code the halved pair draws 15 % less, 2.18 instead of 2.56 mA, and stops, but re-trimmed it keeps at least 0.707 of the clean loop gain. It then misses 30 ns only if the clean loop gain is below about 1.7, while the Metal1 fault needs about 2.2 to keep 1.5 after a Q loss of 1.47 times.
     - high
     - Sizing step 6 models both faults as the benches run them, re-trimmed at each corner. A trim search that finds no code is no start-up catch, and where one clean design cannot catch both faults the design stays and one fault is listed as a miss.
     - doc/sizing.rst prints both faults as the benches will run them. The half-width pair, re-trimmed, still starts in the prediction at tt and fast_cold, and at slow_hot the trim finds no code. The 300 um Metal1 feed 1.5 um wide stops the core. Both stand in signoff/pending as ovaltank:sizing:fault_pair_halved and ovaltank:sizing:fault_metal1, beside the faults themselves.
     - estimated, neither caught yet
   * - T2
     - Each bench trimmed on static current at its own temperature and supply, which no part does. A part trimmed at 1.2 V loses at least 6.3 % at 1.14 V, a whole code at codes 14 and 15, and draws 4.74 mA at 1.26 V.
     - high
     - The trim takes the running supply current at 27 C and 1.2 V for each process corner and writes design/tail_trim.csv. Every bench reads its code from that table and runs at its corner's own temperature and supply.
     - `ovaltank trim` with design/tail_trim.csv held by [[rebuilt]], and every bench printing the code it used.
     - plan corrected, not built yet
   * - T3
     - A differential peak of 1.52 V puts a tank node at 1.26 + 0.76 = 2.02 V, so bank A at VTUNEP of 0.4 V sees 1.62 V.
     - high
     - One rule holds every device on the tank at or below 1.52 V, and the lowest VTUNEP, bank B's coupling ratio and the amplitude are chosen together from it. Bank A then needs VTUNEP of at least 0.50 V (plan, Operating point).
     - doc/sizing.rst prints the peak on every tank device at fast_cold in the band of largest swing, the lowest VTUNEP and bank B's largest coupling ratio. With an I_trim for each band the chosen sizes hold 1.52 V except bank A, which needs VTUNEP of 0.401 V (ovaltank:sizing:device_voltages). `ovaltank voltages` on the extracted core stands in signoff/pending as ovaltank:check:device_voltages.
     - predicted, one row open
   * - T4
     - With one I_trim the rectified share of the current grows with the tank resistance, 2.1 times from the lowest band to the highest, giving 4.85 to 5.27 mA at fast_cold in the highest band. The locked row measures only the 10 GHz setting.
     - high
     - The tuning bench prints idd_max_ma, the largest running supply current over windows that visit every band, and the own row core_current_bands holds it to 5 mA. The sizing takes the worst band.
     - The sizing takes the worst band at every corner and writes an I_trim for each band where one cannot serve (doc/sizing.rst). The row core_current_bands on the tuning bench comes with the benches issue.
     - sizing built, bench open
   * - T5
     - Magic's resistors are nominal, while metal is about 1.39 times as resistive at 125 C and about 0.73 times at -40 C. A design held at 1.52 V on nominal metal can reach 1.6 V at fast_cold.
     - high
     - Every bench scales the extracted resistors to its corner's temperature with the largest metal coefficient of the process specification, and the tank model takes the same factors (plan, Schematics and benches).
     - The benches' scaled netlists at each corner, from the benches issue. The tank model already raises each feed resistance by its own metal's coefficient (tests/test_tank.py), and the sizing scales each cell's wiring loss and the spiral's resistance to the corner's temperature (doc/sizing.rst, Model).
     - sizing built, benches open

Cases of the third review
-------------------------

The third review tried 75 bad-input cases on main at b72e42b, each in a fresh clone, and drew 30 mutants at seed 20261223 from the sizing, running, tail, wells, inputs and drawn-sizes modules. Twelve cases gave no clear one-line refusal and 16 mutants died. The sizing's surviving mutants are taken with the sizing's rework. Every case below is a test that failed before its repair, and the mutants' tests were checked against the mutants.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 26 8

   * - id
     - failing case
     - fix
     - test
     - status
   * - B1
     - `ovaltank size --nearest --doc doc`, with `doc` a folder, rewrote design/vco10g.toml before it failed and left a `.doc.*.part` file. `--out` on a folder left two staged files, and `ovaltank wells vco10g_pair --out netlist/wells` one.
     - `ovaltank size`, `characterise`, `em`, `spiral`, `voltages` and `wells` check all their outputs before their work, and every command checks them again before the first file is staged. A folder, a read-only file, a path under a file and two outputs on one path are refused by the target's name, and every staged file is removed on a failure.
     - tests/test_cli.py: test_place_refuses_a_folder_before_staging, test_size_into_a_folder_writes_nothing (both options), test_place_names_the_target_under_a_file. tests/test_wells.py: test_wells_into_a_folder_writes_nothing.
     - built
   * - B2
     - `ovaltank size --nearest --out build/same.txt --doc build/same.txt` exited 0 with one file, and `ovaltank wells --out build/w.spice` for several cells exited 0 with the last cell's wells only.
     - Two outputs on one path are refused before anything is written.
     - test_place_refuses_two_outputs_on_one_path and test_size_with_one_path_for_both_outputs_writes_nothing in tests/test_cli.py, test_wells_of_several_cells_into_one_file_writes_nothing in tests/test_wells.py.
     - built
   * - B3
     - Outputs made read-only with chmod 444 were replaced, since the rename of a staged file ignores the mode of the file it replaces.
     - A target without its owner's write bit is refused. The mode bits are read, because root may write over any file.
     - test_place_refuses_a_read_only_file and test_size_keeps_a_read_only_design in tests/test_cli.py, test_wells_keep_a_read_only_file in tests/test_wells.py.
     - built
   * - B4
     - `margin_pct = -5.0` in [coverage], `trim_current_ma = [-1.0, 4.4, 0.1]` and `core_ma = -5.0` in design/sizing.toml were accepted, and the first rewrote the chosen design.
     - Every key of design/sizing.toml has a valid range, every value of a [ranges] entry is positive, and three pairs of keys are held in order (the low and high coverage edges, the running budget under the core current, the fine cell's low level under the voltage rule). A value outside fails naming its section and key.
     - tests/test_sizing.py: test_a_target_just_past_its_range_fails_naming_it (15 cases) and test_a_target_at_the_end_of_its_range_is_read (6 cases). tests/test_cli.py: test_size_refuses_a_target_out_of_range_and_keeps_the_design.
     - built
   * - B5
     - Random bytes in design/spiral_em.csv, design/unit_cells.csv, design/tail_currents.txt or the limits file gave only "'utf-8' codec can't decode byte", and the same bytes in the drawn design or the limits given to `python -m ovaltank.running` a traceback.
     - Every reader takes its text through one function that names the file, the byte and its offset.
     - test_size_names_an_undecodable_input (six inputs) in tests/test_cli.py and test_the_command_names_an_undecodable_input (two inputs) in tests/test_running.py, each on tests/cases/undecodable.txt.
     - built
   * - B6
     - `python -m ovaltank.running --runs README.md` raised NotADirectoryError, `ovaltank wells --out 'build/w/{cel}.spice'` KeyError and `--gds 'build/gds/{}.gds'` IndexError.
     - A runs folder that is a file or lies under one is refused before the first run, and a path pattern with any field but {cell} is refused naming its option.
     - test_the_command_refuses_a_file_for_its_runs in tests/test_running.py, test_runs_folder_under_a_file_fails in tests/test_cli.py, test_a_path_pattern_with_another_field_fails_in_one_line (three options) in tests/test_wells.py.
     - built
   * - B7
     - A GDS whose vco10g_pair held only an nBuLay box gave "no substrate tie". Errors of design/spiral_em.csv counted data rows where the other readers give file lines. A [second.pair] whose finger_width equals the first size's was reported as not setting the key.
     - The wells reader names the cell and the file in every message, the EM table's messages give the file line, and a second size that repeats a first size's value is refused as equal to the first.
     - test_a_cell_with_only_an_nbulay_names_the_cell_and_file in tests/test_wells.py; test_garbled_em_row_names_its_file_line, test_short_em_row_names_its_file_line and test_second_size_equal_to_the_first_says_so in tests/test_sizing.py; the equal second size in test_bad_second_size_or_trim_current_is_named in tests/test_layout.py.
     - built
   * - B8
     - Five mutants of ovaltank/running.py survived: `code - 1` changed to `code + 1` in the check for a code below the trim, `main` returning None on an error, the table's frequency divided by 1000000001, `characterise`'s default jobs raised to 3 and `hand_capacitance`'s default wiring set to 1. In the sizing, `Outcome.finalists` defaulting to 1 survived.
     - A test for each. The sizing's Outcome no longer counts finalists: the search of the start-up rework (S11 below) keeps its candidates and its evaluated attempts as lists, with no defaults, and the conflict with no chosen design has neither.
     - tests/test_running.py: test_a_trim_at_the_lowest_code_has_no_code_below_it, test_the_command_returns_1_on_a_bad_trim_current, test_a_row_gives_the_frequency_in_ghz, test_characterise_runs_with_its_default_jobs, test_hand_estimate_without_wiring_by_hand. tests/test_sizing.py: test_span_to_14_ghz_has_no_chosen_design_and_no_candidates. Each of the six mutants, applied to the repaired code, failed its test; the finalists count has since gone with the search rework.
     - built

Findings of the start-up review
-------------------------------

`make size` found no choice that covers the span and starts at slow_hot. A transient of the extracted pair and tail was run at slow_hot in the nearest choice's lowest band, and one reviewer read the plan's new section on start-up and worked the cases in arithmetic and an envelope model. The severities were assigned here by the yardstick of the review of the second landing.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 26 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - S10
     - gm R/2 gave loop gains of 0.93 and 0.97 at codes 1110 and 1111 where a transient of the extracted 100 um pair on the extracted tail at slow_hot, in an ideal tank of 0.425 nH and 120 ohm, gave 0.85 and 0.88.
     - high
     - The running bench prints each device's gds, and the loop gain is (gm - gds) R/2 at the static point. `ovaltank calibrate` runs both drawn pairs at slow_hot in the tank that the prediction gives for the chosen sizes' lowest band at their lowest supported code, fits the envelope to a loop gain, and the sizing scales every loop gain by the ratio, linear in width.
     - The calibration bench reproduces the probe: 0.8455 at 1110 and 0.8785 at 1111 (tests/test_calibration.py holds the fit to synthetic envelopes). design/startup_calibration.csv gives ratios of 0.9864 at 100 um and 0.9904 at 49.9 um (make calibrate), held by [[rebuilt]]; `ovaltank size --check` (make size-check) found the ratio at the chosen sizes moved by 0.00 %. gds against a finite difference of the drain current in tests/test_running.py.
     - built
   * - S11
     - The search kept the 24 choices of widest coverage margin for each pair width, which favours a larger coarse bank and a lower Q; the best loop gain among all choices was 0.90 against the kept 0.79.
     - high
     - Every covering choice is put at the highest I_trim that its trim, headroom and current allow, ranked by the weakest corner's calibrated loop gain at the lowest supported code and then by margin, and the first twelve are evaluated whole.
     - test_a_larger_loop_gain_is_preferred_to_a_larger_margin and test_of_equal_loop_gains_the_larger_margin_is_preferred, each in both orders (tests/test_sizing.py). doc/sizing.rst, Chosen sizes.
     - built
   * - C1
     - The three layout levers give 1.25 before and about 1.14 after calibration; 1.2 would put fast_cold at 5.0 to 5.4 mA. The plan named two outcomes for a miss.
     - high
     - Start-up holds where the t90 of the envelope stays within the margin and the settled peak, the current-limited one times sqrt(1 - 1/G^2), reaches 0.25 V. A miss writes the nearest choice and one own row.
     - test_a_start_up_that_settles_under_the_floor_fails (0.24 and 0.26 V), test_a_start_up_past_the_margin_fails, test_t90_by_hand and test_t90_against_a_numerical_integral_of_the_envelope. The nearest choice reached 0.819 at slow_hot in attempt 1, and with the second sizes and the EM R it reaches 1.187 and settles at 0.223 V in attempt 2 (ovaltank:sizing:startup, attempt 2 of 3).
     - built, row open
   * - C2
     - A trim for every band multiplies the trim search by 16, about 108 minutes on 2 cores.
     - medium
     - The part is trimmed once in the lowest band; every other band runs at the trimmed code plus a signed offset that the sizing chooses at fast_cold, the one nearest 0 that keeps the running budget and the voltage rule. design/vco10g.toml holds the offsets.
     - test_a_band_just_past_the_running_budget_does_not_hold (4.501 and 4.499 mA), test_the_offset_is_the_one_nearest_zero_whose_current_holds, test_an_offset_that_never_holds_goes_to_0001_and_says_so. The benches' check of the offsets at the three corners waits for the tuning bench.
     - sizing built, benches open
   * - C3
     - The Metal1 catch was placed at tt, where no width meets it; at slow_hot the same line stops the core.
     - high
     - The sizing gives the faulted loop gain and phase noise at slow_hot at the 10 GHz setting and searches the widest Metal1 feed that keeps a loop gain of 1.15 there while moving the phase noise past -100 dBc/Hz.
     - doc/sizing.rst, Faults: in attempt 2 a Metal1 run keeps 1.15 at slow_hot from 9.43 um up, where the phase noise is already -100.4 dBc/Hz, so the fault cannot be caught by phase noise at these sizes (ovaltank:sizing:fault_metal1).
     - estimated, not caught
   * - C4
     - Two codes of headroom cannot re-trim the half-width pair, which needs 1.176 times the current; from 1101 the top code gives 1.127.
     - high
     - Headroom is a current: the top code must give at least 1.25 times the trimmed static current at the slow process at the trim's conditions. The sizing prints the half-width pair's re-trimmed code at each corner.
     - test_headroom_as_a_current_ratio (1.24 and 1.26), test_headroom_by_hand_from_the_tail_table. The drawn tail gave 1.000 at the I_trim of attempt 1, and the second tail gives 1.405 at the I_trim of attempt 2 (doc/sizing.rst, Operating point).
     - built
   * - C5
     - The phase-noise budget assumed 0.6 to 0.7 V at slow_hot, which needs 4.4 to 5.9 mA; the current cap allows 0.43 to 0.49 V.
     - medium
     - The budget is restated in the plan, and the slow_hot margin at the 10 GHz setting sets the Metal1 study (C3).
     - doc/sizing.rst, Faults: -105.7 dBc/Hz at slow_hot at the 10 GHz setting with a calibrated loop gain of 1.314.
     - predicted

Findings of the second sizes
----------------------------

These came up while the second sizes were drawn, entered in the unit-cell table and sized, and while the spirals were solved. The severities follow the yardstick of the review of the second landing.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 26 8

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - E1
     - The sizing took every candidate's R as the drawn spiral's EM R scaled by its squares. The EM solve of the spiral of attempt 1 (w 12, s 2, d 110 um) gave 1.974 ohm at 10 GHz against 1.541 ohm scaled, and that of the far spiral (w 20, d 200 um) 2.938 ohm against 1.739 ohm.
     - high
     - ``ovaltank em`` solves the drawn, the chosen and the far spiral into three tables that name their spirals, and a candidate's R is its squares times the EM R per square, linear in track width between the solved spirals.
     - tests/test_em.py holds the tables converged, each naming its design's spiral, and the figures of doc/spiral.rst to them. doc/sizing.rst gives the sizing with the EM R.
     - built
   * - E2
     - With the narrow coarse switch the screen kept 6563 choices, and ``ovaltank size`` passed 8 GB and was on course for over an hour, since each candidate tried every I_trim from the top at each tail and kept its tank figures, and the lever study screened and ranked everything again for each lever.
     - medium
     - The I_trim of each tail is found by bisection, which the operating point's rows allow because each fails from some I_trim up. Each candidate's tank figures are dropped once it is placed, and the lever study ranks the search's hundred best choices again.
     - test_bisection_finds_the_trim_of_a_scan_from_the_top at three choices and test_placing_candidates_keeps_no_tank_figures (tests/test_sizing.py). ``make size`` took 17 minutes with 0.35 GB.
     - built
   * - E3
     - The calibration held the mean current through the pair's isolated well over the whole run to 1 uA. A tank that starts grows to the full swing, where the drains dip below TAIL and the well conducts, and the calibration of the attempt-2 sizes failed with 1.536 uA as a false operating point.
     - medium
     - The mean is taken up to the fit's last peak, which a false DC solution would still fail from its first sample.
     - test_the_well_current_up_to_the_fit_end_is_held_to_1_ua (0.99 and 1.01 uA) and test_the_well_current_of_the_grown_swing_after_the_fit_is_not_judged (tests/test_calibration.py).
     - built
   * - E4
     - The pair's wiring figure, extracted less schematic capacitance, holds about 15.5 fF for each 100 um that is not wiring. Magic lists the pair as 64 one-finger devices where the schematic has two of 32 fingers, and the model gives the two forms different capacitance, so the 25 fF target cannot be met by the drawing alone.
     - medium
     - The redrawn cross-coupling lowered the wiring from 52.9 to 29.7 fF on the first pair and from 82.2 to 38.8 fF for each 100 um on the second, at tt. The miss stays open with its figures.
     - ``make pair-wiring`` (benches/pair/wiring.txt, doc/pair.rst), signoff/pending ovaltank:budget:pair_wiring.
     - row open
   * - E5
     - The sizing with the EM R chooses a spiral 15 um wide and 130 um across, and its EM solve at a 2.5 um mesh gave 125.9 pH at 10 GHz against 518.7 pH in closed form, with a Q of 2.08 and an L that falls from 300.5 pH at 1 GHz. Its layout has the TopMetal2 pieces, the TopMetal1 underpass and leads and the TopVia2 links of the 12 um spirals that solve at their closed form within 5 %.
     - high
     - Not found yet. design/spiral_em.csv keeps the solve of the spiral of attempt 1, w 12, d 110 um, and a 15 um candidate takes its R per square and EM L on the line between the 12 and 20 um solves.
     - signoff/pending, ovaltank:model:spiral_em_chosen, and test_committed_tables_name_the_spiral_of_their_design, a listed miss for design/spiral_em.csv (tests/test_em.py).
     - open
   * - E6
     - With every bit set the fine level stack fails phase noise. At ss, -40 C, 1.14 V a core of drawn cells leaves a gap between coarse bands.
     - high
     - Documented only.
     - pnoise and tuning benches, not built.
     - open
