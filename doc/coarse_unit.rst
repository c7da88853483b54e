Coarse unit
===========

vco10g_coarse_unit is one unit of the coarse bank. Two cap_cmim, C1 from P to
BP1 and C2 from N to BP2, are joined by the switch M0 between their bottom
plates. With B at VDD the switch is on, M1 and M2 hold the plates at VSS, and
the unit adds about half of one MIM across the tank. With B at 0 the switch is
off and the plates follow the tank swing through the MIM.

.. list-table:: Devices
   :header-rows: 1
   :widths: 12 30 58

   * - device
     - size (design/vco10g.toml)
     - function
   * - C1, C2
     - 5.8 um x 5.8 um
     - tank capacitors
   * - M0
     - sg13_lv_nmos, 8 x 3 um / 0.13 um
     - switch, gate on B
   * - M1, M2
     - sg13_lv_nmos, 1 um / 0.13 um
     - on-state pull-downs, gate on B
   * - M3, M4
     - sg13_lv_pmos, 0.15 um / 2.5 um
     - upper legs of the off-state divider, gate on B
   * - M5, M6
     - sg13_lv_nmos, 0.15 um / 10 um
     - lower legs of the off-state divider, gate on VDD

Off-state bias
--------------

An off plate swings by about 0.4 to 0.5 V around its bias at the fast_cold
tank swing. Held at VDD, as the unit first was, it peaked at 1.71 V and broke
the model card's 1.6 V on M0, M1 and M2, and forward-biased the pull-ups'
drain junctions. Each plate is now biased near VDD/2 by a divider of two
long, narrow devices. M3 (gate on B) pulls up, M5 (gate on VDD, always on)
pulls down, and both sit near the edge of saturation, so the rectified
currents of the swing nearly cancel. The bias is 0.634 V at tt, 0.640 V at
slow_hot and 0.653 V at fast_cold in a DC run of one divider alone. The
channel width of 0.15 um keeps the added off capacitance near 0.9 fF per unit
differential. The devices are drawn as dogbones by narrow_mos in
ovaltank/layout/primitives.py.

The cost is a static current of 3.4 uA per plate at fast_cold and 2.1 uA at
tt in the off state only, that is 6.8 uA per off unit at fast_cold, and 0.9 fF
of off capacitance. The bias depends on the current ratio of M3 and M5, and a
shift of 10 % in that ratio moves it by about 70 mV. No mismatch run was made.

Voltages
--------

``make coarse-unit-voltages`` drives P and N at 1.26 V +/- 0.694 V, 11.62 GHz,
at fast_cold (mos_ff, cap_bcs, res_bcs, -40 C, 1.26 V) for 60 ns and prints
the worst |V| of each terminal pair of each MOS over the last 20 ns, for the
schematic and the extracted netlist, with the bit on and off. The full output
is doc/coarse_unit_voltages.txt.

.. list-table:: Worst |V| over all pairs of all devices, and least junction reverse bias
   :header-rows: 1
   :widths: 22 14 28 36

   * - netlist
     - bit
     - worst |V|
     - least reverse bias, drain or source to body
   * - schematic
     - off
     - 1.260 V (M6 VGS)
     - 0.114 V (M3, plate peak against the NWell)
   * - schematic
     - on
     - 1.286 V (M6 VGD)
     - -0.026 V (plates at VSS, not judged)
   * - extracted
     - off
     - 1.266 V
     - 0.184 V
   * - extracted
     - on
     - 1.297 V
     - -0.037 V (plates at VSS, not judged)

In the schematic the off plate BP1 swings from 0.16 V to 1.15 V, so M0's VGD
is 1.146 V against 1.71 V before.

Capacitance and Q
-----------------

``make coarse-unit-ac`` runs a differential .ac at 8.5 GHz with the common
mode at VDD on both netlists at tt and slow_hot. Its table is
doc/coarse_unit_ac.txt.

.. list-table:: Unit at 8.5 GHz (make coarse-unit-ac)
   :header-rows: 1
   :widths: 16 14 12 12 10 10

   * - netlist
     - corner
     - C on
     - C off
     - ratio
     - Q on
   * - schematic
     - tt
     - 25.64 fF
     - 6.88 fF
     - 3.73
     - 27.5
   * - schematic
     - slow_hot
     - 28.10 fF
     - 6.99 fF
     - 4.02
     - 18.3
   * - extracted
     - tt
     - 26.48 fF
     - 10.11 fF
     - 2.62
     - 19.8
   * - extracted
     - slow_hot
     - 28.89 fF
     - 10.42 fF
     - 2.77
     - 14.2

The extracted unit does not reach the plan's ratio of 3.4 or its Q near 23.
The recorded attempts are below, each with the extracted figures at tt.

.. list-table:: Attempts
   :header-rows: 1
   :widths: 50 16 16 18

   * - layout
     - C off
     - ratio
     - Q on
   * - off-state divider added, plate gap 0.3 um
     - 10.61 fF
     - 2.51
     - 19.7
   * - plate gap 1.0 um
     - 10.20 fF
     - 2.60
     - 19.8
   * - plate gap 1.5 um (drawn now)
     - 10.11 fF
     - 2.62
     - 19.8

A plate gap of 2.0 um shorts VDD to VSS in the drawn cell and was not
measured. The extracted coupling of the drawn cell, summed over the pieces of
each net, is 3.03 fF from BP1 to BP2, 2.04 fF from B to BP2 and about 3 fF from
each plate to VSS. The switch's interleaved Metal1 strips, the BP2 Metal2 bar
beside the B line and the BP2 riser beside the BP1 bar are the places left to
redraw. The Q on is limited by the feed of the switch fingers through 0.16 um
Metal1, which was not redrawn.

Hand check
----------

tests/test_coarse_unit.py compares the on capacitance of the schematic .ac at
tt with two drawn MIMs in series at the kit's cap_typ figures, 1.5 fF/um2 and
0.04 fF/um of perimeter. The hand figure is 25.69 fF against 25.64 fF.
