fine bank, settling of the MSB's channel node after FINE4 sets at 2 ns and clears at 22 ns, P and N held at VDD

.include corner.inc
.include bank.spice

vdd vdd 0 {vdd}
vmsb msb 0 pwl(0 0 2n 0 2.05n {vdd} 22n {vdd} 22.05n 0)
vrest rest 0 {vdd}
vp p 0 {vdd}
vn n 0 {vdd}
xdut p n rest rest rest rest msb vdd 0 vco10g_fine

.control
set num_threads=1
tran 5p 42n
meas tran low_rise_v max v(xdut.low) from=2n to=6n
meas tran low_before_v find v(xdut.low) at=1.9n
meas tran set_v find v(xdut.ch4) at=21.9n
meas tran set_at when v(xdut.ch4)=set_v+0.005 fall=1 from=2n
meas tran high_dip_v min v(xdut.high) from=22n to=26n
meas tran high_before_v find v(xdut.high) at=21.9n
meas tran clear_v find v(xdut.ch4) at=41.9n
meas tran clear_at when v(xdut.ch4)=clear_v-0.005 rise=1 from=22n
let set_ns = (set_at - 2e-9)*1e9
let clear_ns = (clear_at - 22e-9)*1e9
let low_step_mv = (low_rise_v - low_before_v)*1e3
let high_step_mv = (high_before_v - high_dip_v)*1e3
echo "set_ns = $&set_ns"
echo "clear_ns = $&clear_ns"
echo "low_step_mv = $&low_step_mv"
echo "high_step_mv = $&high_step_mv"
.endc

.end
