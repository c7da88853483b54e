vco10g_spiral
=============

vco10g_spiral is the tank inductor of vco10g, a symmetric, centre-tapped
octagonal spiral of two turns on TopMetal2. The kit's KLayout LVS deck
recognises it as one inductor3 device with the sizes w, s, d and nr_r. It is
drawn by ``ovaltank.layout.spiral`` from the [spiral] section of
design/drawn.toml, and ``ovaltank spiral`` writes its SPICE model and its own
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

The corners of each octagon lie on the 5 nm grid. Where the turns face each
other, the outer turn's inner corners round outwards and the inner turn's outer
corners inwards, so that the space across the diagonal flats never falls below
the drawn spacing. Rounded to the nearest grid point they came up to 4 nm
closer, and the kit's deck failed TM2.b at the least spacing of 2 um, the
chosen spiral (w 12 um, d 110 um) among them. Where the crossing's end reaches
past the inner turn's top flat, which happens for wide tracks, it is cut back
to the inner turn's outline. The drawn spiral of design/drawn.toml is
unchanged by both, shape for shape.

Of the 1053 two-turn spirals in the ranges of design/sizing.toml that the
inductance expression admits, the layout draws 732 and refuses the other 321
because their crossing does not fit inside. ``signoff run --only drc`` passed
on 15 of the drawn ones, the least and the largest drawable diameter at each
end of the width and spacing ranges and three in between, each through a
configuration that includes signoff/vco10g.limits.toml and names that
spiral's GDS as vco10g_spiral. tests/test_layout.py checks
the width and space rules of both top metals on the spirals at the ends of the
ranges, draws the far spiral of tests/cases/em_spiral_far.toml and refuses the
spiral of tests/cases/layout_spiral_wide_small_inside.toml by name.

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
  correction fitted to the EM solve below, and split equally between the
  halves. Its temperature coefficients tc1 and tc2 pass exactly through the extracted resistance at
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
R at 10 GHz and 27 C                     2.502 ohm
Q_L at 10 GHz and 27 C                   14.77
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

The second simulation of L and Q, a 3D EM solve of the drawn spiral, is
described below.

Second simulation of the spiral
-------------------------------

``ovaltank em`` (``make em-drawn``) solves the drawn spiral in 3D with the
finite-element solver Palace on a mesh made by gmsh, and writes
design/spiral_em_drawn.csv. It extrudes the TopMetal2, TopVia2 and TopMetal1 shapes
of build/gds/vco10g_spiral.gds into the back end of the kit's typical ITF
file, libs.tech/parasitics/itf/sg13g2_typ.itf, where TopMetal1 starts 6.83 um
and TopMetal2 11.63 um above the substrate. The dielectrics up to the top of
TopMetal2 are merged into one layer with their series permittivity of 4.16,
and the passivation above TopMetal2 is left out. The substrate is that of
Fig. 1.1.2 of the SG13G2 Process Specification Rev. 1.2, 3.75 um of epitaxial
silicon at 20 ohm cm over 750 um of bulk at 50 ohm cm. The metal is meshed as
a volume with the conductivity 1 / (R_sheet t) of ``ovaltank.resistance``,
3.03e7 S/m for TopMetal2 and 2.78e7 S/m for TopMetal1, and each of the 64
TopVia2 cuts carries 1.1 ohm. A first-order absorbing boundary closes the
domain 200 um beyond the cell and 300 um above the metal.

A 50 ohm lumped port spans the 14 um gap between the LA and LB pins, where the
TopMetal1 leads end, and LC floats. The impedance comes from the port's S11
as Z = 50 (1 + S11) / (1 - S11), with L = Im Z / w, R = Re Z and
Q = Im Z / Re Z. Palace runs second-order elements on 2 MPI ranks.

==========  ===========  ===========  ===========  ===========  ===========
frequency   L, h2        L, h1.5      R, h2        R, h1.5      Q, h1.5
==========  ===========  ===========  ===========  ===========  ===========
1 GHz       571.82 pH    572.02 pH    1.4017 ohm   1.4032 ohm   2.56
8.5 GHz     556.25 pH    556.96 pH    2.3497 ohm   2.3157 ohm   12.85
10 GHz      557.81 pH    558.62 pH    2.5453 ohm   2.5034 ohm   14.02
11.7 GHz    560.67 pH    561.59 pH    2.7758 ohm   2.7256 ohm   15.15
==========  ===========  ===========  ===========  ===========  ===========

The run spiral_h2 meshes the metal at 2 um with 110086 tetrahedra, and
Palace took 529 s and 6.89 GB for it. The run spiral_h1.5 meshes it at 1.5 um
with 154882 tetrahedra, and Palace took 937 s and 9.73 GB. Between them L
moves by 0.16 % at most and R by 1.84 % at most, inside the 1 % and 3 % that
``ovaltank em`` requires. R falls by 1.7 % at 10 GHz from the coarser to the
finer mesh, so the finer figure may still lie a little above the converged
one.

The comparison takes the EM figures of spiral_h1.5. The closed-form L and the
extracted R with the project's skin correction are those of ``make spiral``
(``ovaltank.resistance.extract_resistance`` between the LA and LB pins), and
the model's impedance is an ngspice .ac run of netlist/inductor3.spice with
LA driven, LB grounded and LC open.

=================================  ====================  =================  ==========
figure                             design                EM, spiral_h1.5    design/EM
=================================  ====================  =================  ==========
L at 1 GHz, closed form            588.12 pH             572.02 pH          +2.8 %
R at 1 GHz, extracted              1.588 ohm             1.403 ohm          +13 %
R at 8.5 GHz, extracted            2.388 ohm             2.316 ohm          +3.1 %
R at 10 GHz, extracted             2.502 ohm             2.503 ohm          0.0 %
R at 11.7 GHz, extracted           2.627 ohm             2.726 ohm          -3.6 %
Z at 10 GHz, inductor3 .ac         2.502 + j36.95 ohm    2.503 + j35.10
Q at 10 GHz, inductor3 .ac         14.77                 14.02              +5.4 %
=================================  ====================  =================  ==========

The L at the pins agrees within 3 %, but the EM figure holds the leads from
the pins to the inner turn, which the closed form leaves out. Two parallel
leads 39.4 um long at a 22 um pitch give about 28 pH by hand, so the turns
alone come to about 544 pH in the EM run, 7.5 % below the closed form. The
model's Q lies 5.4 % above the EM's mostly through this difference in L.

Skin correction
---------------

The DC extraction of the drawn spiral is 1.249 ohm, of which 0.743 ohm lies
in TopMetal2, 0.224 ohm in TopMetal1 and 0.275 ohm in the TopVia2 cuts. The
skin correction first used, the one-sided effective-thickness form (3.41 for
TopMetal2 at 10 GHz), put the extracted R 31 to 37 % above the EM from 8.5 to
11.7 GHz and the model's Q at 10 GHz 22 % below it, 10.98 against 14.02. The
form with current on both faces of the track, F = (t/2delta) /
(1 - exp(-t/2delta)), read 14 % below the EM at 10 GHz. The EM lies between
the two because the current also crowds towards the track edges and the
neighbouring turn.

``ovaltank.resistance.skin_factor`` therefore takes R_ac/R_dc = 1 + k (F - 1)
with k = 1.39 on TopMetal1 and TopMetal2, the value at which the extracted R
of the drawn spiral equals the EM's at 10 GHz. It then lies within 4 % of the
EM from 8.5 to 11.7 GHz and 13 % above it at 1 GHz, which the tank does not
use. The thin metals were not solved and keep k = 1.

The capacitance between LA and LB, about 10 fF in the extracted netlist,
raises the apparent R of the EM run by about 4 % at 10 GHz by estimate, and
the extracted netlist carries that capacitance too, so the fitted k is that
much pessimistic there. The substrate adds little. A diagnostic run without
silicon conductivity, spiral_lossless_h2 (``ovaltank em --lossless-substrate
--sizes 2``), gives 2.531 ohm at 10 GHz against 2.545 ohm in spiral_h2.

Neither run is part of CI. ``make em-drawn`` takes about 25 minutes and up to
10 GB on 2 cores, and tests/test_em.py holds the committed table converged and
the closed form and the model within their bounds of it.

Solved spirals and the sizing
-----------------------------

The sizing's closed forms describe the drawn spiral well and other spirals
less so. ``ovaltank em`` therefore solves three spirals in the way described
above, each drawn from its own design file into its own table: the drawn
spiral, the chosen spiral of design/vco10g.toml and one at the far end of the
sizing's ranges, with the widest track and the largest diameter. The second
line of each table names the solved spiral's sizes and its design file, and
``ovaltank em`` refuses a GDS that is not that design's spiral.

========  ===================  ==============================  ==========  ===========================  ===============  ===============
spiral    sizes                design file                     run         table                        coarser mesh     finer mesh
========  ===================  ==============================  ==========  ===========================  ===============  ===============
drawn     w 8, s 3, d 110 um   design/drawn.toml               make        design/spiral_em_drawn.csv   2 um, 529 s,     1.5 um, 937 s,
                                                               em-drawn                                 6.89 GB          9.73 GB
chosen    w 12, s 2, d 110 um  design/vco10g.toml, attempt 1   make em     design/spiral_em.csv         2 um, 963 s,     1.5 um, 1300 s,
                                                                                                        8.35 GB          12.15 GB
far       w 20, s 2, d 200 um  tests/cases/em_spiral_far.toml  make        design/spiral_em_far.csv     3 um, 1506 s,    2.5 um, 1967 s,
                                                               em-far                                   10.82 GB         14.95 GB
========  ===================  ==============================  ==========  ===========================  ===============  ===============

The times and memory are Palace's, on 2 MPI ranks, on a machine shared with
other jobs. The far spiral holds over four times the drawn one's metal, so it
is meshed at 3 and 2.5 um instead of 2 and 1.5 um. By the growth of its mesh
from 3 to 2.5 um, a run at 2 um would need about 22 GB of the machine's 24 GB.
Between the two meshes of each spiral, L moves by 0.16 % at most and R by
1.97 % at most, inside the 1 % and 3 % that ``ovaltank em`` requires. R falls
from the coarser to the finer mesh in every run, so each finer figure may
still lie a little above the converged one, and the far spiral's meshes are
the coarsest.

The figures below are those at 10 GHz and 27 C on the finer mesh. The
closed-form L is the current-sheet expression of ``ovaltank.spiral.Spiral``,
which the sizing takes. The scaled R is the one that the sizing took before,
the drawn spiral's EM R times the spiral's squares over the drawn spiral's
75.39, where the squares are the track length over the width. The ratios are
the closed form's figure over the EM's, and the EM R per square is the EM R
over the squares.

========  ==========  ==========  ==========  ==========  ==========  ==========  ===============
spiral    L, closed   L, EM       L ratio     R, scaled   R, EM       R ratio     EM R per square
========  ==========  ==========  ==========  ==========  ==========  ==========  ===============
drawn     588.12 pH   558.62 pH   1.053       2.503 ohm   2.503 ohm   1.000       33.2 mohm
chosen    456.19 pH   437.49 pH   1.043       1.541 ohm   1.974 ohm   0.780       42.6 mohm
far       920.70 pH   942.32 pH   0.977       1.739 ohm   2.938 ohm   0.592       56.1 mohm
========  ==========  ==========  ==========  ==========  ==========  ==========  ===============

The closed-form L lies within 6 % of the EM for all three. It reads 5.3 % and
4.3 % high on the two small spirals and 2.3 % low on the far one, where the
spiral's own capacitance lifts the L seen at the port by about 11 % at 10 GHz
by the estimate below. The scaled R does not carry from the drawn spiral to
the others. It reads 22 % below the EM for the chosen
spiral and 41 % below it for the far one, because the EM R per square rises
with the track width and the diameter.

Part of the far spiral's rise is that capacitance. With the 26.4 fF that the
sizing draws between LA and LB for it, the R at the port is about
1 / (1 - w^2 L C)^2 times the series R, 1.23 at 10 GHz by estimate, against
1.04 for the drawn and the chosen spiral. The sizing adds the same capacitance to the tank,
so its R for wide, large spirals holds that lift once more than the tank does.

A candidate's R
---------------

``ovaltank size`` reads the three tables, design/spiral_em.csv (``--em``),
design/spiral_em_drawn.csv (``--em-drawn``) and design/spiral_em_far.csv
(``--em-far``), each at its finer mesh, with the sizes on its spiral line. A
candidate's series resistance is its squares times the EM R per square, times
the temperature factor of TopMetal2. The R per square is linear in the track
width between the two solved spirals on either side of the candidate's width,
8 and 12 um or 12 and 20 um, and is held at the drawn or the far spiral's
figure beyond them. At each solved spiral's own width it is that spiral's
figure, so each solved spiral gets its EM R back. Each table's R is linear in
frequency between its frequencies and goes with the square root of frequency
beyond them. The EM L of a candidate is the closed form times the ratio of the
EM L to the closed form, interpolated in width in the same way.

Width is the one axis on which the solves have a point in the middle. The
diameter and the spacing are not interpolated, so a candidate wider than
12 um takes a share of the far spiral's larger diameter and capacitance with
it, and a narrow candidate of large diameter takes the figures of a small
spiral. A table without its spiral line, two tables of one width and a solved
spiral whose leads differ from the candidates' each fail by name.

design/vco10g.toml and doc/sizing.rst are written by the sizing with the EM R
of the three tables. With it the sizing chooses a spiral 15 um wide and 130 um
across, where the spiral of attempt 1 in design/spiral_em.csv is 12 um wide
and 110 um across. The solve of the chosen spiral at a 2.5 um mesh gave an L
of a quarter of its closed form, for a reason not found yet, so the table
keeps the spiral of attempt 1, and the chosen spiral takes its R per square
and its EM L on the line between the 12 and 20 um solves. The row
ovaltank:model:spiral_em_chosen of signoff/pending holds that run's figures.
