vco10g_tail with the pair in an ideal tank, lowest band, tt: running current at 1010 and 1111

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include vco10g_pair.spice
.include wells/vco10g_pair.spice
.include vco10g_tail.spice
.temp 27
* The kit's isolbox has a false DC solution with its inner diode in breakdown, drawing milliamps, which
* the default relative tolerance of 1e-3 accepts; 1e-5 rejects it.
.option reltol=1e-5
.param vdd=1.2

* An ideal tank near 8.5 GHz with a Q of 7, the plan's lowest band: 0.3 nH a side, the parallel loss of
* Q w L a side, and a capacitance a side that with the pair's own comes to about 1.17 pF.
.param lhalf=0.3n rhalf=112 cside=0.92p

vdd vdd 0 {vdd}
l1 vdd outp {lhalf}
l2 vdd outn {lhalf}
r1 vdd outp {rhalf}
r2 vdd outn {rhalf}
c1 outp 0 {cside}
c2 outn 0 {cside}
ikick outp outn pwl(0 0 1n 0 1.01n 10u 1.02n 0)
xpair outp outn tail vdd 0 vco10g_pair
xpairwells outp outn tail vdd 0 vco10g_pair_wells
vsense tail tail_array 0
vtail3 tail3 0 {vdd}
vtail2 tail2 0 0
vtail1 tail1 0 {vdd}
vtail0 tail0 0 0
xtail tail_array tail3 tail2 tail1 tail0 0 vco10g_tail

.control
set num_threads=1
op
let i_static_ma = i(vsense)*1e3
echo "code 1010 i_static_ma = $&i_static_ma"
tran 1p 40n 0 1p
meas tran i_running avg i(vsense) from=30n to=40n
let differential = v(outp) - v(outn)
meas tran swing_max max differential from=30n to=40n
let i_running_ma = i_running*1e3
echo "code 1010 i_running_ma = $&i_running_ma"
echo "code 1010 differential_peak_v = $&swing_max"
alter vtail2 dc=1.2
alter vtail0 dc=1.2
op
let i_static_ma = i(vsense)*1e3
echo "code 1111 i_static_ma = $&i_static_ma"
tran 1p 40n 0 1p
meas tran i_running avg i(vsense) from=30n to=40n
let differential = v(outp) - v(outn)
meas tran swing_max max differential from=30n to=40n
let i_running_ma = i_running*1e3
echo "code 1111 i_running_ma = $&i_running_ma"
echo "code 1111 differential_peak_v = $&swing_max"
.endc
.end
