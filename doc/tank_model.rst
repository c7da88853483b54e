Tank model
==========

The tank model predicts the resonance and the quality factor of the vco10g
tank from its inductor, its capacitor groups and the feed resistance between
each of them and the cross-coupled pair. It is evaluated before layout with
planned feed resistances and after layout with extracted ones. The module is
``ovaltank.tank``. The figures of merit used by the phase-noise bench are in
``ovaltank.fom``.

The equations are those of A 17.6-to-24.3 GHz -193.3-dB FoM_T LC-VCO for
60-GHz Wireless Applications, section 3, with one change to the tank sum that
is explained below.

Equations
---------

For an angular frequency w, the equivalent quality factors of the inductor
and of capacitor group k are equations (1) and (2) of the paper, implemented
exactly.

.. code-block:: text

   Q_eqL   = wL / (wL/Q_L + R_pL)                          (1)
   Q_eqC,k = 1 / (w C_k (1/(w C_k Q_C,k) + R_pC,k))        (2)

The model predicts the tank Q from the capacitance-weighted sum, where C is
the total capacitance.

.. code-block:: text

   1/Q_tank = 1/Q_eqL + sum over k of (C_k/C) / Q_eqC,k

Equation (3) as printed in the paper is kept beside it under the name
``q_tank_printed`` for the floorplan study.

.. code-block:: text

   1/Q_tank_printed = 1/Q_eqL + sum over k of 1/Q_eqC,k    (3)

The resonance is ``f0 = 1 / (2 pi sqrt(L C))`` with C the sum of the C_k at the
corner. ``Tank.evaluate`` takes the frequency of the equivalent Q values to be
f0 unless a frequency is given.

Units
-----

Every quantity is differential, that is, seen between the two tank nodes.

============================  =====  ==============================================
quantity                      unit   note
============================  =====  ==============================================
inductance L                  H      between the spiral ports
capacitance C_k               F      a capacitor C from each node to ground is C/2
feed resistance R_pL, R_pC,k  ohm    both lines of the feed loop together
switch or series resistance   ohm    in series with C_k or L
frequency                     Hz
temperature                   deg C
============================  =====  ==============================================

Inputs
------

An ``Inductor`` and a tuple of ``CapacitorGroup`` make a ``Tank``.

=================  ==================  ============================================
part               field               meaning
=================  ==================  ============================================
Inductor           inductance          L
Inductor           q                   Q_L, or else series_resistance
Inductor           series_resistance   gives Q_L = wL/R at the evaluated frequency
Inductor           feed                layer to ohm at 27 C, the parts of R_pL
CapacitorGroup     name                unique within the tank
CapacitorGroup     capacitance         C_k at the typical corner, parasitics included
CapacitorGroup     q                   Q_C,k, or else switch_resistance
CapacitorGroup     switch_resistance   gives Q_C,k = 1/(w C_k R) at the evaluated frequency
CapacitorGroup     feed                layer to ohm at 27 C, the parts of R_pC,k
CapacitorGroup     mim                 the group follows the corner's MIM factor
=================  ==================  ============================================

A feed is a mapping from kit layer names (``Metal1`` to ``Metal5``,
``TopMetal1``, ``TopMetal2``, ``Cont``, ``Via1`` to ``Via4``, ``TopVia1``,
``TopVia2``) to the resistance of that layer's share of the path. An empty
mapping places the part at the pair, as for the pair's own capacitance and the
output load.

The tank inductor of a drawn spiral comes from ``spiral_inductor``. It takes L
from ``ovaltank.spiral.Spiral`` and the series resistance from
``ovaltank.resistance.Extraction`` at the evaluated frequency and temperature,
so Q_L = wL/R follows the skin effect and the metal's temperature coefficient.
Such a Q_L holds only at that frequency and temperature. The skin effect's
form is described below.

A value given as Q is used at every frequency. A value given as a resistance
gives a Q that follows the frequency and, for a group, the corner's
capacitance.

Results
-------

``Tank.evaluate(frequency, cap_corner, res_corner, temperature)`` returns a
``TankResult``.

========================  ===================================================
field                     meaning
========================  ===================================================
frequency                 frequency of the Q values, Hz
resonance                 f0, Hz
capacitance               C at the corner, F
capacitances              C_k at the corner by group, F
inductor_feed_resistance  R_pL at the corner and temperature, ohm
feed_resistances          R_pC,k by group, ohm
q_inductor                Q_eqL
q_groups                  Q_eqC,k by group
q_tank                    weighted sum, the prediction
q_tank_printed            equation (3) as printed
========================  ===================================================

Weighted and printed sums
-------------------------

Parallel groups add conductance. Group k loses ``w C_k / Q_eqC,k``, and the
tank Q is the stored susceptance ``w C`` over the total loss, so each group's
term enters in proportion to its share of the capacitance. At resonance the
inductor's term is ``1/Q_eqL`` unweighted. For one group the two sums are the
same. For several they are not. Two 100 fF groups of Q 50 in parallel have
Q 50, and the printed sum gives 25. Over the many groups of a tuning code the
printed sum predicts a tank Q several times too low, which is finding DR1 of
the design review.

The weighted sum leaves the tank Q unchanged when a group is split into
parts whose switch and feed resistances scale inversely with their share,
and it does not depend on the order of the groups.

Corner factors
--------------

The kit's figures are gathered in ``ovaltank.kit``, each with the title and
section of its source. The kit's corners were read from the ngspice model
library of ihp-sg13g2,
``libs.tech/ngspice/models/cornerCAP.lib`` (sections cap_typ, cap_wcs,
cap_bcs) and ``libs.tech/ngspice/models/cornerRES.lib`` (sections res_typ,
res_wcs, res_bcs). ``CORNER_FACTORS`` holds them as ratios to typ.

=======================  ==========  ===  =====  =====  ============================
factor                   parameter   typ  wcs    bcs    applied by the model to
=======================  ==========  ===  =====  =====  ============================
mim                      cap_carea   1    1.1    0.9    C_k of groups marked mim
parasitic_capacitance    cap_cpara   1    1.1    0.9    nothing
feed                     res_rpara   1    1      1      every feed resistance
rsil                     rsh_rsil    1    1.14   0.86   nothing
rppd                     rsh_rppd    1    1.1    0.9    nothing
rhigh                    rsh_rhigh   1    1.25   0.75   nothing
=======================  ==========  ===  =====  =====  ============================

cap_carea is the area capacitance of ``cmim_core``, the capacitor inside
``cap_cmim``. res_rpara multiplies ``Rparasitic``, the kit's model of extracted
interconnect, and is 1 at every corner, so feed resistances have no corner
spread. The minimum and maximum metal sheet resistances of SG13G2 Process
Specification Rev. 1.2, section 2.13, are not applied. The poly resistor
factors are listed for other parts of the project.

The MIM factor acts on the area term only. The perimeter term of cmim_core
(CJSW, 40 aF/um) has no corner. The model scales the whole C_k, which for a
5.8 um square unit gives 1.1 where the kit gives 1.098. The model does not
apply cap_cpara, because a group's C_k does not separate its parasitic part.

``tests/test_tank.py`` reads both corner files under ``$PDK_ROOT`` and fails
where the table differs from them.

Temperature
-----------

A feed resistance given at 27 C becomes, for each layer,
``R(T) = R(27 C) (1 + tc1 (T - 27) + tc2 (T - 27)^2)``, times the corner's
feed factor. The coefficients are the sheet-resistance temperature
coefficients of SG13G2 Process Specification Rev. 1.2, section 2.13,
measured from -40 to 125 C.

============================  ==========  ===
layer                         tc1 (1/K)   tc2
============================  ==========  ===
Metal1                        3.4e-3      0
Metal2 to Metal5              3.5e-3      0
TopMetal1                     3.7e-3      0
TopMetal2                     3.8e-3      0
Cont, Via1 to Via4, TopVias   0           0
============================  ==========  ===

The specification gives no tc2 for any metal and no coefficient for contacts
and vias, so none is taken for them. Its reference temperature is 300 K. The
model uses 27 C, the simulator's nominal temperature, which is 0.15 K away.
At 125 C a Metal1 feed is 1.333 times its value at 27 C. The kit's
``Rparasitic`` carries a default tc1 of 3.53e-3 per K, which the model does not
use.

The range of -40 to 125 C is the one over which the process specification
extracted its temperature coefficients (section 1.2 and note A.af). The
model refuses any temperature outside it, in the tank model and in
``ovaltank.resistance`` alike.

Q_L, Q_C,k and the series and switch resistances are taken as given. Their
own change with temperature belongs to whoever supplies them at the corner.
The MIM capacitance's temperature coefficient (3.6 ppm/K) is not applied.

Skin effect
-----------

``ovaltank.resistance.skin_factor`` raises each metal's sheet resistance by
the effective-thickness form of Yue and Wong's spiral model (Physical
modeling of spiral inductors on silicon, IEEE Transactions on Electron
Devices 47(3), 2000) with current on both faces of the track, raised further
on the thick metals for the crowding of current toward a track's edges and
the neighbouring turn.

.. code-block:: text

   delta     = sqrt(rho / (pi f mu0)),  rho = R_sheet t
   F         = (t/2delta) / (1 - exp(-t/2delta))
   R_ac/R_dc = 1 + k (F - 1)

k is 1.39 on TopMetal1 and TopMetal2, fitted so that the extracted resistance
of the drawn spiral equals that of the 3D EM solve at 10 GHz, and 1 on the
thin metals, which were not solved. doc/spiral.rst, section Skin correction,
gives the EM figures and how far the form lies from them at other
frequencies. The figures below are for TopMetal2 (t = 3 um, 11 mohm per
square) at 27 C and were computed by hand in ``tests/test_resistance.py``.

=========  =========  ==========  ===========  =============
frequency  delta      one face    both faces   used, k 1.39
=========  =========  ==========  ===========  =============
10 GHz     0.914 um   3.41        2.04         2.44
=========  =========  ==========  ===========  =============

The one-sided form, the upper bound for an isolated strip, read the spiral's
resistance 34 % above the EM solve at 10 GHz and is not used. Vias get no
skin factor.

Input checks
------------

Every input is checked when a part is made or a function is called. A
missing, non-numeric, infinite, zero or negative value raises ``ValueError``
with the name of the input, for example ``group 'coarse' capacitance must be
positive``. A feed layer with zero resistance is refused as well. A zero feed
resistance is accepted only as an empty feed mapping, or as the total passed
to the equation functions. A temperature outside -40 to 125 C is refused.
Unknown corners and layers, duplicate group names, and a Q given together
with its resistance are refused.

Figures of merit
----------------

``ovaltank.fom`` implements the definitions printed under Table I of the same
paper, with the phase noise PN in dBc/Hz at offset df from the carrier f0 and
the tuning range FTR in percent.

.. code-block:: text

   FOM   = PN - 20 log(f0/df) + 10 log(P_DC/1 mW)
   FOM_T = FOM - 20 log(FTR/10)

``fom`` and ``fom_t`` take frequencies in Hz and power in W and return dBc/Hz.
The phase noise must be below 0 dBc/Hz, the offset below the carrier, and FTR
above 0 and at most 200 %.

The paper prints no formula for FTR. ``tuning_range_percent`` takes the range
over the centre frequency, ``200 (f_high - f_low) / (f_high + f_low)``,
which gives 32 % for 17.6 to 24.3 GHz as section 4 of the paper states. It
also gives, to the whole percent, the printed FTR (%) of every other column of
Table I that states its range in GHz.

Check against Table I
---------------------

``tests/fixtures/table1_65nm.toml`` holds the inputs and the printed results
of the four columns of Table I as printed. The values below were recomputed
with ``ovaltank.fom`` from that file, and ``tests/test_fom.py`` holds each
column to 0.1 dB.

==========  ============  ============  ==============  ==============
column      FOM printed   FOM computed  FOM_T printed   FOM_T computed
==========  ============  ============  ==============  ==============
This work   -183.2        -183.16       -193.3          -193.26
[3]         -177.8        -178.00       -181.8          -181.97
[4]         -178.9        -178.92       -183            -183.00
[5]         -181.3        -181.35       -188.6          -188.59
==========  ============  ============  ==============  ==============

Column [3] misses by 0.20 dB in FOM and 0.17 dB in FOM_T, and both cases stand
as strict expected failures. Its printed FOM_T follows from its printed FOM
and FTR, so the difference lies in the FOM inputs. With the other inputs as
printed, the printed FOM would need a carrier of 20.38 GHz or a power of
8.48 mW. The cited work is not among the project's references, so which
input differs has not been checked. The figures of the table check the
formulas only and are not targets of this project.
