Coarse bank
===========

vco10g_coarse is the 4-bit binary-weighted coarse bank of the tank. Bit
COARSEk switches 2^k coarse units (doc/coarse_unit.rst) across P and N, so the
bank holds 1 + 2 + 4 + 8 = 15 units. Each unit is its own instance of
vco10g_coarse_unit, repeated, and none carries m=. A set bit adds capacitance.
The same bank is drawn from the unit's second size as vco10g_coarse_second and
from its narrow variant as vco10g_coarse_narrow, with the same ports.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 14 20 44

   * - port
     - direction
     - layer
     - function
   * - P, N
     - inout
     - TopMetal2
     - tank nodes, at the left end of the channel between the two rows
   * - COARSE3 to COARSE0
     - input
     - Metal2
     - bits, 1.2 V logic, one line outside each row that holds the bit's units
   * - VDD
     - supply
     - Metal1
     - 1.2 V, the units' pull-ups and divider gates
   * - VSS
     - supply
     - Metal1
     - ground and substrate

The bus is written as plain names, COARSE3 to COARSE0, as the unit writes B,
because Magic, netgen and ngspice all take them as they are.

Schematic
---------

ovaltank.schematic writes xschem/vco10g_coarse.sch from
ovaltank/templates/vco10g_coarse.sch.j2. It places the symbol
xschem/vco10g_coarse_unit.sym, written from its own template, once for each
unit, named XBk_i for unit i of bit k. xschem descends into the unit's
schematic, so netlist/vco10g_coarse.spice holds the .subckt of the unit below
that of the bank, and ngspice needs no other file. vco10g_coarse_second and
vco10g_coarse_narrow come from the same template with the symbols of their own
units, vco10g_coarse_unit_second and vco10g_coarse_unit_narrow.

Layout
------

ovaltank/layout/coarse.py draws the bank flat in one cell, 143.7 um by
65.5 um. The units stand in two rows of eight slots, each row 136 um long,
about a channel 19 um tall that holds the P and N bars. The lower row is drawn
as the unit is, and the upper row is mirrored about the channel, so that every
unit's P and N pins face the channel. Every other column is also mirrored
side to side, so that two units meet P beside P or N beside N, and their
neighbouring plates and feeds add no capacitance between P and N. Where two
units meet at their left edges, their VSS joints on Metal2 would stand
0.2 um apart, and one Metal2 box joins them. The units of a row abut, so
their VDD and VSS rails join, and the rails of the two rows meet on Metal2
risers at the bank's right end.

P and N enter at the left end of the channel, between the rows. The units are
placed in order of capacitance from there, both rows of a column before the
next column: the eight units of COARSE3 in columns 0 to 3, the four of
COARSE2 in columns 4 and 5, the two of COARSE1 in column 6 and the one of
COARSE0 in the lower row of column 7, whose upper slot stays empty. No unit
of a bit lies further from the feed than a unit of a smaller bit, and
tests/test_coarse_bank.py holds that order.

.. list-table:: Slots, from the feed end of the channel
   :header-rows: 1

   * - column
     - 0 to 3
     - 4 and 5
     - 6
     - 7
   * - lower row
     - COARSE3
     - COARSE2
     - COARSE1
     - COARSE0
   * - upper row
     - COARSE3
     - COARSE2
     - COARSE1
     - empty

P and N run on two TopMetal2 bars in the channel, 4 um wide and 8 um apart,
1.5 um from each row. Each unit's P and N feeds run on TopMetal1 at their
drawn width of 2 um across the channel to their own bar and widen to 4 um
only where their TopVia2 land on it. The lower row's N feeds pass under the P
bar, and the upper row's P feeds under the N bar. Each COARSE line is a Metal2 bar 0.7 um wide outside the rows, on a
track of its own, so that no unit's B crosses another bit's line. A bit with
units in both rows has a line outside each row, and the two meet on a Metal3
riser at the right end.

Each drawing below was extracted with ``signoff extract`` and measured with
benches/coarse/states.py, the unit-cell bench at slow_hot and 8.5 GHz. The
two-row drawings other than the last were made from ovaltank/layout/coarse.py
with other values of BAR_WIDTH and BAR_GAP, before every other column was
mirrored. The wider bar buys Q with capacitance, mostly at the crossings,
where each um of width adds about 2.3 fF. The bars are 4 um wide, which the
current below also needs in the second bank.

.. list-table:: Extracted vco10g_coarse at slow_hot, 8.5 GHz
   :header-rows: 1

   * - layout
     - clear, fF
     - all set, Q
   * - one row, 255 um (0acf8ae)
     - 185.70
     - 13.01
   * - two rows, bars 3 um wide and 8 um apart
     - 179.10
     - 14.09
   * - bars 4 um wide and 8 um apart
     - 181.47
     - 14.93
   * - bars 6 um wide and 8 um apart
     - 186.14
     - 15.52
   * - bars 4 um wide and 4 um apart
     - 182.75
     - 14.98
   * - bars 4 um wide and 14 um apart
     - 184.39
     - 14.98
   * - bars 4 um wide and 8 um apart, every other column mirrored (drawn)
     - 171.55
     - 14.74

Current in the bars and feeds
-----------------------------

tests/test_coarse_bank.py reads each bank's GDS with
ovaltank.layout.straps, with the units' P and N pins as the places where the
tank current leaves. Each unit is drawn for the RMS current of an on unit at
11.7 GHz, the highest frequency of the unit-cell table, with the sizing's
largest differential peak of 1.52 V across it. Its capacitance is taken as
half of one MIM at cap_wcs, with 10 % for the unit's wiring. Every unit on at
the highest frequency is no band's state, so this bounds the current of
each. The test holds every bar, feed and TopVia2 set to the process
specification's DC limits.

.. list-table:: Current that the bars and feeds are drawn for
   :header-rows: 1

   * - bank
     - a unit, mA
     - a bar, mA
     - a bar's limit, mA
     - least margin
   * - vco10g_coarse, vco10g_coarse_narrow
     - 2.45
     - 36.8
     - 64.0
     - a feed of two units, 4.9 of 30 mA
   * - vco10g_coarse_second
     - 3.56
     - 53.4
     - 64.0
     - a bar, 53.4 of 64 mA

Feed resistance
---------------

``make coarse-feeds`` solves the drawn feed of each bit of each bank with
ovaltank.resistance.extract_resistance on build/gds/CELL.gds, through
TopMetal1, TopVia2 and TopMetal2, at DC and 27 C, and writes
doc/coarse_feeds.txt. One terminal is the bank's P (or N) pin, the pin shape
5 um long at the left end of its bar. The other is the band of the bit's
units' P and N pins in each row that the bit holds, 1 um tall at the units'
edge that faces the channel, where the unit's own feeds begin. All of the
bit's units are held at one potential there. A solve from the P pin reaches
only the P net, so only the P pins carry its current. The resistance inside
the unit is part of the unit's own extracted entry.

.. list-table:: Feed resistance of vco10g_coarse, ohm (doc/coarse_feeds.txt)
   :header-rows: 1

   * - bit
     - units
     - P
     - N
     - differential
     - one-row bank
   * - COARSE3
     - 8
     - 0.112
     - 0.120
     - 0.233
     - 0.374
   * - COARSE2
     - 4
     - 0.347
     - 0.360
     - 0.707
     - 1.437
   * - COARSE1
     - 2
     - 0.571
     - 0.594
     - 1.164
     - 2.189
   * - COARSE0
     - 1
     - 0.645
     - 0.729
     - 1.374
     - 3.047

The last column is the one-row bank's, 255 um long, that the two-row bank
replaced. The second bank's feeds are 0.246, 0.768, 1.250 and 1.471 ohm
differential, and the narrow bank, drawn with the first bank's MIMs, has the
first bank's feeds. N reads higher than P for COARSE0 because its feed in the
lower row crosses the P bar. A hand count of the LSB's P feed (31.7 squares of
TopMetal2 bar, four TopVia2 and 0.75 square of TopMetal1) gives 0.637 ohm
against 0.645 ohm solved, and tests/test_coarse_bank.py holds each bit's feed
of each bank to the committed table.

Capacitance of each bit
-----------------------

``make coarse-ac`` runs benches/coarse/ac.cir at tt (mos_tt, cap_typ,
res_typ, 27 C, VDD 1.2 V): a differential .ac at 8.5 GHz with the common mode
at VDD on five copies of the bank, one with every bit clear and one with each
bit set alone, on the schematic netlist and on the one `signoff extract`
writes. It writes benches/coarse/ac_tt.txt. The run takes about 20 s, but it
needs the extracted netlist, which ``make test`` does not build, so
tests/test_coarse_bank.py reads the committed table.

.. list-table:: Added differential capacitance at 8.5 GHz, tt, fF (benches/coarse/ac_tt.txt)
   :header-rows: 1

   * - bit
     - schematic
     - extracted
     - extracted ratio to the bit below
   * - COARSE0
     - 19.268
     - 16.584
     -
   * - COARSE1
     - 38.536
     - 33.264
     - 2.006
   * - COARSE2
     - 77.072
     - 66.527
     - 2.000
   * - COARSE3
     - 154.143
     - 132.650
     - 1.994

Each extracted bit is within 0.6 % of twice the one below, and each added
capacitance is within 5 % of 2^k times the unit's on less off capacitance in
design/unit_cells.csv, which the test also checks. With all bits clear the
bank is 95.7 fF (schematic) and 166.3 fF (extracted), against 180.3 fF for
the one-row bank. Of the 70.7 fF that extraction adds, the units' own wiring
takes 54.8 fF (15 times 10.03 less 6.38 fF, from the unit-cell table) and the
bank's bars and feeds the other 15.9 fF, against 29.8 fF in one row.

Banks before and after the redraw
---------------------------------

benches/coarse/states.py (``make coarse-states``) runs the unit-cell bench of
ovaltank.characterise on each bank with every COARSE bit at 0 V (clear) and
every bit at VDD (all), at slow_hot (mos_ss, cap_wcs, res_wcs, 125 C,
VDD 1.14 V) and 8.5 GHz, and writes benches/coarse/states_slow_hot.txt. The
one-row figures are those of design/unit_cells.csv as ``make characterise``
wrote it at 0acf8ae, and the same bench on the Magic netlists of the banks
drawn there gave the same figures. The schematic is the same before and after.

.. list-table:: Differential C and Q at 8.5 GHz, slow_hot
   :header-rows: 1
   :widths: 22 14 16 16 16 16

   * - bank
     - netlist
     - clear, fF
     - clear, Q
     - all, fF
     - all, Q
   * - first, one row
     - extracted
     - 185.696
     - 99.0
     - 460.732
     - 13.01
   * - first, two rows
     - extracted
     - 171.552
     - 175.1
     - 451.079
     - 14.74
   * - first
     - schematic
     - 98.009
     - 217.9
     - 421.640
     - 18.37
   * - second, one row
     - extracted
     - 246.925
     - 72.7
     - 651.723
     - 11.11
   * - second, two rows
     - extracted
     - 232.022
     - 138.8
     - 642.681
     - 13.40
   * - second
     - schematic
     - 137.418
     - 297.0
     - 612.575
     - 18.82

At slow_hot the extracted wiring of the first bank with every bit clear,
the extracted less the schematic capacitance, falls from 87.7 fF to 73.5 fF,
and that of the second bank from 109.5 fF to 94.6 fF. Of these the units' own
wiring is 57.7 fF and 78.1 fF (15 times the unit's extracted less schematic
off capacitance), so the bank's own share falls from 30.0 fF to 15.8 fF and
from 31.4 fF to 16.5 fF. With every bit set, the loss that extraction adds,
1/Q extracted less 1/Q schematic, falls from 0.0224 to 0.0134 in the first
bank and from 0.0369 to 0.0215 in the second, to 0.60 and 0.58 times the
one-row bank's.

Second size
-----------

vco10g_coarse_second is the same bank of 15 units, in the same slots and
with the same bars and lines, built from vco10g_coarse_unit_second, the unit
at its second drawn size (doc/coarse_unit.rst). It is 162.9 um by 67.9 um,
and each of its rows is 155.2 um long against 136 um, eight abutting slots
each as wide as the drawn unit (ovaltank.layout.coarse.row_length), which the
drawn column of design/unit_cells.csv gives as row_um.

Narrow variant
--------------

vco10g_coarse_narrow is the same bank of 15 units, in the same slots and with
the same bars and lines, built from vco10g_coarse_unit_narrow, the unit with
four switch fingers and the first unit's MIMs (doc/coarse_unit.rst). It has
the first bank's size and feeds.

Figures of each bank
--------------------

The unit-cell bench of ovaltank.characterise, run from Python on the entries
of vco10g_coarse, vco10g_coarse_second and vco10g_coarse_narrow (the bank
entries of ovaltank.characterise.ENTRIES, which ``make characterise`` also
runs) on the netlists of the banks as drawn here, gave these extracted figures
at tt and 8.5 GHz. Each bit's is the capacitance it adds to the clear bank,
and the Q of each state is that of the whole bank in that state.

.. list-table:: Extracted banks at tt, 8.5 GHz
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - state
     - first, fF
     - first, Q
     - second, fF
     - second, Q
     - narrow, fF
     - narrow, Q
   * - clear
     - 166.321
     - 128.9
     - 224.696
     - 115.4
     - 128.753
     - 101.4
   * - bit0 added
     - 16.584
     - 72.2
     - 24.371
     - 63.0
     - 18.923
     - 42.8
   * - bit1 added
     - 33.264
     - 52.0
     - 48.857
     - 45.3
     - 37.982
     - 29.2
   * - bit2 added
     - 66.527
     - 36.6
     - 97.701
     - 31.9
     - 75.955
     - 20.2
   * - bit3 added
     - 132.650
     - 27.2
     - 195.017
     - 24.4
     - 151.396
     - 15.1
   * - all
     - 414.697
     - 20.46
     - 589.812
     - 18.10
     - 412.128
     - 11.95

With the schematic netlists the clear banks are 95.661 fF, 134.050 fF and
65.022 fF. At slow_hot the narrow bank holds 131.547 fF with every bit clear
and 445.347 fF with every bit set, at a Q of 8.37 (schematic 65.939 fF and
417.482 fF at 9.39). design/unit_cells.csv holds the one-row banks until
``make characterise`` writes it again, which enters the narrow unit and bank
as well.

Device voltages
---------------

``make voltages`` runs benches/voltages/vco10g_coarse_all_set.cir (every
COARSE bit at VDD) and vco10g_coarse_all_clear.cir (every bit at 0 V) at
fast_cold, with P and N driven by ideal sources at 1.26 V +/- 0.694 V in
antiphase at 11.62 GHz, on the schematic netlist and on the one
`signoff extract` writes. Each run lasts 60 ns and is judged from 40 ns on by
``ovaltank voltages``, and the tables are in doc/voltages/.

With every bit set, the plates and the divider nodes of each unit sit at VSS
through M1 and M2 and dip below it by the switch's channel drop, as in the
unit's own on-state run. Their junctions to VSS are printed but not judged.
The extracted bank names the nets of its repeated units by position only, so
the exemptions take the plates as the MINUS of a cap_cmim and the divider
nodes as a drain or source of an NMOS gated by VDD. Any other net's junction
to VSS stays judged.

.. list-table:: Device voltages at fast_cold, case swing, judged from 40 ns
   :header-rows: 1

   * - code
     - view
     - pairs judged
     - least margin to 1.6 V
     - junctions judged
     - least reverse bias
     - junctions exempted, least reverse bias
   * - all set
     - schematic
     - 1170
     - +0.3141 V, M0 VGD
     - 30
     - +1.2336 V
     - 270, -0.0259 V
   * - all set
     - extracted
     - 1800
     - +0.3072 V, pull-up VSB
     - 30
     - +1.2265 V
     - 480, -0.0327 V
   * - all clear
     - schematic
     - 1170
     - +0.3400 V, M3 VGS
     - 300
     - +0.0954 V
     - none
   * - all clear
     - extracted
     - 1800
     - +0.3373 V, divider VGB
     - 510
     - +0.0989 V
     - none

No device is past its limit and no judged junction is forward-biased. The
least margins are set by the static levels, VDD of 1.26 V across a gate, or
from VDD to an on plate held just below VSS.

Sign-off
--------

``signoff run signoff/vco10g.toml --only drc,lvs,pex,faults -j 2`` on the
bank as drawn here gave no DRC violation on the kit's deck, an LVS match of
225 devices and 8 ports with sizes and port order, and pex with
parasitics = "rc", 457.7 fF and 2332 resistors of wiring. The fault
msb_short_lvs (tests/faults/msb_short.patch) joins BP1 and BP2 of each MSB
unit on Metal5, which shorts drain to source of its switch; lvs of
vco10g_coarse fails on it with 157 sg13_lv_nmos in the layout against 165 in
the schematic and 120 nets against 128.
