vco10g_coarse_narrow device voltages, all COARSE bits at VDD, every unit on, case swing, fast_cold

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.include dut.spice
.temp -40

* The extracted bank's 3,000 nodes solve 1.5 times faster with KLU than with the default solver.
.options klu

* case swing: P and N at vdd +/- 0.694 V in antiphase at 11.62 GHz, reached over a
* 2 ns ramp so that nothing starts from a step
.param vdd=1.26 swing=0.694 f=11.62g ramp=2n

vdd vdd 0 {vdd}
vb b 0 {vdd}
bp p 0 v = {vdd} + {swing}*min(time/{ramp}, 1)*sin(2*pi*{f}*time)
bn n 0 v = {vdd} - {swing}*min(time/{ramp}, 1)*sin(2*pi*{f}*time)
xdut p n b b b b vdd 0 vco10g_coarse_narrow

.control
set num_threads=1
tran 0.5p 60n 0 0.5p
write bench.raw
.endc
.end
