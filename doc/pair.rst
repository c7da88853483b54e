Cross-coupled pair
==================

vco10g_pair is the negative resistance of the core. MA has its drain on OUTP
and its gate on OUTN, MB its drain on OUTN and its gate on OUTP, and both
sources and bodies are on TAIL. The spiral's centre tap holds both drains and
both gates at VDD, so TAIL sits one gate-source voltage below VDD and the tail
array sets the current.

Design
------

.. list-table:: Devices (design/drawn.toml, [pair])
   :header-rows: 1
   :widths: 12 48 40

   * - device
     - size
     - connection
   * - MA
     - sg13_lv_nmos, 32 fingers of 3.125 um, 0.13 um
     - drain OUTP, gate OUTN, source and body TAIL
   * - MB
     - sg13_lv_nmos, 32 fingers of 3.125 um, 0.13 um
     - drain OUTN, gate OUTP, source and body TAIL

The devices stand in one row of two-finger units in the order A B B A, so
both share one centroid. They sit in an isolated p-well tied to TAIL
(doc/wells.rst), so that the body follows the source and the threshold does
not rise by the body effect.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - port
     - direction
     - function
   * - OUTP, OUTN
     - inout
     - tank nodes, Metal4 10 um long over the middle of each drain bus
   * - TAIL
     - inout
     - common source and isolated p-well, Metal4 strap 2.5 um wide over the row
   * - VDD
     - supply
     - the isolating NWell ring, Metal1 on its left side
   * - VSS
     - supply
     - the substrate ring, Metal1 on its left side

Layout
------

Each output lies on its own side of the row, so that OUTP and OUTN neither
cross nor run side by side. MA's gates are contacted below the row and its
drains leave upwards, and MB's the other way round. A Metal2 bus 2.5 um wide
above the row joins MA's drains to MB's gates (OUTP), and one below joins MB's
drains to MA's gates (OUTN). Each drain and each gate head meets its bus
through a foot of two Via1 cuts. The buses lie over the long sides of the
isolated well's two rings, which carry Metal1 only over islands of contacts at
most 10 um apart, as the latch-up rules allow, so that no bus runs over a
ring's Metal1. The sources rise at the middle of the row to the TAIL strap over
it, which also lands on a p-well tie at each end of the row. Each output port
is a Metal2 to Metal4 stack 10 um long over the middle of its bus, 0.5 um clear
of the TAIL strap, whose many vias keep the outputs' resistance low.

The buses, the TAIL strap and the ports are 2.5 um wide, so that each carries
the whole 4.5 mA at 2 mA/um, and each finger's Metal1 strip carries two
fingers' share (tests/test_straps.py).

The cell passes signoff's drc, lvs (2 devices and 5 ports) and pex. Magic's
rc netlist holds 47.1 fF of wiring and 412 resistors, and the cell is
372.6 um2 (``signoff run signoff/vco10g.toml --only drc,lvs,pex``). The
drawing before, with Metal3 drain and gate tracks under and over the row and
Metal4 risers at its ends, held 99.8 fF and 505 resistors on 548.4 um2.

Capacitance and Q
-----------------

The table gives the differential capacitance and Q between OUTP and OUTN with
TAIL held at VDD, so that the pair carries no current. It is the tail_off
entry of the unit-cell bench (ovaltank.characterise) on the schematic and on
signoff's Magic rc netlist, each with the pair's well from
netlist/wells/vco10g_pair.spice, run by ``make pair-wiring``
(benches/pair/wiring.py, which writes benches/pair/wiring.txt). The unit-cell
table design/unit_cells.csv still holds the drawing before this one until
``make characterise`` runs again. The running capacitance of the oscillating
pair is in doc/pair_running.rst.

.. list-table:: At 8.5 GHz (make pair-wiring)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - schematic C fF
     - schematic Q
     - extracted C fF
     - extracted Q
   * - tt
     - 118.8
     - 251
     - 148.6
     - 78.2
   * - slow_hot
     - 115.7
     - 266
     - 146.9
     - 78.3
   * - fast_cold
     - 122.8
     - 237
     - 150.9
     - 77.2

Cross-coupling wiring
---------------------

The wiring is the extracted differential capacitance less the schematic one,
at 8.5 GHz with the tail off, and the redraw's target is at most 25 fF for
each 100 um of device width. ``make pair-wiring`` gives these figures for both
drawn sizes.

.. list-table:: Wiring with the tail off, 8.5 GHz (make pair-wiring)
   :header-rows: 1
   :widths: 24 14 13 17 16 16

   * - cell
     - corner
     - wiring fF
     - fF per 100 um
     - Q schematic
     - Q extracted
   * - vco10g_pair
     - tt
     - 29.71
     - 29.71
     - 251.3
     - 78.2
   * - vco10g_pair
     - slow_hot
     - 31.20
     - 31.20
     - 266.5
     - 78.3
   * - vco10g_pair
     - fast_cold
     - 28.12
     - 28.12
     - 237.1
     - 77.2
   * - vco10g_pair_second
     - tt
     - 19.36
     - 38.79
     - 249.9
     - 118.3
   * - vco10g_pair_second
     - slow_hot
     - 20.11
     - 40.29
     - 265.2
     - 118.7
   * - vco10g_pair_second
     - fast_cold
     - 18.57
     - 37.20
     - 235.8
     - 116.6

The drawing before held 52.9 fF at tt on the first pair and 41.1 fF on the
second, 82.3 fF for each 100 um, with extracted Q of 41.1 and 72.3
(design/unit_cells.csv, ``make characterise``). The redraw takes 23 fF and
22 fF off and nearly doubles the first pair's Q, but neither pair meets the
target. The miss stands in signoff/pending as ovaltank:budget:pair_wiring.

Two parts of the figure lie in the devices and the fingers rather than in the
cross-coupling:

* Magic lists each finger as a device of its own with pre_layout=0, where the
  schematic has one device of 32 fingers with pre_layout=1. The kit's model
  sets some of a device's capacitances by its finger count, such as the outer
  fringe capacitance cfrw of 0.2 fF divided by the count, and by pre_layout,
  so the two forms differ. With its wire capacitors left out and its wire
  resistors shorted, the extracted netlist of the first pair reads 134.5 fF
  at tt, 15.6 fF above the schematic, and that of the second 67.3 fF, 7.6 fF
  above (the devices-alone rows of benches/pair/wiring.txt). That is about
  15.5 fF for each 100 um before any wire.
* The wire capacitors add 14.1 fF differential on the first pair and 11.7 fF
  on the second. Most of it is each output's capacitance to TAIL, 17.2 fF and
  12.5 fF, which is AC ground here. The part that follows the finger width,
  about 9.5 fF on each output for each 100 um, lies along the fingers, where
  each drain's Metal1 strip runs beside two source strips 0.35 um away. The
  rest, about 7.7 fF on each output, is in the gate heads, the feet and the
  buses over the isolated p-well and the rings, which keep their length at
  both sizes.

Variants of the drawing, each extracted with ``signoff extract`` and its wire
capacitors summed as the bench sums them, moved the first pair's 14.1 fF of
wires by little: the TAIL strap on Metal5 gave 13.9 fF, the buses on Metal3
14.1 fF, four-finger units 14.3 fF and ports 2 um long 13.3 fF. With no port
stack and buses 0.5 um wide, which the straps' current density forbids, the
wires still added 12.0 fF, so the first pair cannot reach 25 fF for each
100 um with this row of 64 fingers. The variants' script was not kept.

Open items
----------

* The drains fall below TAIL on the falling edge of the swing, which
  forward-biases their junctions to the isolated well by tens of millivolts
  (``make voltages``, row ovaltank:check:device_voltages:pair_junctions).
* Both pairs' wiring is above 25 fF for each 100 um of device width (row
  ovaltank:budget:pair_wiring).

Second size
-----------

vco10g_pair_second is the pair at its second drawn size, from the
[second.pair] section of design/drawn.toml: 32 fingers of 1.56 um a device,
49.92 um in place of 100 um, with the same row, buses and straps. The finger
count stays at 32 because each finger's Metal1 strap and Via1 carry the tail
current shared among the fingers. With 16 fingers of 3.125 um they would carry
0.56 mA at 4.5 mA of tail current, against 0.36 mA allowed on Metal1
(tests/test_straps.py runs the strap check on both sizes). Its isolated well
is in netlist/wells/vco10g_pair_second.spice. The cell passes signoff's drc,
lvs and pex, and Magic's rc netlist holds 38.4 fF of wiring and 440 resistors
on 333.2 um2 (``signoff run signoff/vco10g.toml --only drc,lvs,pex``).

``make pair-wiring`` gives these figures with the tail off, at tt and
8.5 GHz, beside those of the first size from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - cell, view
     - C, fF
     - Q
   * - first, schematic
     - 118.845
     - 251.3
   * - first, extracted
     - 148.550
     - 78.2
   * - second, schematic
     - 59.659
     - 249.9
   * - second, extracted
     - 79.021
     - 118.3

Halving the devices halves their own capacitance, but the wiring falls only
from 29.7 to 19.4 fF, because the row, its heads and feet and its buses keep
their length.
