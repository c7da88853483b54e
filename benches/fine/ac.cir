fine bank, differential admittance at 10 GHz with each bit set alone

.include corner.inc
.include bank.spice

vdd vdd 0 {vdd}

* common mode at VDD, 1 V differential; one bank for each code
vpclear pclear 0 dc {vdd} ac 0.5
vnclear nclear 0 dc {vdd} ac 0.5 180
vfclear0 fclear0 0 0
vfclear1 fclear1 0 0
vfclear2 fclear2 0 0
vfclear3 fclear3 0 0
vfclear4 fclear4 0 0
xclear pclear nclear fclear0 fclear1 fclear2 fclear3 fclear4 vdd 0 vco10g_fine

vpbit0 pbit0 0 dc {vdd} ac 0.5
vnbit0 nbit0 0 dc {vdd} ac 0.5 180
vfbit00 fbit00 0 {vdd}
vfbit01 fbit01 0 0
vfbit02 fbit02 0 0
vfbit03 fbit03 0 0
vfbit04 fbit04 0 0
xbit0 pbit0 nbit0 fbit00 fbit01 fbit02 fbit03 fbit04 vdd 0 vco10g_fine

vpbit1 pbit1 0 dc {vdd} ac 0.5
vnbit1 nbit1 0 dc {vdd} ac 0.5 180
vfbit10 fbit10 0 0
vfbit11 fbit11 0 {vdd}
vfbit12 fbit12 0 0
vfbit13 fbit13 0 0
vfbit14 fbit14 0 0
xbit1 pbit1 nbit1 fbit10 fbit11 fbit12 fbit13 fbit14 vdd 0 vco10g_fine

vpbit2 pbit2 0 dc {vdd} ac 0.5
vnbit2 nbit2 0 dc {vdd} ac 0.5 180
vfbit20 fbit20 0 0
vfbit21 fbit21 0 0
vfbit22 fbit22 0 {vdd}
vfbit23 fbit23 0 0
vfbit24 fbit24 0 0
xbit2 pbit2 nbit2 fbit20 fbit21 fbit22 fbit23 fbit24 vdd 0 vco10g_fine

vpbit3 pbit3 0 dc {vdd} ac 0.5
vnbit3 nbit3 0 dc {vdd} ac 0.5 180
vfbit30 fbit30 0 0
vfbit31 fbit31 0 0
vfbit32 fbit32 0 0
vfbit33 fbit33 0 {vdd}
vfbit34 fbit34 0 0
xbit3 pbit3 nbit3 fbit30 fbit31 fbit32 fbit33 fbit34 vdd 0 vco10g_fine

vpbit4 pbit4 0 dc {vdd} ac 0.5
vnbit4 nbit4 0 dc {vdd} ac 0.5 180
vfbit40 fbit40 0 0
vfbit41 fbit41 0 0
vfbit42 fbit42 0 0
vfbit43 fbit43 0 0
vfbit44 fbit44 0 {vdd}
xbit4 pbit4 nbit4 fbit40 fbit41 fbit42 fbit43 fbit44 vdd 0 vco10g_fine

vpset pset 0 dc {vdd} ac 0.5
vnset nset 0 dc {vdd} ac 0.5 180
vfset0 fset0 0 {vdd}
vfset1 fset1 0 {vdd}
vfset2 fset2 0 {vdd}
vfset3 fset3 0 {vdd}
vfset4 fset4 0 {vdd}
xset pset nset fset0 fset1 fset2 fset3 fset4 vdd 0 vco10g_fine

.control
set num_threads=1

ac lin 1 10g 10g
let w = 2*pi*10e9
let yclear = -i(vpclear)
let c_clear_ff = imag(yclear)/w*1e15
let q_clear = imag(yclear)/real(yclear)
echo "c_clear_ff = $&c_clear_ff"
echo "q_clear = $&q_clear"
let ybit0 = -i(vpbit0)
let c_bit0_ff = imag(ybit0)/w*1e15
let q_bit0 = imag(ybit0)/real(ybit0)
echo "c_bit0_ff = $&c_bit0_ff"
echo "q_bit0 = $&q_bit0"
let ybit1 = -i(vpbit1)
let c_bit1_ff = imag(ybit1)/w*1e15
let q_bit1 = imag(ybit1)/real(ybit1)
echo "c_bit1_ff = $&c_bit1_ff"
echo "q_bit1 = $&q_bit1"
let ybit2 = -i(vpbit2)
let c_bit2_ff = imag(ybit2)/w*1e15
let q_bit2 = imag(ybit2)/real(ybit2)
echo "c_bit2_ff = $&c_bit2_ff"
echo "q_bit2 = $&q_bit2"
let ybit3 = -i(vpbit3)
let c_bit3_ff = imag(ybit3)/w*1e15
let q_bit3 = imag(ybit3)/real(ybit3)
echo "c_bit3_ff = $&c_bit3_ff"
echo "q_bit3 = $&q_bit3"
let ybit4 = -i(vpbit4)
let c_bit4_ff = imag(ybit4)/w*1e15
let q_bit4 = imag(ybit4)/real(ybit4)
echo "c_bit4_ff = $&c_bit4_ff"
echo "q_bit4 = $&q_bit4"
let yset = -i(vpset)
let c_set_ff = imag(yset)/w*1e15
let q_set = imag(yset)/real(yset)
echo "c_set_ff = $&c_set_ff"
echo "q_set = $&q_set"
.endc

.end
