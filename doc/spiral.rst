vco10g_spiral
=============

vco10g_spiral is the tank inductor of vco10g, a symmetric, centre-tapped
octagonal spiral of two turns on TopMetal2. The kit's KLayout LVS deck
recognises it as one inductor3 device with the sizes w, s, d and nr_r. It is
drawn by ``ovaltank.layout.spiral`` from the [spiral] section of
design/vco10g.toml, and ``ovaltank spiral`` writes its SPICE model and its own
extracted netlist from the drawn layout.

Drawing
-------

Both turns are regular octagons, measured across flats. The ports LA and LB
leave the inner turn at the bottom on TopMetal1 and pass under the outer
turn. The centre tap LC leaves the middle of the outer turn's bottom flat on
TopMetal2. The turns cross at the top, the outer left half to the inner right
half on TopMetal2 and the outer right half to the inner left half on a
TopMetal1 underpass. TopVia2 cuts sit only where a TopMetal1 landing overlaps
a turn, never under the crossing.

The IND marker is an octagon whose flats lie one lead length outside the outer
turn, and the device pins (IND pin and text layers) sit on its bottom flat.
The marker also carries the pwell block, the no-fill layers of every metal,
Activ and GatPoly, and the text inductor3 that the deck reads. A ptap ring on
VSS, 0.36 um wide and 2 um outside the marker, ties the substrate terminal.
The leads run on through the ring to the cell's ports at its bottom edge.

The layout draws two turns only and refuses any other count by name, as it
refuses a spiral whose inner diameter leaves no room for the crossing or the
port leads.

Ports
-----

=====  ==========  ==============================================
port   layer       function
=====  ==========  ==============================================
LA     TopMetal1   tank node, to OUTP
LB     TopMetal1   tank node, to OUTN
LC     TopMetal2   centre tap, to VDD
VSS    Metal1      substrate ring
=====  ==========  ==============================================

Sizes
-----

=================  =========  =============================================
key                value      meaning
=================  =========  =============================================
turns              2          nr_r of the device
width              8.0 um     w, the track width
spacing            3.0 um     s, between the turns
outer_diameter     110.0 um   across the flats of the outer turn
lead_length        20.0 um    from the outer turn to the marker's flat
=================  =========  =============================================

The inner diameter d is 72 um. The kit's deck extracted w = 7.997 um,
s = 3 um, d = 72.012 um and nr_r = 2 from the drawn cell, inside the deck's
5 % tolerance.

Model
-----

The model is the subcircuit inductor3 with ports LA LC LB B in
netlist/inductor3.spice, which signoff includes through spice.include. Each
half is a series inductance and resistance, and K1 couples the halves.

* The total inductance between LA and LB is the current-sheet expression of
  Simple Accurate Expressions for Planar Spiral Inductances (Mohan, Hershenson,
  Boyd and Lee), evaluated by ``ovaltank.spiral``. The leads are not counted.
* The coupling factor between the halves is M / sqrt(L1 L2) from a Neumann
  sum over the drawn centrelines. A track's own term takes the geometric mean
  distance of its cross section, 0.2235 (w + t), as the least distance. The
  half inductance is then L / (2 (1 + k)), so the halves add up to the
  expression's L exactly.
* The resistance between LA and LB is extracted from the drawn TopMetal2,
  TopVia2 and TopMetal1 by ``ovaltank.resistance`` at 10 GHz, with its skin
  correction, and split equally between the halves. Its temperature
  coefficients tc1 and tc2 pass exactly through the extracted resistance at
  -40, 27 and 125 C. The resistance is that of 10 GHz at every frequency of a
  simulation.

The model holds no capacitance and no substrate loss. The capacitance of the
drawn metal is in the extracted netlist instead, because signoff requires that
netlist to hold at least half of the wiring capacitance that Magic finds, and
a model holding the same capacitance would count it twice. The substrate's
resistance under the spiral is not modelled, so the model's Q is that of the
metal alone.

Extracted netlist
-----------------

``ovaltank spiral`` writes build/spiral/vco10g_spiral.spice, which the
[[cell]] entry of vco10g_spiral names as its extracted netlist. It holds the
inductor3 instance with the drawn sizes and four capacitors.

* The capacitance of TopMetal2 and TopMetal1 to the substrate, by area and
  perimeter, is split as one pi section per half, a quarter at LA and at LB
  and a half at LC. TopMetal1 under TopMetal2 is shielded and not counted, nor
  is the fringe of TopMetal2 edges that face another turn within 10 um.
* The capacitance between the windings, TopMetal2 over TopMetal1 away from the
  vias and the TopMetal2 sidewalls facing each other, joins points that differ
  by about half of the port voltage in differential drive. It is carried as a
  quarter of its value between LA and LB.

The figures per um^2 and per um are the nominal section of the kit's Magic
extraction file, libs.tech/magic/ihp-sg13g2-extract.tech.

Figures
-------

These are the figures printed by ``make spiral`` for the committed design.

=======================================  ===============
figure                                   value
=======================================  ===============
L, current-sheet expression              588.12 pH
L, modified Wheeler expression           591.08 pH
coupling factor k                        0.499
R at 10 GHz and 27 C                     3.342 ohm
Q_L at 10 GHz and 27 C                   11.06
substrate capacitance                    40.20 fF
capacitance between windings             18.72 fF
=======================================  ===============

``signoff run signoff/vco10g.toml`` passes drc, lvs and pex for the cell. Its
pex item reports 44.9 fF of wiring in the extracted netlist, and Magic finds
21.25 fF in the same layout.

Checks
------

tests/test_inductor.py holds the model's own checks.

* An ngspice .ac run of the model alone, LA driven, LB grounded and LC open,
  recovers the expression's L and the extracted Q at 10 GHz within 2 %.
* The filament sum of the whole spiral lies within 15 % of the expression,
  and a straight 100 um filament agrees with its hand value within 3 %.
* The substrate and sidewall capacitance of simple bars agree with hand
  calculations.
* A missing or garbled layout, a layout without TopMetal1 and a negative
  frequency each fail by name.

The second simulation of L and Q, a 3D EM solve of the drawn spiral, is not
built yet and stands in signoff/pending.
