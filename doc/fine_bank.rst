Fine bank
=========

vco10g_fine is the 5-bit binary-weighted fine bank. Bit i holds 2^i units,
and a unit is two sg13_lv_pmos capacitors, one with its gate on P and one with
its gate on N. Source, drain and n-well of every capacitor of a bit are one
node, the bit's channel node CHi, which the bit's own inverter drives from
FINEi. The two capacitors of a unit are in series across the tank, so CHi sits
at a virtual ground for the differential signal. The cell draws every unit as
its own device, and the schematic repeats the instance, never with m.

A set bit (FINEi at VDD) pulls CHi down to the level LOW. The gates, at the
tank's common mode near VDD, then see about 0.8 V across the oxide and the
capacitors are in accumulation, so a set bit adds capacitance (DR3). A clear
bit (FINEi at 0 V) pulls CHi up to the level HIGH, where the capacitors are
near depletion.

.. list-table:: Ports
   :header-rows: 1
   :widths: 20 16 64

   * - port
     - direction
     - function
   * - P, N
     - inout
     - tank nodes, on TopMetal1 straps that leave the cell at its left side
   * - FINE0 ... FINE4
     - input
     - bits of FINE[4:0], 1.2 V logic, a set bit adds capacitance; the bus
       is spelled as five plain names, as the coarse unit's B is
   * - VDD, VSS
     - supply
     - 1.2 V and ground

Devices
-------

.. list-table:: Devices (sizes from design/drawn.toml, [fine_unit])
   :header-rows: 1
   :widths: 16 36 48

   * - device
     - size
     - function
   * - MPi_k, MNi_k
     - sg13_lv_pmos, 0.6 um / 0.7 um
     - capacitors of unit k of bit i, gate on P or N, the rest on CHi
   * - MUi
     - sg13_lv_pmos, 0.5 um / 0.13 um
     - pulls CHi to HIGH when FINEi is 0
   * - MDi
     - sg13_lv_nmos, 0.5 um / 0.13 um
     - pulls CHi to LOW when FINEi is set
   * - MH
     - sg13_lv_pmos, 0.4 um / 0.65 um, gate on VSS
     - upper leg, VDD to HIGH
   * - ML
     - sg13_lv_pmos, 0.4 um / 0.65 um, gate on VSS
     - middle leg, HIGH to LOW
   * - MG
     - sg13_lv_nmos, 2 um / 1 um, diode-connected
     - sets LOW

Channel levels
--------------

A set capacitor sees the tank peak minus LOW. At fast_cold in the highest
band the tank peaks near 1.954 V (1.26 V plus 0.694 V, the project's case
swing), so LOW must stay above 0.354 V there, and the channel side cannot be
0 V. The bank makes its two levels on chip from one stack shared by all bits,
with no bias pin. MH and ML are always-on PMOS legs in series from VDD, and
the diode-connected MG carries their current to VSS. LOW is the diode's
gate-source voltage. It stays near 0.4 V at the three sign-off corners, where
the slow corner is hot and the fast corner cold, so that threshold and
temperature largely cancel. At the crossings they add. LOW rises at slow and
cold and falls at fast and hot. At ss, -40 C and 1.14 V the bank's range
shrinks so far that adjacent coarse bands of a core of the drawn cells leave a
gap, which fails gap-free coverage. HIGH lies one leg's drop below VDD.

HIGH is kept below VDD because the second harmonic of the swing rides on the
channel node of a clear bit. In a first draft with the channel node at VDD, a
scratch run of the all-clear bench at fast_cold took the node 0.12 V above VDD,
which forward-biased the drain junction of the pull-up in its VDD well. About
0.2 V below VDD the capacitance curve is flatter. In the all-clear schematic
run of ``make voltages`` the MSB's channel node stays within 0.020 V of HIGH and
peaks at 1.040 V, 0.22 V below VDD (VDS and VGD of MU4 in
doc/voltages/vco10g_fine_all_clear-schematic.txt).

.. list-table:: Levels and supply current, schematic (make fine-ac, benches/fine/levels.cir)
   :header-rows: 1
   :widths: 16 12 14 16 14 14

   * - corner
     - VDD
     - HIGH
     - VDD - HIGH
     - LOW
     - current
   * - tt
     - 1.20 V
     - 0.985 V
     - 0.215 V
     - 0.416 V
     - 9.7 uA
   * - slow_hot
     - 1.14 V
     - 0.942 V
     - 0.198 V
     - 0.392 V
     - 6.4 uA
   * - fast_cold
     - 1.26 V
     - 1.018 V
     - 0.242 V
     - 0.419 V
     - 14.5 uA

The current flows whatever the code, because the capacitors draw no DC. At
fast_cold, LOW leaves 1.954 V - 0.419 V = 1.535 V across a set capacitor at
the peak, 65 mV inside the limit, and covers a tank peak up to 2.02 V.

Cost in capacitance step
------------------------

The levels keep the capacitors away from the ends of their C-V curve. One
capacitor alone at 10 GHz with its gate at VDD (benches/fine/device.cir,
make fine-ac) gives the unit step between LOW and HIGH and, for comparison,
between 0 V and VDD.

.. list-table:: Unit step, differential, one unit (two capacitors in series)
   :header-rows: 1
   :widths: 16 22 22 20

   * - corner
     - LOW to HIGH
     - 0 V to VDD
     - kept
   * - tt
     - 0.660 fF
     - 1.770 fF
     - 37 %
   * - slow_hot
     - 0.709 fF
     - 1.593 fF
     - 45 %
   * - fast_cold
     - 0.709 fF
     - 1.957 fF
     - 36 %

The unit is therefore about 2.7 times larger in gate area at tt than rail
levels would need. The same run gives the slope of a set unit against LOW,
-3.16 fF/V at tt, or about -98 fF/V with every bit set.

Capacitance and Q
-----------------

``make fine-ac`` runs a differential .ac at 10 GHz with the common mode at
VDD (benches/fine/ac.cir) on the schematic and on signoff's extracted netlist,
with every bit clear, each bit set alone and every bit set.

.. list-table:: Bank at 10 GHz (make fine-ac)
   :header-rows: 1
   :widths: 14 12 11 11 11 17 12 12

   * - netlist
     - corner
     - clear
     - set
     - LSB
     - step ratios, bit over bit below
     - Q clear
     - Q set
   * - schematic
     - tt
     - 23.77 fF
     - 44.22 fF
     - 0.660 fF
     - 2.000 each
     - 4933
     - 2652
   * - schematic
     - slow_hot
     - 24.26 fF
     - 46.24 fF
     - 0.709 fF
     - 2.000 each
     - 4833
     - 2536
   * - schematic
     - fast_cold
     - 23.87 fF
     - 45.85 fF
     - 0.709 fF
     - 2.000 each
     - 4911
     - 2557
   * - extracted
     - tt
     - 39.81 fF
     - 59.46 fF
     - 0.635 fF
     - 1.989 to 2.007
     - 215
     - 307
   * - extracted
     - slow_hot
     - 40.33 fF
     - 61.42 fF
     - 0.677 fF
     - 1.999 to 2.007
     - 210
     - 300
   * - extracted
     - fast_cold
     - 39.86 fF
     - 61.01 fF
     - 0.690 fF
     - 1.981 to 2.005
     - 230
     - 292

The LSB is 0.660 fF at tt in the schematic and 0.635 fF extracted, against the
plan's 0.65 to 0.7 fF; the sizing issue fixes the final value. The extracted
bank adds 16 fF of fixed capacitance. Summed over the pieces of each net, the
largest couplings are P to VSS 13.9 fF, N to VSS 10.0 fF, N to the channel
nodes 9.6 fF, P to the channel nodes 8.5 fF and P to N 7.4 fF. Most of it is
the Metal1 to Metal5 stacks, as long as each row, that carry the gate bars up
to the TopMetal1 straps. The schematic Q is that of the PSP model, which has no
n-well resistance for the accumulation charge, so only the extracted Q
includes wire resistance, and neither includes the well.

tests/test_fine.py compares the schematic LSB with the one-capacitor run at
tt, half the difference of its capacitance at LOW and at HIGH; the two agree
within 0.1 %.

Switching
---------

``benches/fine/run.py step`` sets and clears FINE4 with the other bits set and
P and N held at VDD, and times the MSB's channel node to within 5 mV of its
end value.

.. list-table:: MSB settling, schematic (benches/fine/step.cir)
   :header-rows: 1
   :widths: 16 14 14 18 18

   * - corner
     - set
     - clear
     - LOW rise
     - HIGH dip
   * - tt
     - 8.6 ns
     - 6.4 ns
     - 73 mV
     - 210 mV
   * - slow_hot
     - 14.1 ns
     - 9.4 ns
     - 74 mV
     - 199 mV
   * - fast_cold
     - 5.5 ns
     - 4.7 ns
     - 84 mV
     - 228 mV

The levels are weak, so the charge of the MSB's channel node moves LOW and
HIGH for every bit until the stack recovers. A bench that steps FINE has to
wait this long before it measures.

Voltages
--------

``make voltages`` runs benches/voltages/vco10g_fine_all_set.cir and
vco10g_fine_all_clear.cir on the schematic and on the extracted netlist, at
fast_cold with P and N at 1.26 V +/- 0.694 V, 11.62 GHz. The tables are
doc/voltages/vco10g_fine_*.txt.

.. list-table:: Least margin to the model card's 1.6 V (make voltages)
   :header-rows: 1
   :widths: 18 16 66

   * - netlist
     - bits
     - least margin
   * - schematic
     - all set
     - +0.164 V, VGS of MN0_0 (1.436 V)
   * - schematic
     - all clear
     - +0.340 V, VGB of MU0 (1.260 V)
   * - extracted
     - all set
     - +0.138 V, VGS of a capacitor of bit 0 (1.462 V)
   * - extracted
     - all clear
     - +0.340 V, VGB of the middle leg (1.260 V)

The channel node of a set bit rises with the tank's peaks, so the largest VGS
is below the 1.535 V of the static estimate. Every judged pair passes in all
four runs.

Layout
------

The bits stand side by side, bit 4 at the left, next to the side where P and
N leave the cell, and bit 0 at the right, followed by the level stack. Each
bit has one n-well, its channel node, with the P row above its well tie and
the N row below it; every diffusion strip runs onto the tie in Metal1. Wells of
different bits keep 2 um (NW.b1 is 1.8 um). The inverters lie under their bits
in one VDD well and one row of NMOS, with HIGH and LOW on Metal3 lines and the
FINE inputs on Metal2 at the bottom edge. The cell is drawn by
ovaltank/layout/fine.py.

Limitations
-----------

* The slope of -98 fF/V of a fully set bank against LOW turns the stack's
  noise into frequency noise. Through this slope the stack's own noise fails
  the specification's phase noise of -100 dBc/Hz at 1 MHz with every bit set,
  at tt, slow_hot and fast_cold. The phase-noise bench of the plan injects
  only tank noise, so it would not see this path.
* The levels settle in several nanoseconds after a code change (table above).
* The extracted fixed capacitance of 16 fF has not been reduced; narrower
  stacks under the straps are the place to start.
* The n-well resistance under the capacitors is in no netlist, so the Q of
  the bank is optimistic.
* Mismatch of the level stack was not run. The voltage runs use ideal sources
  at one swing and the 10 ns benches of the project. A 30 ns scratch run of
  the all-set schematic deck, not committed, gave a worst VGS of 1.4356 V from
  8 to 10 ns and 1.4374 V from 18 to 20 ns and from 28 to 30 ns.

Second size
-----------

vco10g_fine_second is the bank at its second drawn size, from the
[second.fine_unit] section of design/drawn.toml. Each PMOS capacitor is 1.0 um
wide in place of 0.6 um, 0.70 um2 of gate against 0.42 um2, for a larger LSB.
The drivers and the level stack are those of the first bank. The cell passes
signoff's drc, lvs and pex.

``make characterise`` gives these figures at tt and 8.5 GHz, beside those of
the first size from the same run. The LSB is the lsb state less the clear
state.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - cell, view
     - C clear, fF
     - C lsb, fF
     - C all, fF
     - LSB, fF
   * - first, schematic
     - 23.770
     - 24.429
     - 44.216
     - 0.659
   * - first, extracted
     - 40.003
     - 40.640
     - 59.753
     - 0.637
   * - second, schematic
     - 39.970
     - 41.044
     - 73.248
     - 1.074
   * - second, extracted
     - 53.466
     - 54.504
     - 85.639
     - 1.038
