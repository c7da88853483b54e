Varactor
========

vco10g_varactor is the fully differential MOS varactor of the tank. It gives
the fine tuning between coarse and fine steps, with a gain that must stay
below 200 MHz/V in the highest band.

Design
------

Bank A is a pair of inversion-mode sg13_lv_nmos, MA1 with its gate on OUTP
and MA2 with its gate on OUTN, whose sources, drains and body are all on
VTUNEP. The two devices sit in an isolated p-well tied to VTUNEP, inside an
NWell ring on nBuLay that is tapped to VDD and marked as the kit's isolbox.
The well's junctions are in netlist/wells/vco10g_varactor.spice, written from
the drawn nBuLay by ``ovaltank wells`` and placed beside the cell by every
bench (doc/wells.rst), not in the schematic. Bank A's
capacitance falls as VTUNEP rises, because the channel under each gate
empties as VDD minus VTUNEP falls towards the threshold.

Bank B is a pair of sg13_lv_nmos, MB1 and MB2, with source, drain and body on
VSS. Their gates GP and GN are coupled to OUTP and OUTN through the cap_cmim
CB1 and CB2 and biased from VTUNEN through the rhigh resistors RB1 and RB2.
Bank B's capacitance rises with VTUNEN. A rise of VTUNEP minus VTUNEN
therefore lowers both banks, and a common-mode step of the two inputs moves
them in opposite senses.

Bank B is drawn as its own cell, vco10g_varactor_b, which vco10g_varactor
places beside bank A. signoff checks both cells. vco10g_varactor passes lvs
with 8 devices and 6 ports, and its extracted view is signoff's Magic rc
netlist, which holds the wire resistance of bank A, of bank B and of the
cell's own wiring.

Sizes
-----

The sizes are in the [varactor] section of design/drawn.toml.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - device
     - drawn as
     - size
   * - MA1, MA2
     - 2 fingers of 0.5 um each, ABBA
     - W 1 um, L 0.4 um
   * - MB1, MB2
     - 2 fingers of 1 um each
     - W 2 um, L 0.5 um
   * - CB1, CB2
     - cap_cmim
     - 7 um by 7 um
   * - RB1, RB2
     - rhigh, straight, one contact at each end
     - w 0.5 um, l 20 um
   * - XW1 (netlist/wells)
     - isolbox of bank A's well
     - l 6.52 um, w 4.55 um

The sizes were chosen for a largest small-signal slope of the differential
capacitance near 8 fF/V at fast_cold, which keeps the predicted gain about
25 % under the 200 MHz/V limit of a 310 fF, 0.6 nH tank at 11.7 GHz. The
coupling capacitors are large against bank B's gate, so that bank B keeps
most of its range, yet they must not carry the whole tank swing onto the gate
(see Voltages).

The kit's cap_cmim takes sides from 1.14 um to 1 mm, the cmim_minLW and
cmim_maxLW of the PCell parameters in
libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json. The xschem check
mim_drc in libs.tech/xschem/xschem-drc asks for a width of at least 1.14 um
and an area from 1.3 to 5625 um2, as the DRC rules MIM.a, MIM.f and MIM.g do.
The 7 um by 7 um of CB1 and CB2 is the default that capacitors_mod.lib gives
cap_cmim, not a lower bound. The range of 7 um to 75 um for w and l stated in
capacitors_mod.lib, and the rfcmim_minLW of 7 um, belong to cap_rfcmim.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - port
     - metal
     - function
   * - OUTP, OUTN
     - Metal4
     - tank nodes, at VDD with the tank swing on them
   * - VTUNEP
     - Metal3
     - tuning input of bank A, 0.4 V to 1.0 V
   * - VTUNEN
     - Metal2
     - tuning input of bank B, 1.0 V to 0.4 V
   * - VDD
     - Metal1
     - the isolating ring of bank A's well
   * - VSS
     - Metal1
     - bank B's sources, drains and bodies, and the substrate rings

The differential tuning voltage VTUNEP minus VTUNEN runs from -0.6 V to
+0.6 V around a common mode of 0.7 V, so each input spans 0.4 V to 1.0 V.
The lower end of VTUNEP is set by the kit's 1.6 V limit on bank A's
gate-to-source voltage. At fast_cold in the highest band a tank node peaks
at 1.26 V plus 0.694 V, that is 1.954 V, so VTUNEP must stay above 0.354 V.
The common mode of 0.7 V leaves 46 mV. The upper end of VTUNEN is set by
bank B's gate, which carries VTUNEN plus most of the swing through CB1 and
CB2 and reaches 1.571 V at VTUNEN of 1.0 V (schematic), 29 mV inside the
limit. The 0.3 to 0.9 V of the plan's port table would take VTUNEP to
0.3 V, where bank A's gate-to-source voltage reaches 1.65 V.

Both banks change most where VDD minus VTUNEP and VTUNEN each sit near the
threshold, which is at VTUNEP minus VTUNEN between +0.3 V and +0.6 V. Below
0 V the small-signal curve is shallow. Under the tank swing the large-signal
capacitance spreads over a wider range, which the kvco bench measures.

C-V curve
---------

``make characterise`` runs the cell alone in ngspice with OUTP and OUTN at
VDD, VTUNEP and VTUNEN at 0.7 V plus and minus half the tuning voltage, in
0.1 V steps from -0.6 V to +0.6 V and in 0.2 V steps beyond them to -1.2 V
and +1.2 V, at tt, slow_hot and fast_cold, on the schematic netlist and on
signoff's Magic rc netlist, each with the well's isolbox. The points beyond
the tuning range are there because the sizing averages the curve over a cycle
of the tank swing. Only the range from -0.6 V to +0.6 V enters the gain. The
rows are in design/unit_cells.csv with the states vd-1.2 to vd+1.2. The
figures below are the 10 GHz rows of that run.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18 18

   * - view
     - corner
     - C at -0.6 V, fF
     - C at +0.6 V, fF
     - range, fF
     - Q at 0 V
   * - schematic
     - tt
     - 8.37
     - 5.66
     - 2.71
     - 50.2
   * - schematic
     - slow_hot
     - 8.03
     - 5.45
     - 2.58
     - 48.5
   * - schematic
     - fast_cold
     - 8.67
     - 6.37
     - 2.30
     - 47.9
   * - extracted
     - tt
     - 13.72
     - 11.25
     - 2.47
     - 56.3
   * - extracted
     - slow_hot
     - 13.47
     - 11.11
     - 2.36
     - 57.1
   * - extracted
     - fast_cold
     - 13.93
     - 11.83
     - 2.10
     - 53.0

The capacitance falls at every step of every corner and view
(tests/test_varactor.py). The extraction adds about 5.4 fF, most of it the
bottom plates of CB1 and CB2 and bank A's gate tracks over its ring. With
Magic's wire resistance the extracted Q at 0 V is 53 to 57, against 59 to 63
from the project's former tracing of the cell, which held no resistance.

Gain
----

design/varactor_gain.txt, written by the same run, predicts the gain in the
highest band from the 11.7 GHz curve. The tank is 0.6 nH with 302.09 fF
besides the varactor, which is the plan's 310 fF at tt with the varactor at
0 V, held at every corner. The gain is the steepest 0.1 V step of the curve.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - view
     - corner
     - gain, MHz/V
     - steepest step, V
   * - schematic
     - tt
     - 105.0
     - +0.4 to +0.5
   * - schematic
     - slow_hot
     - 78.7
     - +0.3 to +0.4
   * - schematic
     - fast_cold
     - 141.8
     - +0.5 to +0.6
   * - extracted
     - tt
     - 93.8
     - +0.4 to +0.5
   * - extracted
     - slow_hot
     - 70.7
     - +0.3 to +0.4
   * - extracted
     - fast_cold
     - 126.7
     - +0.5 to +0.6

``make varactor-resonance`` (benches/varactor/resonance.py) checks this
prediction once with a second calculation. It places the schematic varactor
across a bench tank of 0.6 nH and 302.09 fF, finds the resonance at both
ends of each corner's steepest step as the peak of the differential
impedance, and compares the gain of the two resonances with the prediction.
They agree within 0.5 % at all three corners (doc/varactor_resonance.txt),
against a 10 % bound. Both use the same small-signal models, so this checks
the curve and the arithmetic, not the large-signal gain.

Voltages
--------

``make voltages`` runs benches/voltages/vco10g_varactor_low.cir
(VTUNEP 0.4 V, VTUNEN 1.0 V) and vco10g_varactor_high.cir (VTUNEP 1.0 V,
VTUNEN 0.4 V) at fast_cold with the tank nodes at 1.26 V plus and minus
0.694 V at 11.62 GHz, on the schematic and the extracted netlist. The
reports are doc/voltages/vco10g_varactor_*.txt.

.. list-table::
   :header-rows: 1
   :widths: 14 16 50 20

   * - end
     - netlist
     - worst of all pairs
     - result
   * - low
     - schematic
     - 1.5708 V, MB1 and MB2 VGS
     - PASS
   * - low
     - extracted
     - 1.5539 V, bank A VGB
     - PASS
   * - high
     - schematic
     - 0.9927 V, MB2 VGS
     - PASS
   * - high
     - extracted
     - 0.9704 V, bank B VGB
     - PASS

Every drain and source sits on its own body's net, so no junction is judged.

Limitations
-----------

* The curve and the gain are small-signal. The tank swing spreads bank A and
  bank B over a wider range of tuning voltage, which only the kvco bench on
  the core can measure.
* The rest of the tank is held at 302.09 fF at every corner. A corner that
  shrinks it raises the gain by about 1.5 times the fraction it removes.
* The varactor's range is 2.3 to 2.7 fF on the schematic. The plan's
  fine-plus-varactor span of 26 fF therefore rests almost wholly on the fine
  bank.
* signoff's LVS and Magic do not see bank A's isolated well, which the
  benches take from netlist/wells/ (row ovaltank:check:wells).
* The margins at the low end are 29 mV on bank B's gate and 46 mV on bank
  A's, for ideal sources at one swing.

Second size
-----------

vco10g_varactor_second is the varactor at its second drawn size, from the
[second.varactor] section of design/drawn.toml. Each bank has 4 fingers a
device in place of 2, which doubles the width of bank A to 2 um and of bank B
to 4 um per device. CB1 and CB2 grow to 9.9 um by 9.9 um, twice the area of
the first, so that bank B's coupling ratio stays near the first varactor's.
Bank B is its own cell, vco10g_varactor_b_second, and the well's junctions
are in netlist/wells/vco10g_varactor_second.spice. Both cells pass signoff's
drc, lvs and pex.

``make characterise`` gives these figures at tt and 8.5 GHz, beside those of
the first size from the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - cell, view
     - C at -0.6 V, fF
     - C at 0 V, fF
     - C at +0.6 V, fF
     - Q at 0 V
   * - first, schematic
     - 8.370
     - 7.911
     - 5.662
     - 48.6
   * - first, extracted
     - 13.721
     - 13.306
     - 11.246
     - 58.5
   * - second, schematic
     - 16.133
     - 15.210
     - 10.687
     - 69.8
   * - second, extracted
     - 23.885
     - 23.042
     - 18.869
     - 48.3

The second varactor's extracted range over the tuning voltage is 5.0 fF,
against 2.5 fF for the first.
