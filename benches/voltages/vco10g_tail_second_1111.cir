vco10g_tail_second device voltages with the pair, code 1111, case swing, fast_cold

.lib cornerMOSlv.lib mos_ff
.lib cornerCAP.lib cap_bcs
.lib cornerRES.lib res_bcs
.lib cornerDIO.lib dio_ff
.include dut.spice
.include vco10g_pair.spice
.include wells/vco10g_pair.spice
.temp -40
* The kit's isolbox has a false DC solution with its inner diode in breakdown, drawing milliamps, which
* the default relative tolerance of 1e-3 accepts; 1e-5 rejects it.
.option reltol=1e-5

* case swing: each tank node at vdd +/- 0.694 V in antiphase at 11.62 GHz, reached
* over a 2 ns ramp so that nothing starts from a step
.param vdd=1.26 swing=0.694 f=11.62g ramp=2n

* The second tail array holds TAIL in place of the ideal sink of vco10g_pair.cir, at code 1111.
vdd vdd 0 {vdd}
bp outp 0 v = {vdd} + {swing}*min(time/{ramp}, 1)*sin(2*pi*{f}*time)
bn outn 0 v = {vdd} - {swing}*min(time/{ramp}, 1)*sin(2*pi*{f}*time)
vtail3 tail3 0 {vdd}
vtail2 tail2 0 {vdd}
vtail1 tail1 0 {vdd}
vtail0 tail0 0 {vdd}
xpair outp outn tail vdd 0 vco10g_pair
xpairwells outp outn tail vdd 0 vco10g_pair_wells
* the tail's current, through a source of 0 V
vsense tail tail_array 0
xdut tail_array tail3 tail2 tail1 tail0 0 vco10g_tail_second

.control
set num_threads=1
tran 0.5p 60n 0 0.5p
write bench.raw
meas tran i_tail_avg avg i(vsense) from=40n to=60n
let i_tail_ma = i_tail_avg*1e3
echo "i_tail_ma = $&i_tail_ma"
.endc
.end
