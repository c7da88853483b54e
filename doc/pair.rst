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
     - tank nodes, Metal4 risers at the ends of the row
   * - TAIL
     - inout
     - common source and isolated p-well, Metal4 strap 2.5 um wide under the row
   * - VDD
     - supply
     - the isolating NWell ring, Metal1
   * - VSS
     - supply
     - the substrate ring, Metal1

Layout
------

Drains leave the row downwards and gates upwards, each on Metal2 to Metal3
tracks, A's tracks nearer the row and B's farther, so that OUTP (drain of A,
gate of B) and OUTN (drain of B, gate of A) have equal lengths. Risers on
Metal3 and Metal4 at the two ends of the row join each drain track to the
other device's gate track. The sources rise straight to the TAIL strap, which
also covers the p-well tie under the row.

The cell passes signoff's drc, lvs (2 devices and 5 ports) and pex. Magic's
rc netlist holds 99.8 fF of wiring and 505 resistors, and the cell is
548.4 um2 (``signoff run signoff/vco10g.toml``).

Capacitance and Q
-----------------

The table gives the differential capacitance and Q between OUTP and OUTN with
TAIL held at VDD, so that the pair carries no current. It is the tail_off
entry of design/unit_cells.csv, written by ``make characterise`` on the
schematic and on signoff's Magic rc netlist, each with the pair's well from
netlist/wells/vco10g_pair.spice. The running capacitance of the oscillating
pair needs a transient and is not in the table yet.

.. list-table:: At 8.5 GHz (make characterise)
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
     - 171.8
     - 41.1
   * - slow_hot
     - 115.7
     - 266
     - 170.2
     - 41.9
   * - fast_cold
     - 122.8
     - 237
     - 174.1
     - 40.1

The wiring adds about 53 fF, 45 % of the devices' own capacitance, and its
resistance, with that of the gates, brings the Q from about 250 to 41. Both
figures are far from the plan's first budget. The cross-coupling wiring is
therefore a target of the pair's redraw, which the sizing sets.

The pair's own tracing of the layout, which the extracted view was before,
read 143.0 fF and a Q of 625 at tt, because it held no wire or gate resistance
and counted sidewall coupling unshielded. It is no longer used.

Open items
----------

* The drains fall below TAIL on the falling edge of the swing, which
  forward-biases their junctions to the isolated well by tens of millivolts
  (``make voltages``, row ovaltank:check:device_voltages:pair_junctions).
* The running capacitance needs a transient of the oscillating pair (row
  ovaltank:table:unit_cells:pair_running).

Second size
-----------

vco10g_pair_second is the pair at its second drawn size, from the
[second.pair] section of design/drawn.toml: 32 fingers of 1.56 um a device,
49.92 um in place of 100 um, with the same row, tracks and straps. The finger
count stays at 32 because each finger's Metal1 strap and Via1 carry the tail
current shared among the fingers. With 16 fingers of 3.125 um they would carry
0.56 mA at 4.5 mA of tail current, against 0.36 mA allowed on Metal1
(tests/test_straps.py runs the strap check on both sizes). Its isolated well
is in netlist/wells/vco10g_pair_second.spice. The cell passes signoff's drc,
lvs and pex.

``make characterise`` gives these figures with the tail off, at tt and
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
     - 171.786
     - 41.0
   * - second, schematic
     - 59.659
     - 249.9
   * - second, extracted
     - 100.755
     - 72.3

Halving the devices halves their own capacitance, but the wiring stays at
about 41 fF, because the row and its tracks keep their length.
