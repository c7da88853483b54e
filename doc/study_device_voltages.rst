Study of device voltages and spiral temperature
===============================================

This note answers two cases raised in a second review of the plan. The first
is whether the devices on the tank stay inside the kit's safe operating area
at fast_cold in the highest band, and whether isolated p-wells would keep
them there. The second is whether the spiral's resistance needs a temperature
term for start-up at slow_hot. Both are answered with an ideal-tank
oscillator around the planned pair and bank A, not with the vco10g cells.

Study circuit
-------------

Each oscillator in the decks has the parts below. The decks share the pair
and bank A subcircuits in benches/study/core.inc.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - contents
   * - inductor
     - two 0.3 nH halves from VDD to OUTP and OUTN, 0.6 nH differential
   * - capacitance
     - an ideal capacitor from each tank node to ground, trimmed so that the
       whole tank runs at the band's frequency with the pair and bank A
   * - loss
     - resistors from each tank node to VDD, and in the start-up deck also a
       series resistance in each inductor half that stands for the spiral
   * - pair
     - two sg13_lv_nmos, w = 100 um, l = 0.13 um, ng = 20, cross-coupled
   * - bank A
     - two sg13_lv_nmos, w = 10 um, l = 0.5 um, gate on a tank node, source
       and drain on VTUNEP
   * - tail
     - an ideal current source from the common source to ground
   * - start
     - a differential current pulse of 0.1 fC at 1 ns

Running the study
-----------------

``python3 benches/study/run_study.py`` runs the three decks at once, each in
its own folder under build/study/ with the kit's .spiceinit beside it and one
thread, and prints every figure as name = value. The whole run takes about
20 s on this machine. The script reads the kit's limits from the model card
before it starts ngspice.

.. list-table::
   :header-rows: 1
   :widths: 35 15 50

   * - deck
     - corner
     - transients
   * - benches/study/device_voltages_fast_cold.cir
     - fast_cold
     - tail_4ma, tail_4p5ma, vtune_high, 20 ns each, two oscillators
   * - benches/study/device_voltages_tt.cir
     - tt
     - tail_4ma, 20 ns, two oscillators
   * - benches/study/startup_metal_temperature.cir
     - slow_hot
     - tail_2ma and tail_2p4ma, 60 ns each, three oscillators

Device voltages
---------------

The kit states the safe operating area of sg13_lv_nmos in its model card,
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib, on the
model sg13g2_lv_nmos_psp. The limits are VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX,
VDB_MAX and VSB_MAX, each 1.6 V. The kit gives them as limits on terminal
voltages, and this study applies them that way. In strong inversion the
channel of a bank A device holds the oxide near VGS, so VGB above the limit
there is a breach of the kit's rule rather than a larger oxide field.

The deck device_voltages_fast_cold.cir runs two oscillators side by side in
the highest band. One has the planned ties, with the bodies of the pair and
of bank A on VSS. The other has isolated p-wells, with the pair's body on its
tail node and bank A's body on VTUNEP, and carries the kit's isolbox
junction from its tail node to VDD. The tank loss alone gives Q = 12 at
11.7 GHz, and VTUNEP is 0.3 V. Peaks are taken over the last 5 ns of each
run, for the pair device whose drain is OUTP and the bank A device whose gate
is OUTP.

.. list-table:: fast_cold, highest band, tail 4 mA (device_voltages_fast_cold.cir, run tail_4ma)
   :header-rows: 1
   :widths: 34 22 22 22

   * - quantity
     - bodies on VSS
     - isolated p-wells
     - kit limit
   * - oscillation frequency
     - 11.72 GHz
     - 11.72 GHz
     -
   * - tank node peak
     - 1.884 V
     - 1.884 V
     -
   * - differential peak
     - 1.234 V
     - 1.173 V
     -
   * - pair VGS
     - 1.255 V
     - 1.189 V
     - 1.6 V
   * - pair VGD
     - 1.234 V
     - 1.173 V
     - 1.6 V
   * - pair VDS
     - 1.255 V
     - 1.189 V
     - 1.6 V
   * - pair VGB
     - 1.884 V
     - 1.189 V
     - 1.6 V
   * - pair VDB
     - 1.884 V
     - 1.189 V
     - 1.6 V
   * - pair VSB
     - 0.797 V
     - 0 V
     - 1.6 V
   * - bank A VGS
     - 1.584 V
     - 1.584 V
     - 1.6 V
   * - bank A VGB
     - 1.884 V
     - 1.584 V
     - 1.6 V

The other runs move the tail to 4.5 mA, the running maximum the plan allows
at fast_cold, move VTUNEP to 0.9 V, or repeat the 4 mA run at tt with its
ideal capacitance trimmed again for 11.7 GHz.

.. list-table:: Other runs, peak voltages in V
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - deck, run
     - tank node peak
     - pair VGB and VDB, bodies on VSS
     - bank A VGB, body on VSS
     - pair VGD, bodies on VSS / isolated
     - pair VGB, isolated
     - bank A VGS, bodies on VSS / isolated
   * - device_voltages_fast_cold.cir, tail_4p5ma
     - 1.954
     - 1.954
     - 1.954
     - 1.370 / 1.293
     - 1.310
     - 1.654 / 1.656
   * - device_voltages_fast_cold.cir, vtune_high
     - 1.858
     - 1.858
     - 1.858
     - 1.233 / 1.157
     - 1.173
     - 0.958 / 0.959
   * - device_voltages_tt.cir, tail_4ma
     - 1.827
     - 1.827
     - 1.827
     - 1.245 / 1.185
     - 1.201
     - 1.527 / 1.523

With the bodies on VSS, the pair's VGB and VDB and bank A's VGB equal the
tank node peak, which is above 1.6 V in every run, tt included. Raising
VTUNEP to 0.9 V lowers bank A's VGS to 0.96 V, while its VGB stays equal to
the tank node peak, which falls only to 1.858 V as the band moves up to
11.97 GHz. The fine cell's low level does not enter any of these voltages
either. The case therefore holds in its first part.

The tank node peaks at 1.88 V at 4 mA and 1.95 V at 4.5 mA, below the
"over 2 V" of the plan. The tank node on the low side reaches the tail node
(0.65 V against a tail node of 0.63 to 0.80 V at 4 mA), so the pair leaves
the current-limited regime and the amplitude grows slowly with tail current.

In the pair, gate and drain swing in antiphase, so VGD reaches the
differential peak whatever the body tie. It is 1.17 to 1.37 V over these
runs, below 1.6 V. The limit it sets is a differential peak of 1.6 V, that
is 0.8 V single-ended, or a tank node peak of 2.06 V at fast_cold. A tank
node of 2.12 V, the figure of the first review, would put VGD at about
1.72 V, over the limit.

The script prints three single-ended amplitude bounds at fast_cold from the
kit's limits.

.. list-table:: Amplitude bounds at fast_cold (run_study.py, fast_cold.bounds)
   :header-rows: 1
   :widths: 50 20 30

   * - limiting voltage
     - single-ended bound
     - from
   * - pair VGB and VDB, bank A VGB, bodies on VSS
     - 0.34 V
     - VGB_MAX minus VDD
   * - pair VGD
     - 0.80 V
     - VGD_MAX / 2
   * - bank A VGS at VTUNEP = 0.3 V
     - 0.64 V
     - VGS_MAX minus VDD plus VTUNEP

Bounding the planned ties to 0.34 V single-ended costs 5.3 dB of phase
noise from the 0.624 V of the 4 mA run and 6.2 dB from the 0.694 V of the
4.5 mA run, taking phase noise as inverse to the square of the amplitude at
equal noise. From the plan's tank node of over 2 V the cost is at least 6.8 dB.
The claim of about 7 dB holds for the plan's amplitude and is about 1 to
2 dB high for this study tank.

Isolated p-wells bring the pair's VGB and VDB down to its VGS and VDS, 1.19 V
at 4 mA and 1.31 V at 4.5 mA, and bank A's VGB down to its VGS. Bank A's VGS
is then the tightest voltage. It is 1.584 V at 4 mA and 1.656 V at 4.5 mA
with VTUNEP at 0.3 V, so the plan's rule of setting the lowest VTUNEP from
VDD_max + A_max - 1.6 V still applies and would put it near 0.36 V at
4.5 mA. The suggested fix holds for the body voltages it targets.

Temperature of the spiral metal
-------------------------------

The metal's temperature coefficients are in the SG13G2 Process
Specification, Rev. 1.2, section 2.13. They are measured as stated in its
Attachment A, item A.af, from -40 C to 125 C, with
R(T) = R(T0) (1 + TC1 (T - T0) + TC2 (T - T0)^2) and T0 = 300 K. No TC2 is
given for the metals. The kit's ngspice models hold no metal, and its
parasitics file libs.tech/parasitics/itf/sg13g2_typ.itf gives sheet
resistance and thickness without a temperature term.

.. list-table:: First-order temperature coefficients of sheet resistance
   :header-rows: 1
   :widths: 50 50

   * - layer
     - TC1
   * - Metal1
     - 3400 ppm/K
   * - Metal2 to Metal5
     - 3500 ppm/K
   * - TopMetal1
     - 3700 ppm/K
   * - TopMetal2
     - 3800 ppm/K

From 27 C to 125 C the TopMetal2 resistance rises by a factor of 1.372.
The skin depth in TopMetal2 at 8.5 GHz is about 1.0 um from the ITF's
11 mohm/sq and 3.0 um, so the spiral's resistance at that frequency is
mostly skin-limited and rises by between the square root of that factor,
1.171, and the factor itself. The deck runs both ends.

The deck startup_metal_temperature.cir runs three oscillators at slow_hot in
the lowest band (8.47 to 8.51 GHz). The tank loss gives Q = 7 at 8.5 GHz with
40 % of it in the spiral's series resistance (0.915 ohm a half). The three
differ only in that resistance, at 27 C, raised by 1.372 and raised by
1.171, which takes the tank Q to about 6.1 and 6.6. Supply and tail ramp
from zero over 1 ns. t90 is the time from the start of the ramp to 90 % of
the amplitude settled over the last 5 ns, and as in the plan a settled
differential amplitude below 0.2 V counts as no start and prints the run
length.

The tail current of 2.0 mA is the lowest step of 0.1 mA at which the 27 C
oscillator clears that floor. It was chosen from earlier runs of the same
oscillator at 1.6 to 2.5 mA, which the script does not repeat. At 1.9 mA
those runs gave a t90 near 21 ns but settled at 0.175 V.

.. list-table:: t90 at slow_hot, lowest band (startup_metal_temperature.cir)
   :header-rows: 1
   :widths: 16 28 28 28

   * - run
     - spiral at 27 C
     - 125 C, factor 1.372
     - 125 C, factor 1.171
   * - tail_2ma
     - 15.8 ns, settles at 0.205 V
     - no start, the kick decays to 24 uV
     - no start, settles at 0.146 V, below the floor
   * - tail_2p4ma
     - 8.5 ns, settles at 0.298 V
     - 15.4 ns, settles at 0.205 V
     - 10.5 ns, settles at 0.258 V

The case holds. A tail current that just starts the core with the spiral at
its room-temperature resistance does not start it with either hot factor,
and the oscillator with the full factor needs 2.4 mA, 20 % more, to reach the
same t90 and amplitude. The earlier runs left it below the floor at 2.3 mA.

What follows for the design
---------------------------

The plan's rule for the lowest VTUNEP and the fine cell's low level does not
cover the pair's VGB and VDB or bank A's VGB, which equal the tank node peak
with the bodies on VSS. The sizing has to choose between a single-ended
amplitude of at most 0.34 V at fast_cold, at 5 to 7 dB of phase noise, and
isolated p-wells for the pair and bank A. The kit offers isolated NMOS and
models the well as the isolbox junction. With isolated wells the pair cell
gains that junction on its tail node and an n-well tie to VDD, and the same
holds for bank A with its well on VTUNEP.

The voltage check keeps VGD across the pair whatever the wells. It limits the
differential peak to 1.6 V at fast_cold in the highest band, which the study
tank meets with 0.23 V to spare at 4.5 mA.

The spiral's resistance takes the temperature of the corner before the skin
effect, with TC1 of the process specification and the skin depth from the
resistivity at that temperature. The pair and the lowest supported tail code
are then sized for start-up with the spiral at 125 C. At fast_cold the same
term lowers the spiral's resistance by a factor of 0.745, which would raise
the tank Q and the amplitude in the highest band above the figures of this
study.

What was not run
----------------

* No noise was simulated. The phase-noise costs scale the amplitude only.
* The coarse, fine and bank B cells, the rppd tail, the spiral model and the
  extracted netlist are not in the decks. The ideal tail does not let the
  running current rise with amplitude as the rppd tail does.
* The fine cell's low level was not varied, since the cell is not in the
  decks.
* The isolbox of the pair is 25 um by 15 um, an estimate for a
  common-centroid pair of 2 x 100 um. Bank A's isolated well is not modelled,
  as it sits between two fixed voltages.
* The device voltages were run at fast_cold and tt in the highest band only,
  with Q = 12 as given and no temperature term on the spiral. The start-up
  case was run at slow_hot in the lowest band only.
* Mismatch and the other bands were not run.
