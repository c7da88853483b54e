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
     - size (design/drawn.toml)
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
   * - M5 to M8, M9 to M12
     - sg13_lv_nmos, 0.15 um / 2.5 um, four in series per plate
     - lower legs of the off-state divider, gates on VDD

Off-state bias
--------------

An off plate swings by about 0.4 to 0.5 V around its bias at the fast_cold
tank swing. Held at VDD, as the unit first was, it peaked at 1.71 V and broke
the model card's 1.6 V on M0, M1 and M2, and forward-biased the pull-ups'
drain junctions. Each plate is now biased near VDD/2 by a divider of two
long, narrow devices. M3 (gate on B) pulls up, the stack M5 to M8 (gates on
VDD, always on) pulls down, and both sit near the edge of saturation, so the rectified
currents of the swing nearly cancel. The bias is 0.634 V at tt, 0.640 V at
slow_hot and 0.653 V at fast_cold in a DC run of one divider alone, with the
lower leg drawn then as one gate of 10 um. The lower leg is now four gates of
2.5 um in series. In the quasi-static device model a single long gate in its
linear region puts about half of its gate capacitance on the drain (cgd of
4.2 fF in an operating point at tt), and the stack keeps all but the first
gate's share off the plate. The stack lowered the schematic C off from 7.00 fF
to 6.38 fF at tt. The pull-ups are drawn as dogbones by narrow_mos and the
stacks by narrow_stack, both in ovaltank/layout/primitives.py.

The cost is a static current of 3.4 uA per plate at fast_cold and 2.1 uA at
tt in the off state only, that is 6.8 uA per off unit at fast_cold, and 0.9 fF
of off capacitance. The stack lowers the Q of an off unit to about 100 at tt
in the schematic, which costs the tank little against the on units' Q near 20.
The bias depends on the current ratio of M3 and the lower stack, and a
shift of 10 % in that ratio moves it by about 70 mV. No mismatch run was made.

Voltages
--------

``make voltages`` runs the project's voltage check on the unit alone
(benches/voltages/vco10g_coarse_unit_b0.cir and _bvdd.cir), schematic and
extracted. P and N are driven at 1.26 V +/- 0.694 V, 11.62 GHz, at fast_cold
(mos_ff, cap_bcs, res_bcs, -40 C, 1.26 V) for 60 ns, and the check judges
every limited terminal pair and every drain and source junction over the last
20 ns. The reports are doc/voltages/vco10g_coarse_unit_b0-*.txt and
doc/voltages/vco10g_coarse_unit_bvdd-*.txt.

.. list-table:: make voltages, coarse unit
   :header-rows: 1
   :widths: 14 16 30 40

   * - bit
     - netlist
     - worst \|V\|
     - least reverse bias, drain or source to body
   * - off
     - schematic
     - 1.2600 V (M3 VGS)
     - 0.1143 V (M3, plate peak against its NWell)
   * - off
     - extracted
     - 1.2657 V (M6 VGS)
     - 0.1854 V (M3)
   * - on
     - schematic
     - 1.2859 V (M0 VGD)
     - 1.2336 V judged; the plates dip 0.0259 V below VSS, not judged
   * - on
     - extracted
     - 1.2969 V (M3 VGS)
     - 1.2222 V judged; the plates dip 0.0368 V below VSS, not judged

In the off state BP1 now peaks at 1.1457 V on the schematic netlist and
1.0746 V extracted, against 1.71 V and 1.65 V with the plates held at VDD. In
the on state the plates sit at VSS through M1 and M2 and dip below it by the
switch's channel drop, so the bench exempts the junctions of the plates and
the divider nodes to VSS, taken by terminal as the MINUS of a cap_cmim and a
drain or source of an NMOS gated by VDD. The junctions of M3 and M4 on the
plates face VDD and stay judged.

Capacitance and Q
-----------------

``make coarse-unit-ac`` runs a differential .ac at 8.5 GHz with the common
mode at VDD on both netlists at tt and slow_hot. It drives P and N in
antiphase and takes the unit's differential admittance from the difference of
the two port currents, so that an unsymmetrical parasitic on the BP2 side
counts as much as one on the BP1 side. The bench first read the P current
alone, which gave 10.11 fF off and a ratio of 2.62 for the drawing that now
reads 10.37 fF and 2.55. Its table is doc/coarse_unit_ac.txt.

.. list-table:: Unit at 8.5 GHz (make coarse-unit-ac, drawn now)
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
     - 25.65 fF
     - 6.38 fF
     - 4.02
     - 27.7
   * - schematic
     - slow_hot
     - 28.11 fF
     - 6.53 fF
     - 4.30
     - 18.4
   * - extracted
     - tt
     - 26.48 fF
     - 10.03 fF
     - 2.64
     - 22.7
   * - extracted
     - slow_hot
     - 28.92 fF
     - 10.38 fF
     - 2.78
     - 15.9

The extracted unit does not reach the plan's ratio of 3.4, and its Q of 22.7
at tt is just short of 23.

Where the off capacitance and the on loss come from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the .ac bench run on copies of the extracted
netlist with one group of wiring capacitors removed or one net's wire
resistors shorted, at tt.

In the schematic the off capacitance is set by the switch. At the off bias
each of its terminals carries 9.3 fF of gate overlap and 4.4 fF of junction at
tt (operating point of the 24 um device), and its on resistance is 26.8 ohm,
so Ron times Coff is 0.37 ps. At ss and 125 C the same figures are 36.8 ohm
and 13.9 fF, that is 0.51 ps. These agree with the plan's 0.36 ps and 0.52 ps.

With every wiring capacitor removed, the extracted unit reads 7.41 fF off
against 7.00 fF for the schematic it was drawn from, so the drawn devices add
about 0.4 fF and the wiring the rest, about 3 fF of differential off
capacitance. A ratio of 3.4 at the present on capacitance needs C off below
7.8 fF, which leaves the wiring well under 1 fF. Each femtofarad from a plate
to an AC ground adds about 0.13 fF to C off, and each femtofarad between BP1
and BP2 about 0.42 fF. Before the redraw the largest terms were 2.90 fF from BP1
to BP2 (removing it lowered C off by 1.21 fF), about 3 fF from each plate to VSS
(0.32 fF each) and 2.16 fF from B to BP2 (0.20 fF).

The on loss is the switch's own Ron plus the feed. With every wire resistor of
BP1, BP2, VSS, B and VDD shorted the extracted Q is 28.1, the schematic's.
Before the redraw each switch strip reached its Metal2 through one Via1 of
9 ohm, which made 11 to 12 ohm per strip, and BP2 climbed to its plate through
a riser 1 um wide that the extraction gave 5.5 ohm.

Attempts
~~~~~~~~

Each attempt below was extracted with ``signoff extract`` and measured with
the differential bench. Every drawing listed passed drc and lvs in
``signoff run signoff/vco10g.toml --only drc,lvs,pex -j 2``.

.. list-table:: Extracted unit, tt and slow_hot
   :header-rows: 1
   :widths: 40 10 10 8 8 10 8 8

   * - layout
     - C on tt
     - C off tt
     - ratio tt
     - Q tt
     - C off slow_hot
     - ratio slow_hot
     - Q slow_hot
   * - plate gap 1.5 um, start of this work
     - 26.44 fF
     - 10.37 fF
     - 2.55
     - 19.1
     - 10.71 fF
     - 2.69
     - 13.9
   * - 1, three Via1 at the end of each switch strip
     - 26.47 fF
     - 10.61 fF
     - 2.49
     - 22.0
     - 10.96 fF
     - 2.64
     - 15.5
   * - 2a, BP1 bar off the source strips, BP2 bar ended at its riser, right
       bias devices straight into C2
     - 26.45 fF
     - 10.42 fF
     - 2.54
     - 20.6
     - 10.76 fF
     - 2.68
     - 14.8
   * - 2b, as 2a with the BP2 riser 2 um wide and reaching 2 um into C2
     - 26.47 fF
     - 10.47 fF
     - 2.53
     - 22.7
     - 10.82 fF
     - 2.67
     - 15.9
   * - 3, divider legs as four gates of 2.5 um in series (drawn now)
     - 26.48 fF
     - 10.03 fF
     - 2.64
     - 22.7
     - 10.38 fF
     - 2.78
     - 15.9

Attempt 1 cut the strip feed to about 6 ohm, but the longer landings first
put the BP1 bar over the source strips and raised BP1 to BP2 from 2.90 fF to
3.47 fF. Attempt 2 took the bar off the strips (3.16 fF) and cut B to BP2 from
2.18 fF to 1.37 fF by ending the BP2 bar at its riser. Attempt 3 is the only
change of the device capacitance.

The switch size was swept on the drawing of attempt 3 with the extraction.
Every point gives about the same product of (ratio - 1) and Q at tt, so the
switch size only trades one for the other.

.. list-table:: Switch and MIM sweep, extracted, tt
   :header-rows: 1
   :widths: 40 12 12 10 10

   * - sizes
     - C on
     - C off
     - ratio
     - Q on
   * - 6 x 3.5 um
     - 26.46 fF
     - 9.53 fF
     - 2.78
     - 20.3
   * - 8 x 3 um (drawn)
     - 26.48 fF
     - 10.03 fF
     - 2.64
     - 22.7
   * - 8 x 3.5 um
     - 26.49 fF
     - 10.78 fF
     - 2.46
     - 25.9
   * - 10 x 3 um
     - 26.50 fF
     - 11.04 fF
     - 2.40
     - 27.3
   * - MIM 6.5 um, 8 x 3 um
     - 33.06 fF
     - 10.94 fF
     - 3.02
     - 18.2

A larger MIM raises the ratio at the cost of Q and of the coarse step. A ratio
of 3.4 at this parasitic level needs a MIM near 7.5 um, with a Q near 15 and an
on capacitance near 40 fF, against the plan's step of about 17 fF. The MIM was
left at 5.8 um.

To reach both figures the product of (ratio - 1) and Q must reach 55 at tt.
The schematic gives 82, the extracted unit 38. The wiring left to redraw is
the BP1 to BP2 coupling of 3.2 fF, of which the interleaved strips of the
switch are a part that no routing removes, about 3 fF from each plate to VSS
along the long Metal3 risers from the bias devices at the foot of the cell,
and 1.65 fF from B to BP2. At slow_hot the schematic itself gives a Q of 18.4
at a ratio of 4.30, and 25 at a ratio of 3.4 if the MIM were made smaller. The
switch's Ron times Coff of 0.51 ps at ss and 125 C bounds Q at a ratio of 3.4
to about 30 before any other device or any wiring, so a Q near 23 at slow_hot
is out of reach with the present wiring.

Supplies at other cell widths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plate gap of 2.0 um, or MIMs of 6.5 um, shorted VDD to VSS. The VDD tie of
the lower divider leg runs up on Metal2 from the middle of its gate head, and
at those cell widths it landed on the upper leg's Metal2 column to VSS. The
tie now moves clear of the column, and the cell refuses by name a width where
no place on the head is clear. tests/test_layout.py checks the supplies apart
at MIMs of 5.8, 6.3, 6.5 and 7.0 um.

Hand check
----------

tests/test_coarse_unit.py compares the on capacitance of the schematic .ac at
tt with two drawn MIMs in series at the kit's cap_typ figures, 1.5 fF/um2 and
0.04 fF/um of perimeter. The hand figure is 25.69 fF against 25.65 fF.

Second size
-----------

vco10g_coarse_unit_second is the unit at its second drawn size, from the
[second.coarse_unit] section of design/drawn.toml. Each MIM is 7.0 um by
7.0 um (49 um2 against 33.64 um2) and the switch has 12 fingers of 3 um
(36 um against 24 um), so that the MIM area and the switch grow together and
the on/off ratio and Q stay near the first unit's. The cell passes signoff's
drc, lvs and pex.

``make characterise`` gives these figures at tt and 8.5 GHz, beside those of
the first size from the same run.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - cell, view
     - C on, fF
     - Q on
     - C off, fF
     - on/off ratio
   * - first, schematic
     - 25.645
     - 27.7
     - 6.377
     - 4.02
   * - first, extracted
     - 26.477
     - 22.7
     - 10.028
     - 2.64
   * - second, schematic
     - 37.243
     - 28.4
     - 8.937
     - 4.17
   * - second, extracted
     - 38.132
     - 21.7
     - 13.874
     - 2.75

Narrow variant
--------------

vco10g_coarse_unit_narrow is the unit with a narrower switch, from the
[narrow.coarse_unit] section of design/drawn.toml, whose keys replace the
first size's. It sets only switch_fingers = 4, so M0 is 4 x 3 um / 0.13 um
(12 um against 24 um) and the MIMs stay 5.8 um by 5.8 um. The cell has the
first unit's outline, 17 um by 17.5 um, and its ports. It gives the sizing a
second on/off ratio at the first MIM size, so that it can choose the switch
against its Q. Its bank is vco10g_coarse_narrow (doc/coarse_bank.rst).

``make coarse-unit-ac`` runs the same differential .ac on both units and
writes doc/coarse_unit_ac.txt and doc/coarse_unit_narrow_ac.txt. Its figures
at 8.5 GHz follow.

.. list-table:: First and narrow unit at 8.5 GHz (make coarse-unit-ac)
   :header-rows: 1
   :widths: 14 14 12 12 12 12 12

   * - unit
     - netlist
     - corner
     - C on
     - C off
     - ratio
     - Q on
   * - first
     - schematic
     - tt
     - 25.65 fF
     - 6.38 fF
     - 4.02
     - 27.7
   * - narrow
     - schematic
     - tt
     - 25.53 fF
     - 4.33 fF
     - 5.89
     - 14.1
   * - first
     - schematic
     - slow_hot
     - 28.11 fF
     - 6.53 fF
     - 4.30
     - 18.4
   * - narrow
     - schematic
     - slow_hot
     - 27.83 fF
     - 4.40 fF
     - 6.33
     - 9.4
   * - first
     - extracted
     - tt
     - 26.48 fF
     - 10.03 fF
     - 2.64
     - 22.7
   * - narrow
     - extracted
     - tt
     - 26.32 fF
     - 7.54 fF
     - 3.49
     - 12.5
   * - first
     - extracted
     - slow_hot
     - 28.92 fF
     - 10.38 fF
     - 2.78
     - 15.9
   * - narrow
     - extracted
     - slow_hot
     - 28.56 fF
     - 7.74 fF
     - 3.69
     - 8.6

The extracted narrow unit reaches the plan's on/off ratio of 3.4 at tt, with
3.49, at a Q of 12.5 at tt and 8.6 at slow_hot. Halving the switch lowers the
off capacitance at tt by 2.05 fF on the schematic and by 2.49 fF extracted,
where the wiring's share falls from 3.65 fF to 3.21 fF. The product of
(ratio - 1) and Q falls from 37 to 31 at tt, because the wiring's share of the
off capacitance grows from 36 % to 43 % as the switch shrinks.

The switch was swept before the drawn size was chosen. Each point was drawn
as vco10g_coarse_unit_narrow from a copy of design/drawn.toml with the keys
listed, written with ``ovaltank layout`` and ``ovaltank schematics``, extracted
with ``signoff extract`` and measured with the unit-cell bench of
ovaltank.characterise on the unit's on and off entries.

.. list-table:: Switch sweep, extracted, 8.5 GHz
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - switch
     - C off tt
     - ratio tt
     - Q tt
     - ratio slow_hot
     - Q slow_hot
   * - 8 x 3 um (first unit)
     - 10.03 fF
     - 2.64
     - 22.7
     - 2.78
     - 15.9
   * - 6 x 3 um
     - 8.87 fF
     - 2.98
     - 17.8
     - 3.15
     - 12.3
   * - 8 x 2 um
     - 8.88 fF
     - 2.97
     - 15.8
     - 3.14
     - 10.9
   * - 4 x 3.5 um
     - 8.07 fF
     - 3.27
     - 14.3
     - 3.46
     - 9.9
   * - 8 x 1.5 um
     - 8.39 fF
     - 3.13
     - 12.1
     - 3.31
     - 8.3
   * - 5 x 2.5 um
     - 7.75 fF
     - 3.40
     - 12.9
     - 3.59
     - 8.8
   * - 2 x 6 um
     - 7.74 fF
     - 3.40
     - 12.4
     - 3.59
     - 8.7
   * - 3 x 4 um
     - 7.65 fF
     - 3.44
     - 12.5
     - 3.64
     - 8.6
   * - 4 x 3 um (drawn)
     - 7.54 fF
     - 3.49
     - 12.5
     - 3.69
     - 8.6

Narrower fingers keep the eight interleaved strips and their coupling between
BP1 and BP2, so 8 x 1.5 um gives less ratio than 4 x 3 um at the same width.
Four fingers of 3 um are the widest switch that clears 3.4 at tt with a
margin, and they change only one key of the first size.

The unit-cell bench on the drawn unit gives, at fast_cold, 23.90 fF on and
7.37 fF off extracted (ratio 3.24, Q 16.0), and 23.08 fF and 4.32 fF on the
schematic.

The cell passes signoff's drc, lvs with 15 devices and 5 ports, and pex, with
22.7 fF of wiring against 24.9 fF for the first unit.

``make voltages`` runs the voltage check on the narrow unit with the unit's
own decks, benches/voltages/vco10g_coarse_unit_narrow_b0.cir and _bvdd.cir,
at the fast_cold case swing, and keeps the reports in doc/voltages/.

.. list-table:: make voltages, narrow unit, judged from 40 ns
   :header-rows: 1
   :widths: 10 14 38 38

   * - bit
     - netlist
     - least margin to 1.6 V
     - least reverse bias, judged
   * - off
     - schematic
     - +0.3400 V (M3 VGS)
     - +0.0507 V (M3)
   * - off
     - extracted
     - +0.3388 V (a pull-up VGS)
     - +0.0957 V (a divider node)
   * - on
     - schematic
     - +0.2890 V (M0 VGD)
     - +1.2071 V, the plates dip 0.0510 V below VSS, not judged
   * - on
     - extracted
     - +0.2806 V (a pull-up VGS)
     - +1.1983 V, the plates dip 0.0592 V below VSS, not judged

No device is past its limit and no judged junction is forward-biased. In the
off state BP1 peaks at 1.2093 V on the schematic netlist and 1.1422 V
extracted, against 1.1525 V and 1.0735 V in the first unit's reports, because
the smaller switch holds less of the plate's swing. The least judged reverse
bias on the schematic netlist falls from 0.0954 V to 0.0507 V, on M3's drain
at the plate's peak.
