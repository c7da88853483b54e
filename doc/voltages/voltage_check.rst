Voltage check
=============

``ovaltank voltages`` reads an ngspice transient of a deck and prints, for
every terminal pair of every kit device that the kit's model card limits, the
largest magnitude of that voltage over the run, the limit, the margin and the
time of the worst sample. It exits non-zero and names the device and pair
when any voltage is past its limit. signoff does not judge device voltages,
so this check is the project's own, and ``make voltages`` runs it on the
cells built so far.

Limits
------

The check takes its limits from the model files that the deck loads through
its ``.lib`` sections, so that the limits and the simulation come from the
same card.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - kit device
     - where the limits stand
     - limits
   * - sg13_lv_nmos
     - models sg13g2_lv_nmos_psp and sg13g2_lv_nmos_psp_rf in
       sg13g2_moslv_parm.lib, reached from cornerMOSlv.lib through
       sg13g2_moslv_mod.lib
     - VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX, VSB_MAX, each 1.6 V
   * - sg13_lv_pmos
     - models sg13g2_lv_pmos_psp and sg13g2_lv_pmos_psp_rf in the same file
     - the same six, each 1.6 V
   * - cap_cmim
     - capacitors_mod.lib, model cmim_core
     - none

Each limit applies to the magnitude of the voltage between its two
terminals. The terminals are mapped from the PSP model's order (drain, gate,
source, bulk) through the kit subcircuit's ports to the instance's nodes. A
device whose subcircuit may use more than one model takes the smaller limit
of each pair. A voltage equal to its limit passes. The kit sets SWSOA = 0, so
ngspice itself never warns of a breach.

Devices without a limit in the card are listed in the report as not checked.

Devices and nodes
-----------------

The devices are the X cards of kit subcircuits in the simulated deck and the
files it includes. The project's subcircuits are flattened under ngspice's
names, so the bottom plate BP1 of the unit under test is xdut.bp1. A card that
names a kit model directly, a subcircuit that neither the deck nor the kit
defines, or a node that the waveform lacks stops the check with an error.

Benches
-------

``make voltages`` draws the layouts, runs ``signoff extract`` for both cells
and runs each bench in benches/voltages on the schematic netlist
(netlist/CELL.spice) and on the extracted one (build/extracted/CELL.spice).
Each run has its own folder under build/voltages with the kit's .spiceinit
and one thread. The tables go to doc/voltages/DECK-VIEW.txt. The target
fails when any table fails, after writing all of them.

All benches run at fast_cold (mos_ff, cap_bcs, res_bcs, -40 C, VDD 1.26 V)
with the swing of the first review's case. Each tank node is driven by an
ideal source at 1.26 V plus or minus 0.694 V in antiphase at 11.62 GHz, which
is the tank swing of the 4.5 mA run of the device-voltage study.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - deck
     - cell
     - other inputs
   * - vco10g_pair.cir
     - vco10g_pair
     - OUTP and OUTN driven; TAIL drawn by an ideal 4.5 mA sink
   * - vco10g_coarse_unit_b0.cir
     - vco10g_coarse_unit
     - P and N driven; B at 0 V, the unit off
   * - vco10g_coarse_unit_bvdd.cir
     - vco10g_coarse_unit
     - P and N driven; B at VDD, the unit on

The pair's tail sink is the plan's running maximum at fast_cold. Without the
tail array's capacitance, TAIL follows the conducting side down to its
deepest trough, which gives the pair its largest VGS and VDS.

The swing reaches its amplitude over a 2 ns ramp, and each run lasts 10 ns
with a step of at most 0.5 ps. The off unit's bottom plates shift down
through the pull-up's drain junction over several nanoseconds before they
settle, so the check judges each run from 8 ns on. The report adds one line
with the least margin before that time, which includes the ramp and is not
judged.

Reports
-------

Each report starts with the deck, the netlist it included, the kit sections,
the temperature, the waveform and the judged window, and the limits read for
each kit device. The table follows with one row for each device and limited
pair. The lines below it list the devices without a limit, each pair past
its limit, the least margin before the window, and a last line that gives
PASS or FAIL with the least margin.

Limitations
-----------

* The worst value is that of the simulated samples, without interpolation.
  At 11.62 GHz and 0.5 ps per step a sample lies within about 0.02 % of a
  sine's peak.
* The benches drive the cells with ideal sources at one swing and one
  corner. The full core at fast_cold in the highest band, over both tuning
  ends, both fine extremes and the off coarse bottom plates, is not run yet.
* Mismatch and start-up are not run. The ramp is a stimulus of the bench and
  not the core's own start-up.
