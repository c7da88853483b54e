Running state of the pair
=========================

vco10g_pair runs on the tail array vco10g_tail in an ideal bench tank of the
lowest band. The bench gives the pair's running (large-signal) capacitance for
the unit-cell table, and with it the trimmed tail code, the running supply
current, the amplitude and the pair's operating point. ovaltank/running.py runs
it with the deck benches/running/running.cir.j2, and ``make pair-running``
prints the figures.

Bench
-----

The tank is ideal and differential. Each half is 0.3 nH, 750 fF to ground and
116.1 ohm, both on VDD, so that the tank holds 0.6 nH, 375 fF and 232.2 ohm
between OUTP and OUTN, a Q of 7 at 8.8 GHz. With the extracted pair the bench
oscillates near 8.8 GHz, the lowest band. TAIL feeds vco10g_tail through a
source of 0 V, and the pair's isolated well (netlist/wells/vco10g_pair.spice)
sits on TAIL through a source of its own in both views. Every deck sets
``.option reltol=1e-5``, which rejects the isolbox's false DC solution.

.. list-table:: Bench tank
   :header-rows: 1
   :widths: 40 30 30

   * - quantity
     - differential
     - each half
   * - L
     - 0.6 nH
     - 0.3 nH
   * - C
     - 375 fF
     - 750 fF to ground
   * - parallel R (Q of 7 at 8.8 GHz)
     - 232.2 ohm
     - 116.1 ohm
   * - own resonance
     - 10.6103 GHz
     -

Method
------

Each transient starts from a differential kick of 6 mA for about 30 ps and
saves only the window after the settling.

The trim follows the plan. The tail code is the lowest code whose running
supply current reaches I_trim at 27 C and 1.2 V, with the corner's MOS,
capacitor, resistor and diode sections. I_trim is ``trim_current_ma`` of the
[tail] section of design/drawn.toml. A binary search over 0001 to 1111 takes
four transients of 2.6 ns, each measured over the whole periods of its last
1.0 ns, and a code whose differential peak stays under 0.2 V does not reach.
A search that finds no code fails, naming the search and the current of 1111.
One transient stepped through all fifteen codes would need fifteen settled
windows and costs about three times as much.

The pair then runs at the corner's own temperature and supply, at the trimmed
code (state running) and one code below it (running_below), for 4.9 ns with a
step of at most 1 ps. The frequency comes from the interpolated rising zero
crossings of v(OUTP) - v(OUTN) over every whole period of the last 2.9 ns, at
least 20. The amplitude of each of the last 20 periods must lie within 1 % of
their mean, and a differential peak under 0.2 V fails the run. The supply
current, the drains' lowest point against TAIL and the current through the
well are taken over the same periods. A mean well current above 1 uA fails the
run as a false operating point.

The same deck holds a copy of the tank alone, whose .ac gives its own
resonance w_tank. The pair's running capacitance, differential, is

    C_run = 1/(w_osc^2 L) - 1/(w_tank^2 L)

It holds as capacitance the small pull of a nonlinear oscillator below the
resonance of its tank, about -(1/2) times the sum of (n - 1/n)(V_n/V_1)^2 over
the harmonics. The third harmonic of the tank voltage is under 1 % of the
fundamental at a Q of 7, so the pull adds at most 0.2 fF. The trapezoidal step
of 1 ps lowers the frequency by about 0.03 % and adds about 0.3 fF.

An .op before each transient gives the static tail current and, summed over
the fingers of the device with its drain on OUTP, gm, the output conductance
gds and the capacitances that the bias column names. PSP reports them with the
source on the lower terminal, so the extracted fingers whose drain and source
Magic swapped add alike. Cgs is the gate's capacitance to TAIL (cgs, cgb and
the source overlap, because the well is on TAIL), Cgd is cgd and the drain
overlap, and Cdb is cdb and the drain junction.

The q column is the pair's differential Q with its tail off at the running
frequency, from a second .ac deck (benches/running/tail_off.cir.j2). While the
pair runs, its conductance at the fundamental is the negative of the tank's
loss, so its own loss cannot be taken from the oscillation. The tail-off Q
covers its wiring and gate resistance at the smaller tail-off capacitance and
is therefore an upper bound.

Results
-------

The run below was made by ``python -m ovaltank.running`` with I_trim = 3.7 mA,
the extracted netlists of ``signoff extract`` (``make tail-netlists``) and the
committed schematic netlists, at the locked corners of signoff/vco10g.limits.toml. Currents are
running supply currents. The increment is over the pair's tail_off capacitance
at 8.5 GHz in design/unit_cells.csv, and the hand estimate is
(Cgs + Cdb)/2 + 2 Cgd at the static point, plus the pair's wiring (its
extracted less its schematic tail_off capacitance, 52.9, 54.4 and 51.3 fF at
tt, slow_hot and fast_cold) in the extracted view.

.. list-table:: Running state, trimmed code and one below
   :header-rows: 1
   :widths: 10 9 6 7 7 7 7 7 7 7 7 8 6 6 6 6

   * - view
     - corner
     - code
     - I mA
     - static mA
     - f GHz
     - C fF
     - fF/um
     - over tail_off fF
     - hand fF
     - peak V
     - drain - TAIL V
     - gm mS
     - Cgs fF
     - Cgd fF
     - Cdb fF
   * - extracted
     - tt
     - 1100
     - 3.937
     - 3.441
     - 8.7906
     - 171.33
     - 1.713
     - -0.46
     - 195.5
     - 0.633
     - 0.138
     - 18.75
     - 72.77
     - 48.26
     - 19.37
   * - extracted
     - tt
     - 1011
     - 3.616
     - 3.188
     - 8.7922
     - 171.13
     - 1.711
     - -0.66
     - 195.3
     - 0.584
     - 0.161
     - 17.79
     - 72.40
     - 48.25
     - 19.38
   * - extracted
     - slow_hot
     - 1110
     - 3.605
     - 3.209
     - 8.7910
     - 171.27
     - 1.713
     - 1.10
     - 193.4
     - 0.563
     - 0.198
     - 15.86
     - 68.98
     - 46.84
     - 21.47
   * - extracted
     - slow_hot
     - 1101
     - 3.348
     - 3.012
     - 8.7880
     - 171.65
     - 1.717
     - 1.48
     - 193.2
     - 0.519
     - 0.222
     - 15.20
     - 68.64
     - 46.83
     - 21.49
   * - extracted
     - fast_cold
     - 1010
     - 4.094
     - 3.605
     - 8.7589
     - 175.29
     - 1.753
     - 1.14
     - 198.3
     - 0.654
     - 0.108
     - 20.73
     - 77.11
     - 49.76
     - 17.77
   * - extracted
     - fast_cold
     - 1001
     - 3.704
     - 3.282
     - 8.7666
     - 174.32
     - 1.743
     - 0.17
     - 198.1
     - 0.600
     - 0.130
     - 19.45
     - 76.72
     - 49.74
     - 17.78
   * - schematic
     - tt
     - 1011
     - 3.705
     - 3.231
     - 9.2428
     - 119.18
     - 1.192
     - 0.33
     - 132.0
     - 0.624
     - 0.123
     - 17.95
     - 78.39
     - 41.41
     - 19.86
   * - schematic
     - tt
     - 1010
     - 3.370
     - 2.970
     - 9.2459
     - 118.85
     - 1.188
     - 0.00
     - 131.6
     - 0.570
     - 0.151
     - 16.94
     - 77.76
     - 41.40
     - 19.86
   * - schematic
     - slow_hot
     - 1101
     - 3.440
     - 3.050
     - 9.2615
     - 117.18
     - 1.172
     - 1.46
     - 126.1
     - 0.565
     - 0.179
     - 15.33
     - 72.77
     - 39.37
     - 21.94
   * - schematic
     - slow_hot
     - 1100
     - 3.173
     - 2.847
     - 9.2589
     - 117.46
     - 1.175
     - 1.73
     - 125.8
     - 0.518
     - 0.206
     - 14.63
     - 72.21
     - 39.36
     - 21.94
   * - schematic
     - fast_cold
     - 1010
     - 4.181
     - 3.657
     - 9.1706
     - 126.99
     - 1.270
     - 4.20
     - 139.0
     - 0.690
     - 0.077
     - 20.93
     - 85.46
     - 43.58
     - 18.31
   * - schematic
     - fast_cold
     - 1001
     - 3.787
     - 3.328
     - 9.1880
     - 125.09
     - 1.251
     - 2.29
     - 138.7
     - 0.637
     - 0.095
     - 19.63
     - 84.86
     - 43.56
     - 18.31

C per um is per um of one device's drawn width, 100 um. The pair's tail-off Q
at the running frequency is 38.9 to 40.5 extracted and 219 to 245 schematic.
The mean current through the well stays below 0.02 uA in every run.

The running capacitance lies within 1.5 fF of the tail-off one in the
extracted view and within 4.2 fF in the schematic view. The hand estimate at
the static point is 8 to 14 % above it, because the swing turns each device
off for part of the period. No drain falls below TAIL in this tank. The
trimmed code runs 3.60 mA at slow_hot and 4.09 mA at fast_cold, extracted.

The output conductance gds of the same device at the static point is in the
bias column of design/unit_cells.csv as gds_ms. The table below gives it for
the extracted running rows, as ``ovaltank characterise`` wrote them with the
extracted netlists of ``make unit-cell-netlists``. The other figures of these
rows are those of the table above. The schematic rows give 0.989 to 1.055 mS.

.. list-table:: Output conductance at the static point, extracted
   :header-rows: 1
   :widths: 16 20 10 14 14 14 12

   * - corner
     - state
     - code
     - static mA
     - gm mS
     - gds mS
     - gm/gds
   * - tt
     - running
     - 1100
     - 3.441
     - 18.749
     - 1.0831
     - 17.3
   * - tt
     - running_below
     - 1011
     - 3.188
     - 17.793
     - 1.0405
     - 17.1
   * - slow_hot
     - running
     - 1110
     - 3.209
     - 15.862
     - 1.0554
     - 15.0
   * - slow_hot
     - running_below
     - 1101
     - 3.012
     - 15.205
     - 1.0218
     - 14.9
   * - fast_cold
     - running
     - 1010
     - 3.605
     - 20.733
     - 1.0503
     - 19.7
   * - fast_cold
     - running_below
     - 1001
     - 3.282
     - 19.449
     - 0.9973
     - 19.5

tests/test_running.py checks gds against a second deck,
tests/cases/running_gds.cir, which holds one device of the pair's size at the
bench's static point with its source at the static TAIL voltage. At tt and code
1100 in the schematic view, its gds at .op is 1.0868 mS and the slope of its
drain current over a drain step of -5 to +5 mV is 1.0876 mS, 0.07 % apart.
The bench's own figure is 1.0868 mS.

.. list-table:: Trim probes at 27 C and 1.2 V, extracted, running supply current
   :header-rows: 1
   :widths: 20 80

   * - process of
     - probes
   * - tt
     - 1000 2.603 mA, 1010 3.284 mA, 1011 3.616 mA, 1100 3.937 mA
   * - slow_hot
     - 1000 2.193 mA, 1100 3.368 mA, 1101 3.662 mA, 1110 3.948 mA
   * - fast_cold
     - 1000 3.090 mA, 1001 3.470 mA, 1010 3.834 mA, 1100 4.520 mA

Run time
--------

With one ngspice thread a run, an extracted trim probe took 10.4 to 11.5 s and
an extracted running transient 26 to 30 s, a schematic probe about 1 s and a
schematic running transient about 2.2 s. The whole set of 36 transients, both
views at three corners, took 200 s of wall time with 2 jobs and 321 s of CPU in
ngspice. The extracted runs took about 295 s of it and the schematic ones about 25 s.
