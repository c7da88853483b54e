Voltage check
=============

``ovaltank voltages`` reads an ngspice transient of a deck and prints, for
every terminal pair of every kit device that the kit's model card limits, the
largest magnitude of that voltage over the run, the limit, the margin and the
time of the worst sample. It also prints, for the drain and the source of
every MOS device, the least reverse bias of its junction to the body. It
exits non-zero and names the device when any voltage is past its limit or
any judged junction is forward-biased. signoff does not judge device
voltages, so this check is the project's own, and ``make voltages`` runs it
on the cells built so far.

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
A MOS model that sets some of the six limits but not all of them stops the
check with an error.

Junctions
---------

The drain and the source of each MOS device form a junction with its body,
which must stay reverse-biased over the judged window. The sense comes from
the TYPE of the device's models in the same card, +1 for sg13_lv_nmos and -1
for sg13_lv_pmos.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - kit device
     - TYPE
     - judged voltages, each at or above 0 V
   * - sg13_lv_nmos
     - +1
     - VDB = V(D) - V(B) and VSB = V(S) - V(B)
   * - sg13_lv_pmos
     - -1
     - VBD = V(B) - V(D) and VBS = V(B) - V(S)

The report gives the least value of each, the time of that sample, and pass
or FAIL. A value of 0 V passes and any value below it fails, without a
tolerance. A model that sets no TYPE, or models of one device with different
senses, stop the check with an error.

A drain or source on the body's own net is tied. Its row says so and carries
no value. Magic names the wire pieces of a net in an "rc" extraction
NET__*, and these differ from each other only by wire drops, so a node is
taken as part of the net named before its first "__". A source on
VSS__label4xt11 with its body on VSS__label4xt10 is tied.

A bench may exempt junctions whose forward bias belongs to a known state.
The option ``--exempt-junctions NET:BODY REASON`` matches a shell-style
pattern against the flattened drain or source net and the body net, such as
``xdut.bp[12]:0``. Where an extraction names the nets by position, the
pattern ``{MODEL.PORT OTHER=NET ...}:BODY`` takes instead every net on the
port PORT of a device of the kit model MODEL whose ports OTHER sit on the
nets NET. ``{cap_cmim.minus}:0`` takes the MIM capacitors' bottom plates
towards the VSS body, and ``{sg13_lv_nmos.[ds] g=vdd}:0`` the drains and
sources of the NMOS devices gated by vdd. MODEL, PORT, NET and BODY are
shell-style patterns, and OTHER must be a port of the model. The matched
rows still show their value, marked not judged, and a line under the table
gives the reason, the number of junctions and the least of them. A junction
that several exemptions match goes to the first. An exemption that takes no
junction stops the check, so that a stale one can't stand unseen. Tied
junctions are never matched.

Devices with no MOS model, such as cap_cmim and the pair's isolbox, are
listed under the junction table as not judged.

Devices and nodes
-----------------

The devices are the X cards of kit subcircuits in the simulated deck and the
files it includes. The project's subcircuits are flattened under ngspice's
names, so the bottom plate BP1 of the unit under test is xdut.bp1. A card that
names a kit model directly, a subcircuit that neither the deck nor the kit
defines, or a node that the waveform lacks stops the check with an error.

Benches
-------

``make voltages`` draws the layouts, runs ``signoff extract`` for every cell
of its benches and runs each bench in benches/voltages on the schematic
netlist (netlist/CELL.spice) and on the extracted one
(build/extracted/CELL.spice), which is signoff's Magic rc netlist. The
benches of the pairs, the tails and the varactor also place the wells of
netlist/wells/ beside them (doc/wells.rst), and run at a relative tolerance
of 1e-5, which rejects the false operating point of the kit's isolbox.
Each run has its own folder under build/voltages with the kit's .spiceinit
and one thread. The tables go to doc/voltages/DECK-VIEW.txt. The target
fails when any table fails, after writing all of them.

All benches run at fast_cold (mos_ff, cap_bcs, res_bcs, dio_ff for the
pair's isolbox, -40 C, VDD 1.26 V) with the swing of the first review's case. Each tank node is driven by an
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
   * - vco10g_pair_second.cir
     - vco10g_pair_second
     - OUTP and OUTN driven; TAIL drawn by an ideal 4.5 mA sink
   * - vco10g_coarse_unit_b0.cir
     - vco10g_coarse_unit
     - P and N driven; B at 0 V, the unit off
   * - vco10g_coarse_unit_bvdd.cir
     - vco10g_coarse_unit
     - P and N driven; B at VDD, the unit on; the on-state junctions to VSS
       exempt
   * - vco10g_coarse_unit_narrow_b0.cir
     - vco10g_coarse_unit_narrow
     - P and N driven; B at 0 V, the unit off
   * - vco10g_coarse_unit_narrow_bvdd.cir
     - vco10g_coarse_unit_narrow
     - P and N driven; B at VDD, the unit on; the on-state junctions to VSS
       exempt
   * - vco10g_coarse_all_set.cir
     - vco10g_coarse
     - P and N driven; every COARSE bit at VDD; the on-state junctions to VSS
       exempt
   * - vco10g_coarse_all_clear.cir
     - vco10g_coarse
     - P and N driven; every COARSE bit at 0 V
   * - vco10g_coarse_narrow_all_set.cir
     - vco10g_coarse_narrow
     - P and N driven; every COARSE bit at VDD; the on-state junctions to VSS
       exempt
   * - vco10g_coarse_narrow_all_clear.cir
     - vco10g_coarse_narrow
     - P and N driven; every COARSE bit at 0 V
   * - vco10g_fine_all_set.cir
     - vco10g_fine
     - P and N driven; every FINE bit at VDD
   * - vco10g_fine_all_clear.cir
     - vco10g_fine
     - P and N driven; every FINE bit at 0 V
   * - vco10g_varactor_low.cir
     - vco10g_varactor
     - OUTP and OUTN driven; VTUNEP at 0.4 V and VTUNEN at 1.0 V
   * - vco10g_varactor_high.cir
     - vco10g_varactor
     - OUTP and OUTN driven; VTUNEP at 1.0 V and VTUNEN at 0.4 V
   * - vco10g_tail_1111.cir
     - vco10g_tail under vco10g_pair
     - OUTP and OUTN driven; TAIL held by the tail array at code 1111
   * - vco10g_tail_0001.cir
     - vco10g_tail under vco10g_pair
     - OUTP and OUTN driven; TAIL held by the tail array at code 0001
   * - vco10g_tail_second_1111.cir
     - vco10g_tail_second under vco10g_pair
     - OUTP and OUTN driven; TAIL held by the second tail array at code 1111
   * - vco10g_tail_second_0001.cir
     - vco10g_tail_second under vco10g_pair
     - OUTP and OUTN driven; TAIL held by the second tail array at code 0001

The tail benches take the pair's netlist as a second one (an entry
DECK:CELL:OTHER in the Makefile's VOLTAGE_BENCHES), and their results are in
doc/tail.rst.

The pair's tail sink is the plan's running maximum at fast_cold. Without the
tail array's capacitance, TAIL follows the conducting side down to its
deepest trough, which gives the pair its largest VGS and VDS. The second
pair's bench is the first one's with the second pair, its own well and the
same sink. Both tails run under the first pair, as in doc/tail.rst.

The swing reaches its amplitude over a 2 ns ramp, and each run lasts 60 ns
with a step of at most 0.5 ps. The off unit's bottom plates settle on their
divider of M3 and M5 (M4 and M6) with a time constant near 10 ns, so the
check judges each run from 40 ns on. In one 80 ns run of the B at 0 deck on
the schematic netlist, not committed, the plates' mean and peak moved by
0.6 mV after 40 ns. The report adds one
line with the least margin and one with the least reverse bias before that
time, which include the ramp and are not judged.

In the on state M1 and M2 hold the plates at VSS, and the switch M0 carries
the swing's current between them, so each plate dips below VSS by the
channel drop for part of the cycle, and so do the inner nodes of the divider
legs below the plates. The benches of both coarse units with B at VDD and of
both coarse banks with every bit set exempt the junctions of these nets to the
VSS body with that reason. The extracted banks name them by position only,
so the exemptions take them by terminal, the plates as the MINUS of a
cap_cmim (``{cap_cmim.minus}:0``) and the divider nodes as a drain or source
of an NMOS gated by vdd (``{sg13_lv_nmos.[ds] g=vdd}:0``). The decks drive
B from a source of its own, so no switch is gated by the net vdd. A junction
of any other net to VSS, such as a switch's drain off the plates, stays
judged, and so do the junctions of M3 and M4 on the plates, which face VDD.

Reports
-------

Each report starts with the deck, the netlist it included, the kit sections,
the temperature, the waveform and the judged window, and the limits read for
each kit device. The table of limits follows with one row for each device
and limited pair. The lines below it list the devices without a limit, each
pair past its limit and the least margin before the window. The junction
table follows with one row for each drain and source, and the lines below
it list the devices without a junction, each exemption, each forward-biased
junction and the least reverse bias before the window. The last two lines
give PASS or FAIL for the limits, with the least margin, and for the
judged junctions, with the least reverse bias and the counts of tied and
exempt junctions. The command fails when either line says FAIL.

Results
-------

The figures below are the last lines of the reports in doc/voltages. Those of
both pairs, both tails and the narrow bank were written on this tree by
benches/voltages/run, the recipe of ``make voltages``, one deck at a time,
after ``signoff extract`` of each cell. ``make voltages`` was not run whole
on this tree. The other reports are from earlier runs of the same benches
and were not run again. Their cells have the same schematic netlists as in
those runs and, extracted again here, the same rc netlists, except the first
coarse bank, which has been redrawn in two rows since its extracted runs.
Its extracted rows are those of the one-row bank, and the two-row bank's
extracted decks are not run yet. Device names are those of each netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 11 30 27 10

   * - bench
     - netlist
     - least margin to a limit
     - least judged reverse bias
     - result
   * - pair
     - schematic
     - +0.1985 V, MA VGS
     - -0.0399 V, MB VDB
     - FAIL
   * - pair
     - extracted
     - +0.1955 V, a finger's VDS
     - -0.0757 V, a finger's VDB
     - FAIL
   * - second pair
     - schematic
     - +0.1798 V, MA VDS
     - -0.0095 V, MA VDB
     - FAIL
   * - second pair
     - extracted
     - +0.1745 V, a finger's VDS
     - -0.0315 V, a finger's VSB
     - FAIL
   * - coarse unit, B at 0
     - schematic
     - +0.3400 V, M3 VGS
     - +0.0954 V, M7 VSB
     - PASS
   * - coarse unit, B at 0
     - extracted
     - +0.3391 V
     - +0.1012 V
     - PASS
   * - coarse unit, B at VDD
     - schematic
     - +0.3141 V, M0 VGD
     - +1.2336 V, M3 VBD, 18 exempt
     - PASS
   * - coarse unit, B at VDD
     - extracted
     - +0.3074 V
     - +1.2267 V, 32 exempt
     - PASS
   * - narrow unit, B at 0
     - schematic
     - +0.3400 V, M3 VGS
     - +0.0507 V, M3 VBD
     - PASS
   * - narrow unit, B at 0
     - extracted
     - +0.3388 V
     - +0.0957 V
     - PASS
   * - narrow unit, B at VDD
     - schematic
     - +0.2890 V, M0 VGD
     - +1.2071 V, M3 VBD, 18 exempt
     - PASS
   * - narrow unit, B at VDD
     - extracted
     - +0.2806 V
     - +1.1983 V, 24 exempt
     - PASS
   * - coarse bank, all set
     - schematic
     - +0.3141 V
     - +1.2336 V, 270 exempt
     - PASS
   * - coarse bank, all set
     - extracted, one-row bank
     - +0.3072 V
     - +1.2265 V, 480 exempt
     - PASS
   * - coarse bank, all clear
     - schematic
     - +0.3400 V
     - +0.0954 V
     - PASS
   * - coarse bank, all clear
     - extracted, one-row bank
     - +0.3373 V
     - +0.0989 V
     - PASS
   * - narrow bank, all set
     - schematic
     - +0.2890 V, a unit's M0 VGD
     - +1.2071 V, 270 exempt
     - PASS
   * - narrow bank, all set
     - extracted
     - +0.2801 V
     - +1.1977 V, 360 exempt
     - PASS
   * - narrow bank, all clear
     - schematic
     - +0.3400 V
     - +0.0507 V
     - PASS
   * - narrow bank, all clear
     - extracted
     - not run
     - not run
     - not run
   * - fine bank, all set
     - schematic
     - +0.1626 V, a bit-0 capacitor VGS
     - +0.2417 V
     - PASS
   * - fine bank, all set
     - extracted
     - +0.1370 V
     - +0.1367 V
     - PASS
   * - fine bank, all clear
     - schematic
     - +0.3400 V
     - +0.2207 V
     - PASS
   * - fine bank, all clear
     - extracted
     - +0.3398 V
     - +0.1882 V
     - PASS
   * - varactor, low end
     - schematic
     - +0.0292 V, MB2 VGS
     - none judged, all tied
     - PASS
   * - varactor, low end
     - extracted
     - +0.0461 V, bank A VGB
     - none judged, all tied
     - PASS
   * - varactor, high end
     - schematic
     - +0.6075 V
     - none judged, all tied
     - PASS
   * - varactor, high end
     - extracted
     - +0.6296 V
     - none judged, all tied
     - PASS
   * - tail 1111 with the pair
     - schematic
     - +0.2001 V, pair VGS
     - -0.0314 V, pair MB VDB
     - FAIL
   * - tail 1111 with the pair
     - extracted
     - +0.1986 V
     - -0.0671 V, a pair finger's VDB
     - FAIL
   * - tail 0001 with the pair
     - schematic
     - +0.2120 V, pair VGD
     - -0.0840 V, pair MA VDB
     - FAIL
   * - tail 0001 with the pair
     - extracted
     - +0.2128 V
     - -0.1204 V
     - FAIL
   * - second tail 1111 with the pair
     - schematic
     - +0.1867 V, pair VDS
     - -0.0063 V, pair MB VDB
     - FAIL
   * - second tail 1111 with the pair
     - extracted
     - +0.1797 V
     - -0.0388 V, a pair finger's VDB
     - FAIL
   * - second tail 0001 with the pair
     - schematic
     - +0.2120 V
     - -0.0780 V, pair MB VDB
     - FAIL
   * - second tail 0001 with the pair
     - extracted
     - +0.2128 V
     - -0.1160 V
     - FAIL

The narrow bank's extracted deck with every bit clear was not run. An
extracted run of a bank takes about 30 minutes on the shared machine, 27
minutes for the narrow bank with every bit set, and the deck did not fit in
the time set for these runs. ``make voltages`` runs it.

No device is past its limit. The least margins are those of the varactor at
its low tuning end. Both pairs' drains fall below TAIL, their body, for a
moment on each falling edge, with an ideal sink on TAIL and under either
tail array alike, and every bench with a pair fails its junctions. The drain
of the conducting device is near TAIL in deep triode, and TAIL, with the
isolbox's junction capacitance on it, lags the falling drain. In the
extracted pairs the fingers' least reverse bias spreads from -0.0203 to
-0.0757 V on vco10g_pair and from +0.0131 to -0.0315 V on
vco10g_pair_second. The first
pair's worst finger, 75.7 mV below TAIL, lies further than the 45.7 mV that
the same deck gave before the pair's cross-coupling was redrawn. No bench
exempts the pairs, and the finding stands in signoff/pending.

Limitations
-----------

* The worst value is that of the simulated samples, without interpolation.
  At 11.62 GHz and 0.5 ps per step a sample lies within about 0.02 % of a
  sine's peak.
* The benches drive the cells with ideal sources at one swing and one
  corner. The full core at fast_cold in the highest band, over both tuning
  ends, both fine extremes and the off coarse bottom plates, is not run yet.
* The second pair runs only with the ideal sink, and both tails only under
  the first pair.
* Mismatch and start-up are not run. The ramp is a stimulus of the bench and
  not the core's own start-up.
* Only MOS junctions are judged. The isolbox's diodes, TAIL to VDD and VDD to
  the substrate, are not.
* A net whose own name holds "__" would be joined with the net named before
  it. Neither the templates nor Magic's extraction of these cells write such
  a name.
