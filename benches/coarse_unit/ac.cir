coarse unit, differential admittance at 8.5 GHz, bit on and bit off

.include corner.inc
.include unit.spice

.param freq=8.5g

vdd vdd 0 {vdd}

* common mode at VDD, 1 V differential
vpon pon 0 dc {vdd} ac 0.5
vnon non 0 dc {vdd} ac 0.5 180
xon pon non vdd vdd 0 vco10g_coarse_unit

vpoff poff 0 dc {vdd} ac 0.5
vnoff noff 0 dc {vdd} ac 0.5 180
xoff poff noff 0 vdd 0 vco10g_coarse_unit

.control
set num_threads=1
ac lin 1 8.5g 8.5g
let w = 2*pi*8.5e9
let yon = (i(vnon) - i(vpon))/2
let yoff = (i(vnoff) - i(vpoff))/2
let c_on_ff = imag(yon)/w*1e15
let c_off_ff = imag(yoff)/w*1e15
let q_on = imag(yon)/real(yon)
let q_off = imag(yoff)/real(yoff)
let ratio = c_on_ff/c_off_ff
echo "c_on_ff = $&c_on_ff"
echo "c_off_ff = $&c_off_ff"
echo "ratio = $&ratio"
echo "q_on = $&q_on"
echo "q_off = $&q_off"
.endc

.end
