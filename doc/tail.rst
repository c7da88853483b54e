Tail array
==========

vco10g_tail sets the current of the cross-coupled pair in place of a tail
transistor. It is fifteen equal units, each an rppd resistor from TAIL in series
with an sg13_lv_nmos switch to VSS, grouped in four legs of 1, 2, 4 and 8 units.
The switch of every unit in leg k has its gate on TAILk, so the code TAIL3 to
TAIL0 turns on that many units and sets the current in sixteen steps. Code 0000
turns every switch off and stops the core.

The pair's sources and its isolated p-well sit on TAIL, one gate-source voltage
below VDD, because the spiral's centre tap holds the pair's drains and gates at
VDD. Each unit then carries that voltage, less the switch's drop, across its
resistor. The resistor sets the current, so the switch is drawn wide enough that
its drop stays near 5 % of the unit's.

vco10g_tail_second is the same array at its second drawn size, whose full code
draws about 1.5 times the first's static current (see Second size below).

Design
------

The unit is sized so that the full code reaches the planned static current of
about 3.4 mA with the pair's gate-source drop at slow_hot. One nominal code then
serves every corner and every bench. The plan asks for at most 4.5 mA running at
fast_cold in the lowest band, and the common source adds a rectified share of
about a sixth to the static current while the core runs. The nominal code is
1010. It draws 3.66 mA static at fast_cold, 2.97 mA at tt and 2.43 mA at
slow_hot (schematic, design/tail_currents.txt). The next code, 1011, draws 3.98
mA static at fast_cold, which would run near 4.6 mA.

The current spreads by a factor of 1.5 from slow_hot to fast_cold at every
code. About 1.2 of it is the rppd sheet resistance, 234 to 286 ohm per square
at res_bcs and res_wcs, and the rest is the pair's gate-source voltage, from
0.56 V at slow_hot to 0.67 V at fast_cold at 1111. The plan's tt figure of 3.8
to 4.0 mA running can therefore not be met together with 4.5 mA at fast_cold by
any one code. The nominal code keeps the fast_cold limit and runs 3.3 mA at tt
(see below).

.. list-table:: Devices of one unit
   :header-rows: 1
   :widths: 14 36 50

   * - device
     - size (design/drawn.toml, [tail])
     - function
   * - Rk_j
     - rppd, w = 2.0 um, l = 15.5 um, straight, b = 0
     - sets the unit's current, about 2.04 kohm at tt and 27 C
   * - Mk_j
     - sg13_lv_nmos, 4 fingers of 1.5 um, 0.13 um
     - switch, gate on TAILk, source and body on VSS

The resistor is 2 um wide, the width that the process specification recommends
for precision rppd resistors. Its head resistance of 35 ohm um per head is
included in the 2.04 kohm.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - port
     - direction
     - function
   * - TAIL
     - inout
     - the pair's common source and isolated p-well; Metal4 strap 3.5 um wide
       along the top of the cell
   * - TAIL3 to TAIL0
     - input
     - 1.2 V logic, a set bit turns on its leg of 8, 4, 2 or 1 units; Metal3
       lines at the left edge
   * - VSS
     - supply
     - ground and substrate; Metal2 strap 3.5 um wide along the bottom of the cell

The bus is written TAIL3 to TAIL0 in the port list, as the coarse bank writes
COARSE3 to COARSE0.

Codes and currents
------------------

The table gives the DC current of the tail at every code with vco10g_pair on
TAIL and OUTP and OUTN held at VDD, in mA. It is design/tail_currents.txt,
written by ``make tail-currents`` (benches/tail/run.py), one .op per code at the
locked corners of signoff/vco10g.limits.toml. The file holds both tails, and its
first column names the cell. This table gives the rows of vco10g_tail, and
Second size below those of vco10g_tail_second. Both tails run with the first
pair, vco10g_pair. The schematic columns use
netlist/vco10g_pair.spice and netlist/vco10g_tail.spice, the extracted ones the
netlists of ``signoff extract`` for both cells, that is Magic's rc netlists.
Both views take the pair's isolated well from netlist/wells/vco10g_pair.spice
(doc/wells.rst). The current at 0000 is the switches' leakage, in uA.

The kit's isolbox model has a false operating point with its inner diode in
breakdown, which ngspice accepts at its default relative tolerance of 1e-3. With
the extracted pair it put 14 mA through the well at 1010 and tt and read the
tail at 1.98 mA. The bench therefore runs .op with a relative tolerance of
1e-5, measures the current through the well at every code, and fails where it
exceeds 1 uA.

.. list-table::
   :header-rows: 2
   :widths: 10 15 15 15 15 15 15

   * - code
     - tt
     -
     - slow_hot
     -
     - fast_cold
     -
   * -
     - schematic
     - extracted
     - schematic
     - extracted
     - schematic
     - extracted
   * - 0000
     - 0.0026 uA
     - 0.0026 uA
     - 0.0186 uA
     - 0.0185 uA
     - 0.0007 uA
     - 0.0006 uA
   * - 0001
     - 0.357
     - 0.354
     - 0.298
     - 0.296
     - 0.433
     - 0.429
   * - 0010
     - 0.685
     - 0.678
     - 0.569
     - 0.564
     - 0.834
     - 0.825
   * - 0011
     - 0.998
     - 0.988
     - 0.826
     - 0.818
     - 1.218
     - 1.204
   * - 0100
     - 1.300
     - 1.287
     - 1.073
     - 1.064
     - 1.590
     - 1.572
   * - 0101
     - 1.593
     - 1.577
     - 1.313
     - 1.301
     - 1.952
     - 1.929
   * - 0110
     - 1.880
     - 1.859
     - 1.547
     - 1.531
     - 2.306
     - 2.277
   * - 0111
     - 2.160
     - 2.135
     - 1.774
     - 1.756
     - 2.653
     - 2.618
   * - 1000
     - 2.435
     - 2.405
     - 1.997
     - 1.976
     - 2.993
     - 2.953
   * - 1001
     - 2.705
     - 2.671
     - 2.215
     - 2.191
     - 3.328
     - 3.282
   * - 1010
     - 2.970
     - 2.932
     - 2.429
     - 2.402
     - 3.657
     - 3.605
   * - 1011
     - 3.231
     - 3.188
     - 2.640
     - 2.609
     - 3.982
     - 3.923
   * - 1100
     - 3.488
     - 3.441
     - 2.846
     - 2.813
     - 4.302
     - 4.237
   * - 1101
     - 3.741
     - 3.689
     - 3.050
     - 3.012
     - 4.618
     - 4.546
   * - 1110
     - 3.991
     - 3.934
     - 3.250
     - 3.209
     - 4.930
     - 4.851
   * - 1111
     - 4.238
     - 4.175
     - 3.448
     - 3.402
     - 5.238
     - 5.151

Every step raises the current, and 0000 stays under 0.02 uA.
``make tail-currents`` fails where a code draws no more than the one below it
or 0000 draws more than 1 uA, and tests/test_tail.py holds the committed table
to the same rule at every corner and view.

The unit's resistance was compared once with a hand calculation from the
model card, rsh l / (w + 6 nm) plus 35 ohm um / w at each head, with its
temperature coefficients. The simulated unit, the TAIL voltage over the unit's
current at 0001 and at 1111, lies 5 to 7 % above the hand figure at all three
corners, which is the switch.

Running current
---------------

signoff's supply bench needs the core, so the running current was estimated
with ``make tail-running``: the schematic pair and tail in an ideal tank of
0.3 nH a side near 8.5 GHz with a Q of 7 (benches/tail/running_tt.cir and
running_fast_cold.cir), started by a current kick and averaged from 30 to 40 ns.

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 22 16

   * - corner
     - code
     - static mA
     - running mA
     - differential peak V
     - plan
   * - tt
     - 1010
     - 2.97
     - 3.34
     - 0.54
     - 3.8 to 4.0
   * - fast_cold
     - 1010
     - 3.66
     - 4.17
     - 0.66
     - at most 4.5
   * - tt
     - 1111
     - 4.24
     - 4.93
     - 0.76
     -
   * - fast_cold
     - 1111
     - 5.24
     - 5.97
     - 0.89
     -

The ideal tank is no signed-off figure. The code 1111 is above the 5 mA
limit of the core at fast_cold and is not a supported setting there.

Layout
------

The fifteen units stand in one row of columns 3 um apart, the MSB's eight on
the left and the LSB's one on the right. From the bottom up a column holds
the ptap row, the switch with its gate head on top, the four gate lines
TAIL0 (lowest) to TAIL3 on Metal3, the resistor standing upright, and the
TAIL strap on Metal4 over its upper head. Each switch source drops through
one Via1 into the VSS strap on Metal2, which also covers the ptap row. Each
drain rises on Metal2 and joins the others of its unit in a bar under the
resistor's lower head, with six Via1 into the head's Metal1. A Metal2 stub
from the middle of the gate head reaches the unit's gate line through one Via2.

The rppd is drawn by ``rppd`` in ovaltank/layout/primitives.py, as the kit's
decks recognise it. The body is PolyRes under SalBlock and pSD, and each head
is GatPoly with one row of square contacts Rppd.c from the SalBlock edge and
no contact bar. pSD and EXTBlock cover the whole resistor. The body is
straight, because a bent resistor not drawn by the kit's PCell extracts with a
different length. Magic writes rppd without EXTBlock, but the cell's GDS is
written by KLayout and carries it, which tests/test_tail.py checks. signoff's
LVS does not compare resistor bodies, so the same test reads each drawn body
from the GDS and compares its width and length with the schematic's.

Straps
------

Every strap carries its current within the process specification's DC limits
of section 2.15, and the resistors within its 1.2 mA per um of rppd width of
section 2.8 (IMRPPD). Both are given for 11 years at 105 C only.

The layout derives the currents from the tail's sizes (design_currents in
ovaltank/layout/tail.py). A unit's least resistance is that of its rppd alone,
at the lowest corner's 234 ohm per square and at -40 C, which gives the least,
with the model card's 35 ohm um at each head and its temperature coefficients
(ovaltank/kit.py, RPPD). A unit is drawn for 0.85 V across that resistance, and
TAIL and VSS for all fifteen units at 0.68 V, each with a sixth more for the
rectified share of the running core. TAIL lies below 0.85 V at every code that
draws current and below 0.68 V at 1111, at every corner of
design/tail_currents.txt and for both tails, and tests/test_tail.py holds the
table to both bounds. The switch's drop is left out, which errs towards more
current.

The TAIL and VSS straps take the least width that carries their current,
rounded up to a quarter micron. The drain risers and bar take the least Metal2
width that carries the unit's current, but no less than the 0.26 um of a Via1
landing. The reach of each resistor head gives its Metal1 at least the width
that the unit's current needs. The layout refuses an rppd whose width cannot
carry the unit's current.

For vco10g_tail this gives 0.54 mA a unit and 6.51 mA in all, above the 0.43 mA
of code 0001 and the 5.24 mA of 1111 at fast_cold, both static. The widths are
those drawn before the currents were derived. tests/test_tail.py reads the drawn
widths and cuts from the GDS with ovaltank.layout.straps, checks both tails at
their own currents, and fails the first just past 7.0 mA in all and 0.6 mA per
unit.

.. list-table:: Straps of vco10g_tail at 6.51 mA in all and 0.54 mA a unit
   :header-rows: 1
   :widths: 30 18 18 17 17

   * - strap
     - drawn
     - current mA
     - allowed mA
     - per cell
   * - TAIL strap, Metal4
     - 3.50 um
     - 6.51
     - 7.0
     - 1
   * - VSS strap, Metal2
     - 3.50 um
     - 6.51
     - 7.0
     - 1
   * - upper head stack, Via1, Via2, Via3
     - 10 cuts each
     - 0.54
     - 4.0
     - 15
   * - upper head stack, Metal2 and Metal3
     - 0.96 um
     - 0.54
     - 1.92
     - 15
   * - upper and lower head, Metal1
     - 0.96 and 0.98 um
     - 0.54
     - 0.96 and 0.98
     - 15 each
   * - head contacts
     - 6 cuts
     - 0.54
     - 1.8
     - 30
   * - resistor body, rppd
     - 2.00 um
     - 0.54
     - 2.4
     - 15
   * - drain risers and bar, Metal2
     - 0.26 um
     - 0.54
     - 0.6
     - 15
   * - lower head to drain bar, Via1
     - 6 cuts
     - 0.54
     - 2.4
     - 15
   * - drain strip, Metal1, Via1 and contacts
     - 0.16 um, 1 and 4 cuts
     - 0.27
     - 0.36, 0.4 and 1.2
     - 30
   * - source strip, Metal1, Via1 and contacts
     - 0.16 um, 1 and 4 cuts
     - 0.14 or 0.27
     - 0.36, 0.4 and 1.2
     - 45

The least margin is that of the drain risers, which carry 0.54 mA of the
0.6 mA allowed. The pair's own TAIL strap is drawn for 5.0 mA. At fast_cold the code 1111 runs
5.97 mA in the ideal tank, and 1101 (4.62 mA static) would run near 5.3 mA
with the same rectified share, past that strap and past the core's 5 mA limit.
The nominal code runs 4.17 mA there.

Voltages
--------

``make voltages`` runs benches/voltages/vco10g_tail_1111.cir and
vco10g_tail_0001.cir, the tail at codes 1111 and 0001 under vco10g_pair at the
fast_cold case swing of doc/voltages/voltage_check.rst, schematic and
extracted, and vco10g_tail_second_1111.cir and vco10g_tail_second_0001.cir,
the second tail in the same place. They are the pair's bench with the tail
array in place of its ideal 4.5 mA sink. The reports are
doc/voltages/vco10g_tail_*.txt. Each deck also measures the mean tail
current from 40 to 60 ns, which stands in its run folder's ngspice.log under
build/voltages.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 22 22 10 10

   * - tail
     - code
     - netlist
     - worst \|V\| of all pairs
     - least judged reverse bias
     - mean current, mA
     - result
   * - vco10g_tail
     - 1111
     - schematic
     - 1.3999 V, pair VGS
     - -0.0314 V, pair VDB
     - 5.30
     - FAIL
   * - vco10g_tail
     - 1111
     - extracted
     - 1.4014 V, pair VDS
     - -0.0671 V, pair VDB
     - 5.17
     - FAIL
   * - vco10g_tail
     - 0001
     - schematic
     - 1.3880 V, pair VGD
     - -0.0840 V, pair VDB
     - 0.381
     - FAIL
   * - vco10g_tail
     - 0001
     - extracted
     - 1.3872 V, pair VGD
     - -0.1204 V, pair VDB
     - 0.377
     - FAIL
   * - vco10g_tail_second
     - 1111
     - schematic
     - 1.4133 V, pair VDS
     - -0.0063 V, pair VDB
     - 8.26
     - FAIL
   * - vco10g_tail_second
     - 1111
     - extracted
     - 1.4203 V, pair VDS
     - -0.0388 V, pair VDB
     - 8.00
     - FAIL
   * - vco10g_tail_second
     - 0001
     - schematic
     - 1.3880 V, pair VGD
     - -0.0780 V, pair VDB
     - 0.617
     - FAIL
   * - vco10g_tail_second
     - 0001
     - extracted
     - 1.3872 V, pair VGD
     - -0.1160 V, pair VDB
     - 0.609
     - FAIL

No device is past its limit, and the switches' drain junctions of both tails
stay reverse-biased. The pair's drain junctions to TAIL are still
forward-biased with either tail, against 40 mV (schematic) and 76 mV
(extracted) with the ideal sink. The trough of the case swing, 0.566 V, lies
below the 0.67 V that the first tail holds at 1111 and fast_cold in DC, and
the tail array, a resistance rather than a sink, lets TAIL stay higher still
at 0001. The stronger second tail pulls TAIL lower at 1111, which brings the
junctions closest to 0 V and the pair's VDS closest to its limit. The case
swing is forced by ideal sources, so a code as low as 0001 would not hold it
in the core, and neither tail's 1111 current under the swing is a running
current of the core. The rppd resistors have no limits in the model card and
are listed as not checked.

Second size
-----------

vco10g_tail_second is the tail array at its second drawn size, from the
[second.tail] section of design/drawn.toml, whose keys replace those of [tail].
Its full code draws about 1.5 times the first tail's static current at every
process, so that the sizing has two tails to choose the current between. It
has the same fifteen units, legs, ports and order of columns as vco10g_tail.

.. list-table:: Devices of one unit of vco10g_tail_second
   :header-rows: 1
   :widths: 14 36 50

   * - device
     - size (design/drawn.toml, [second.tail])
     - function
   * - Rk_j
     - rppd, w = 2.0 um, l = 9.5 um, straight, b = 0
     - sets the unit's current, about 1.27 kohm at tt and 27 C
   * - Mk_j
     - sg13_lv_nmos, 6 fingers of 2.0 um, 0.13 um
     - switch, gate on TAILk, source and body on VSS

The resistor is shorter rather than wider. It keeps the 2 um width that the
process specification recommends for precision rppd resistors, and the
column pitch stays set by the switch. Its length sets the ratio. At 9.5 um the
full code draws 1.51 times the first tail's current, extracted, at each trim
corner, 8 % above the 1.4 asked for. A one-off schematic run of the same bench
at the trim corners, with the length changed in a copy of the netlist, gave 1.46
at 10.0 um and 1.41 at 10.5 um. Each unit carries about 1.5 times the first
unit's current, so the switch has twice the first's gate width, 12 um in place of
6 um. Four fingers could not carry the current, because each drain strip
would pass half the unit's current through its 0.16 um of Metal1, against
0.36 mA allowed, so the switch has six fingers of 2.0 um, and each drain strip
carries a third. The simulated unit lies 4.1 to 5.0 % above the rppd's own
resistance, against 5.1 to 6.7 % for the first tail. These are the schematic
rows at codes 0001 and 1111 against the hand formula of tests/test_tail.py.

The table gives the static current at the full code 1111 at each process at
the trim's 27 C and 1.2 V, from design/tail_currents.txt as ``make
tail-currents`` wrote it on this tree. tests/test_tail.py holds the extracted
ratio to at least 1.4 at each of the three corners.

.. list-table:: Static current at 1111, both tails with vco10g_pair
   :header-rows: 1
   :widths: 22 16 20 24 18

   * - corner
     - view
     - vco10g_tail mA
     - vco10g_tail_second mA
     - ratio
   * - tt_trim
     - extracted
     - 4.175
     - 6.316
     - 1.513
   * - slow_hot_trim
     - extracted
     - 3.571
     - 5.406
     - 1.514
   * - fast_cold_trim
     - extracted
     - 4.896
     - 7.410
     - 1.514
   * - tt_trim
     - schematic
     - 4.238
     - 6.444
     - 1.521
   * - slow_hot_trim
     - schematic
     - 3.620
     - 5.505
     - 1.521
   * - fast_cold_trim
     - schematic
     - 4.978
     - 7.576
     - 1.522

The step of one unit grows with the current. Code 0001 draws 0.561 mA at
tt_trim, extracted, against the first tail's 0.354 mA, so a trim with the second
tail is 1.6 times coarser in current. At the locked corners the full code draws
6.316 mA at tt, 5.129 mA at slow_hot and 7.809 mA at fast_cold (extracted), and
1010 at fast_cold 5.524 mA, past the core's 5 mA limit. Every step raises the
current, and 0000 leaks at most 0.04 uA (slow_hot).

The layout is that of the first tail, with the widths that its sizes give. The
six-finger switch is 3.44 um wide, so the columns stand 3.65 um apart, the
switch's width and the Activ space Act.b. A drain riser wider than its Via1
landing grows away from the gate stub, which runs up beside it from the middle
source, so that the stub keeps its Metal2 spacing. The lower head joins the
drain bar through ten Via1. The cell is 55.78 um by 26.78 um.

.. list-table:: Straps of vco10g_tail_second at 10.49 mA in all and 0.87 mA a unit
   :header-rows: 1
   :widths: 30 18 18 17 17

   * - strap
     - drawn
     - current mA
     - allowed mA
     - per cell
   * - TAIL strap, Metal4
     - 5.25 um
     - 10.49
     - 10.5
     - 1
   * - VSS strap, Metal2
     - 5.25 um
     - 10.49
     - 10.5
     - 1
   * - upper head stack, Via1, Via2, Via3
     - 10 cuts each
     - 0.87
     - 4.0
     - 15
   * - upper head stack, Metal2 and Metal3
     - 0.96 um
     - 0.87
     - 1.92
     - 15
   * - upper and lower head, Metal1
     - 0.96 and 0.98 um
     - 0.87
     - 0.96 and 0.98
     - 15 each
   * - head contacts
     - 6 cuts
     - 0.87
     - 1.8
     - 30
   * - resistor body, rppd
     - 2.00 um
     - 0.87
     - 2.4
     - 15
   * - drain risers and bar, Metal2
     - 0.44 um
     - 0.87
     - 0.88
     - 15
   * - lower head to drain bar, Via1
     - 10 cuts
     - 0.87
     - 4.0
     - 15
   * - drain strip, Metal1, Via1 and contacts
     - 0.16 um, 1 and 5 cuts
     - 0.29
     - 0.36, 0.4 and 1.5
     - 45
   * - source strip, Metal1, Via1 and contacts
     - 0.16 um, 1 and 5 cuts
     - 0.15 or 0.29
     - 0.36, 0.4 and 1.5
     - 60

The 0.87 mA a unit cover the 0.69 mA of code 0001 at fast_cold with a sixth
more, 0.80 mA, and the 10.49 mA in all cover the 7.99 mA of 1111 there with a
sixth more, 9.32 mA (schematic). The least margin is again that of the drain
risers. The pair's own TAIL strap is drawn for 5.0 mA, so the second tail's
upper codes would need a pair drawn for more.

Verification
------------

``signoff run signoff/vco10g.toml --only drc,lvs,pex -j 2`` on this tree gave
both tails zero DRC errors on the kit's deck and an LVS match of their 30
devices and 6 ports in the configuration's order. Its pex with parasitics "rc"
gave 142 fF and 376 resistors of wiring for vco10g_tail, on a cell of
1328 um2, and 147.5 fF and 500 resistors for vco10g_tail_second, on a cell of
1494 um2.

Limitations
-----------

* The running currents are from an ideal tank, not from the core.
* The current limits are the specification's figures at 105 C. It gives none
  at 125 C.
* The tail current's spread over the corners is that of rppd and of the
  pair's gate-source voltage, and no code holds the plan's tt current
  together with its fast_cold limit.
* The second tail has no running current or bench of its own beyond the
  tail table and the voltage check, and the sizing reads only the first
  tail's rows.
* Both tails are tabled with the first pair only.
