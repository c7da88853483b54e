vco10g_varactor device voltages, case swing, fast_cold, VTUNEP - VTUNEN = +0.6 V

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ff
.include dut.spice
.include wells/vco10g_varactor.spice
.temp -40
* The kit's isolbox has a false DC solution with its inner diode in breakdown, drawing milliamps, which
* the default relative tolerance of 1e-3 accepts; 1e-5 rejects it.
.option reltol=1e-5

* case swing: each tank node at vdd +/- 0.694 V in antiphase at 11.62 GHz, reached
* over a 2 ns ramp so that nothing starts from a step
.param vdd=1.26 swing=0.694 f=11.62g ramp=2n

* the high end of the tuning range around the 0.7 V common mode of doc/varactor.rst
.param vtunep=1.0 vtunen=0.4

vdd vdd 0 {vdd}
bp outp 0 v = {vdd} + {swing}*min(time/{ramp}, 1)*sin(2*pi*{f}*time)
bn outn 0 v = {vdd} - {swing}*min(time/{ramp}, 1)*sin(2*pi*{f}*time)
vtp vtunep 0 {vtunep}
vtn vtunen 0 {vtunen}
xdut outp outn vtunep vtunen vdd 0 vco10g_varactor
xwells outp outn vtunep vtunen vdd 0 vco10g_varactor_wells

.control
set num_threads=1
tran 0.5p 60n 0 0.5p
write bench.raw
.endc
.end
