Design review
=============

The plan of vco10g was reviewed before any design work, and every finding below was folded into the plan. This table says, for each finding, what failed, what the plan now does, and which test or run covers it. A finding whose test or run belongs to a part that is not built yet says so, and the part stands in signoff/pending.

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

The landed pair, coarse unit and models were reviewed by running the cells' netlists in ngspice, reading the GDS, mutating the model code and feeding the command line bad input. The ids are those of the review in the plan's design review. The figures below were printed by the runs named beside them.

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
     - The schematic holds the kit's isolbox from TAIL to VDD, sized from the drawn well, and the pair's own extracted netlist carries it. signoff's LVS has no isolbox device, so the pair's LVS stands in signoff/pending as a tool row.
     - tests/test_layout.py reads the well, its marker and its ties to TAIL, VDD and VSS from the GDS.
     - open for LVS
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
