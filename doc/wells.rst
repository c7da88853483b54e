Isolated wells
==============

The pair and bank A of the varactor sit in isolated p-wells. Each well is an
nBuLay under an NWell ring tapped to VDD, with a ptap inside the ring that
ties the p-well to the cell's own net, TAIL for the pair and VTUNEP for bank A.
The kit models such a well as its isolbox, a subcircuit of two junctions, one
from the p-well to the NWell and one from the NWell to the substrate.

signoff's LVS refuses the isolbox in a schematic, and Magic extracts none from
the layout. The schematics of vco10g_pair and vco10g_varactor therefore hold no
isolbox, LVS compares their transistors with their sizes and body nets, and
signoff's Magic rc netlist is their extracted view. The junctions are read
from the GDS instead and written to netlist/wells/, which every bench of those
cells includes beside the cell, in schematic and extracted runs alike.

The wells file
--------------

``ovaltank wells`` (``make views`` for the committed files, ``make wells``
for build/netlist/wells/) reads each drawn nBuLay of a cell from its GDS and
traces three nets through the taps, contacts, vias and metals to the cell's
pin labels. It writes netlist/wells/CELL.spice, a subcircuit CELL_wells with
the same ports as the cell's schematic and one kit isolbox per well.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - isolbox
     - taken from the drawing
   * - isosub
     - the net of the ptap inside the ring
   * - NWell
     - the net of the ntap in the ring
   * - bn
     - the net of the ptap outside every nBuLay
   * - l, w
     - the sides of the box whose area and perimeter are the nBuLay's
   * - aw, pw
     - area and perimeter of the p-well inside the ring, nBuLay less NWell

The model takes the p-well as (l - 2.1 um) by (w - 2.1 um) unless aw and pw
are given. Both cells draw the ring 1.05 um wide, so the two agree, and
tests/test_wells.py checks in ngspice that the drawn aw and pw give the same
junction as l and w alone.

.. list-table:: Drawn wells (make views)
   :header-rows: 1
   :widths: 18 12 12 12 12 14 14

   * - cell
     - isosub
     - NWell
     - l um
     - w um
     - aw um2
     - pw um
   * - vco10g_pair
     - TAIL
     - VDD
     - 37.42
     - 7.725
     - 198.675
     - 81.89
   * - vco10g_varactor
     - VTUNEP
     - VDD
     - 6.52
     - 4.55
     - 10.829
     - 13.74

A bench places the wells with the nets it gives the cell::

    xdut outp outn tail vdd 0 vco10g_pair
    xwells outp outn tail vdd 0 vco10g_pair_wells

A well on a net that is no port of the cell is refused, so a block whose well
ties to an inner net must bring that net out as a port.

Checks
------

tests/test_wells.py holds each committed wells file equal to the one written
from a fresh drawing of the cell. A pair whose nBuLay is grown by 1 um on one
side gives a different file, and a pair with no nBuLay fails with one line.
signoff's rebuilt check holds netlist/wells/ equal to the files that ``make``
writes from the GDS it builds. The same test checks that every drawn cell with
nBuLay has a wells file and that every voltage deck, the unit-cell bench and
the tail bench place the wells of each cell they run.

The row ovaltank:check:wells in signoff/pending stands for the gap. Neither
signoff's LVS nor its rc netlist sees the wells, so the comparison is made
from the GDS by the project and not by signoff.

False operating point
---------------------

The kit's isolbox model has a DC solution with its inner p-well diode in
breakdown, which ngspice accepts at its default relative tolerance of 1e-3.
In the tail bench with the extracted pair it put 14 mA through the well at
code 1010 and tt. Every deck that holds a well where no source fixes both
its terminals runs with a relative tolerance of 1e-5, which rejects that
solution, and the tail bench fails where more than 1 uA flows through the
well (doc/tail.rst).
