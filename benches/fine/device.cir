one fine capacitor alone at 10 GHz, gate at VDD, channel side at 0 V, LOW, LOW + 10 mV, HIGH and VDD

.include corner.inc
.include levels.inc

vgzero gzero 0 dc {vdd} ac 1
vszero szero 0 dc 0
xczero szero gzero szero szero sg13_lv_pmos w={cap_width} l={cap_length} ng=1 m=1

vglow glow 0 dc {vdd} ac 1
vslow slow 0 dc {low}
xclow slow glow slow slow sg13_lv_pmos w={cap_width} l={cap_length} ng=1 m=1

vglow_up glow_up 0 dc {vdd} ac 1
vslow_up slow_up 0 dc {low + 0.01}
xclow_up slow_up glow_up slow_up slow_up sg13_lv_pmos w={cap_width} l={cap_length} ng=1 m=1

vghigh ghigh 0 dc {vdd} ac 1
vshigh shigh 0 dc {high}
xchigh shigh ghigh shigh shigh sg13_lv_pmos w={cap_width} l={cap_length} ng=1 m=1

vgvdd gvdd 0 dc {vdd} ac 1
vsvdd svdd 0 dc {vdd}
xcvdd svdd gvdd svdd svdd sg13_lv_pmos w={cap_width} l={cap_length} ng=1 m=1

.control
set num_threads=1
ac lin 1 10g 10g
let w = 2*pi*10e9
let c_zero_ff = imag(-i(vgzero))/w*1e15
echo "c_zero_ff = $&c_zero_ff"
let c_low_ff = imag(-i(vglow))/w*1e15
echo "c_low_ff = $&c_low_ff"
let c_low_up_ff = imag(-i(vglow_up))/w*1e15
echo "c_low_up_ff = $&c_low_up_ff"
let c_high_ff = imag(-i(vghigh))/w*1e15
echo "c_high_ff = $&c_high_ff"
let c_vdd_ff = imag(-i(vgvdd))/w*1e15
echo "c_vdd_ff = $&c_vdd_ff"
.endc

.end
