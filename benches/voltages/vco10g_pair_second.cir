vco10g_pair_second device voltages, case swing, fast_cold

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ff
.include dut.spice
.include wells/vco10g_pair_second.spice
.temp -40
* The kit's isolbox has a false DC solution with its inner diode in breakdown, drawing milliamps, which
* the default relative tolerance of 1e-3 accepts; 1e-5 rejects it.
.option reltol=1e-5

* case swing: each tank node at vdd +/- 0.694 V in antiphase at 11.62 GHz, reached
* over a 2 ns ramp so that nothing starts from a step
.param vdd=1.26 swing=0.694 f=11.62g ramp=2n

* The tail is an ideal 4.5 mA sink, the plan's running maximum at fast_cold. Without
* the tail array's capacitance TAIL follows the conducting side down to its lowest
* trough, which gives the largest VGS and VDS of the pair.
.param itail=4.5m

vdd vdd 0 {vdd}
bp outp 0 v = {vdd} + {swing}*min(time/{ramp}, 1)*sin(2*pi*{f}*time)
bn outn 0 v = {vdd} - {swing}*min(time/{ramp}, 1)*sin(2*pi*{f}*time)
itail tail 0 {itail}
xdut outp outn tail vdd 0 vco10g_pair_second
xwells outp outn tail vdd 0 vco10g_pair_second_wells

.control
set num_threads=1
tran 0.5p 60n 0 0.5p
write bench.raw
.endc
.end
