vco10g_varactor across a fixed bench tank, {{ corner }}, VTUNEP - VTUNEN = {{ "%+.1f" | format(tuning) }} V

.include corner.inc
.include dut.spice
.include wells.spice

* bench tank: the plan's 0.6 nH differential with its centre tap on VDD, and the rest of the
* highest band's capacitance as one ideal capacitor; both belong to this bench only
.param ltank={{ inductance }} crest={{ rest }}
vdd vdd 0 dc {vdd}
l1 outp vdd {ltank/2}
l2 vdd outn {ltank/2}
crest outp outn {crest}
vtp vtunep 0 dc {{ vtunep }}
vtn vtunen 0 dc {{ vtunen }}
iin outn outp dc 0 ac 1
xdut outp outn vtunep vtunen vdd 0 vco10g_varactor
xwells outp outn vtunep vtunen vdd 0 vco10g_varactor_wells

.control
set num_threads=1
ac lin 4001 {{ start }} {{ stop }}
let z = mag(v(outp) - v(outn))
let peak = vecmax(z)
let k = 0
let best = 0
while k < length(z)
  if z[k] = peak
    let best = k
  end
  let k = k + 1
end
let za = z[best - 1]
let zb = z[best]
let zc = z[best + 1]
let step = frequency[1] - frequency[0]
let f0 = real(frequency[best]) + real(step) * (za - zc) / (2 * (za - 2 * zb + zc))
echo "f0_hz = $&f0"
.endc
.end
