Coarse bank
===========

vco10g_coarse is the 4-bit binary-weighted coarse bank of the tank. Bit
COARSEk switches 2^k coarse units (doc/coarse_unit.rst) across P and N, so the
bank holds 1 + 2 + 4 + 8 = 15 units. Each unit is its own instance of
vco10g_coarse_unit, repeated, and none carries m=. A set bit adds capacitance.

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
     - tank nodes, at the bank's left edge, which faces the pair
   * - COARSE3 to COARSE0
     - input
     - Metal2
     - bits, 1.2 V logic, one line under each bit's units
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
that of the bank, and ngspice needs no other file.

Layout
------

ovaltank/layout/coarse.py draws the bank flat in one cell, 255 um by 39.2 um.
The units stand in one row and abut, so their VDD and VSS rails join. They are
placed in order of capacitance from the left edge: the eight units of COARSE3,
then the four of COARSE2, the two of COARSE1 and the one of COARSE0. The tank
model charges each bit its own feed resistance, and this order gives the
largest bit the shortest feed.

P and N run on two TopMetal2 bars above the row, 3 um wide and 12 um apart.
Each unit's P and N feeds rise on TopMetal1 at their drawn width of 2 um and
widen to 4 um only where their TopVia2 land on their own bar. The N feeds pass
under the P bar. Wider bars closer together, with feeds 4 um wide under the
other bar, gave 16.0 fF more differential capacitance with all bits clear in
the extracted bank at tt. Each COARSE line is a Metal2 bar 0.7 um wide below
its units, joined to each unit's B.

Feed resistance
---------------

``make coarse-feeds`` solves the drawn feed of each bit with
ovaltank.resistance.extract_resistance on build/gds/vco10g_coarse.gds, through
TopMetal1, TopVia2 and TopMetal2, at DC and 27 C, and writes
doc/coarse_feeds.txt. One terminal is the bank's P (or N) pin, the pin shape
5 um long at the left end of its bar. The other is the band of the bit's units'
P and N pins, 1 um tall at the units' top edge, where the unit's own feeds
begin; all of the bit's units are held at one potential there. A solve from the
P pin reaches only the P net, so only the P pins carry its current. The
resistance inside the unit is part of the unit's own extracted entry.

.. list-table:: Feed resistance, ohm (doc/coarse_feeds.txt)
   :header-rows: 1

   * - bit
     - units
     - P
     - N
     - differential
   * - COARSE3
     - 8
     - 0.161
     - 0.213
     - 0.374
   * - COARSE2
     - 4
     - 0.685
     - 0.752
     - 1.437
   * - COARSE1
     - 2
     - 1.045
     - 1.144
     - 2.189
   * - COARSE0
     - 1
     - 1.440
     - 1.607
     - 3.047

N reads higher than P because its feeds climb past the P bar. A hand count of
the LSB's P feed (79 squares of TopMetal2 bar, two TopVia2 and 0.75 square of
TopMetal1) gives 1.43 ohm against 1.440 ohm solved, in
tests/test_coarse_bank.py.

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
     - 16.327
     -
   * - COARSE1
     - 38.536
     - 32.469
     - 1.989
   * - COARSE2
     - 77.072
     - 65.041
     - 2.003
   * - COARSE3
     - 154.143
     - 130.452
     - 2.006

Each extracted bit is within 0.6 % of twice the one below, and each added
capacitance is within 5 % of 2^k times the unit's on less off capacitance in
design/unit_cells.csv, which the test also checks. With all bits clear the
bank is 95.7 fF (schematic) and 180.3 fF (extracted). Of the 84.6 fF that
extraction adds, the units' own wiring takes 54.8 fF (15 times 10.03 less
6.38 fF, from the unit-cell table) and the bank's bars and feeds the other
29.8 fF.

Second size
-----------

vco10g_coarse_second is the same bank of 15 units, in the same order and with
the same bars and lines, built from vco10g_coarse_unit_second, the unit at its
second drawn size (doc/coarse_unit.rst). Its row of units is 291 um long
against 255 um, the 15 abutting units each as wide as the drawn unit
(ovaltank.layout.coarse.row_length), which the drawn column of
design/unit_cells.csv gives as row_um. The cell passes signoff's drc, lvs with
225 devices and 8 ports, and pex, with 524.4 fF of wiring.

``make characterise`` runs both banks alone with every COARSE bit at 0 V
(clear), each bit alone at VDD (bit0 to bit3) and every bit at VDD (all). The
extracted figures at tt and 8.5 GHz are below, each bit's as the capacitance
it adds to the clear bank.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - state
     - first, fF
     - first, Q
     - second, fF
     - second, Q
   * - clear
     - 180.250
     - 84.7
     - 239.377
     - 67.2
   * - bit0 added
     - 16.327
     - 54.4
     - 24.067
     - 43.3
   * - bit1 added
     - 32.469
     - 41.7
     - 47.916
     - 33.2
   * - bit2 added
     - 65.041
     - 30.5
     - 95.946
     - 24.6
   * - bit3 added
     - 130.452
     - 24.5
     - 192.508
     - 20.8
   * - all
     - 424.621
     - 17.4
     - 599.501
     - 14.4

The Q of each bit state is that of the whole bank in that state. With the
schematic netlists the clear banks are 95.661 fF and 134.050 fF.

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
