fine bank, channel levels and supply current with every bit clear and every bit set

.include corner.inc
.include bank.spice

vdd vdd 0 {vdd}
vfine fine 0 0
vp p 0 {vdd}
vn n 0 {vdd}
xdut p n fine fine fine fine fine vdd 0 vco10g_fine

.control
set num_threads=1
op
let high_v = v(xdut.high)
let low_v = v(xdut.low)
let idd_clear_ua = -i(vdd)*1e6
echo "high_v = $&high_v"
echo "low_v = $&low_v"
echo "idd_clear_ua = $&idd_clear_ua"
alter vfine dc = vdd
op
let idd_set_ua = -i(vdd)*1e6
let low_set_v = v(xdut.low)
echo "idd_set_ua = $&idd_set_ua"
echo "low_set_v = $&low_set_v"
.endc

.end
