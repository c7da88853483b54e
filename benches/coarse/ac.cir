coarse bank, differential admittance at 8.5 GHz, all bits clear and each bit set alone

.include corner.inc
.include bank.spice

.options klu

vdd vdd 0 {vdd}

* common mode at VDD, 1 V differential, one bank for each code
vpclear pclear 0 dc {vdd} ac 0.5
vnclear nclear 0 dc {vdd} ac 0.5 180
xclear pclear nclear 0 0 0 0 vdd 0 vco10g_coarse

vpb0 pb0 0 dc {vdd} ac 0.5
vnb0 nb0 0 dc {vdd} ac 0.5 180
xb0 pb0 nb0 0 0 0 vdd vdd 0 vco10g_coarse

vpb1 pb1 0 dc {vdd} ac 0.5
vnb1 nb1 0 dc {vdd} ac 0.5 180
xb1 pb1 nb1 0 0 vdd 0 vdd 0 vco10g_coarse

vpb2 pb2 0 dc {vdd} ac 0.5
vnb2 nb2 0 dc {vdd} ac 0.5 180
xb2 pb2 nb2 0 vdd 0 0 vdd 0 vco10g_coarse

vpb3 pb3 0 dc {vdd} ac 0.5
vnb3 nb3 0 dc {vdd} ac 0.5 180
xb3 pb3 nb3 vdd 0 0 0 vdd 0 vco10g_coarse

.control
set num_threads=1
ac lin 1 8.5g 8.5g
let w = 2*pi*8.5e9
foreach code clear b0 b1 b2 b3
  let y = (i(vn$code) - i(vp$code))/2
  let c_ff = imag(y)/w*1e15
  let q = imag(y)/real(y)
  echo "c_{$code}_ff = $&c_ff"
  echo "q_{$code} = $&q"
end
.endc

.end
