coarse unit, device voltages under the fast_cold tank swing, bit on and bit off

.include corner.inc
.include unit.spice

.param freq=11.62g
.param swing=0.694

vdd vdd 0 {vdd}

* tank nodes at VDD +/- the single-ended peak, in antiphase
vpon pon 0 sin({vdd} {swing} {freq} 0 0 0)
vnon non 0 sin({vdd} {swing} {freq} 0 0 180)
xon pon non vdd vdd 0 vco10g_coarse_unit

vpoff poff 0 sin({vdd} {swing} {freq} 0 0 0)
vnoff noff 0 sin({vdd} {swing} {freq} 0 0 180)
xoff poff noff 0 vdd 0 vco10g_coarse_unit

.control
set num_threads=1
set filetype=binary
tran 1p 60n 0 1p
write tran.raw
.endc

.end
