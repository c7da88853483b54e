vco10g_pair with the tail off, {{ corner }}: differential admittance at the running frequencies

.include corner.inc
.include pair.spice
.include wells.spice
.option reltol=1e-5

vdd vdd 0 dc {vdd}
vtail tail 0 dc {vdd}

* common mode at VDD, 1 V differential
vp p 0 dc {vdd} ac 0.5
vn n 0 dc {vdd} ac 0.5 180

xpair {{ pair_nets | join(" ") }} vco10g_pair
xpairwells {{ wells_nets | join(" ") }} vco10g_pair_wells

.control
set num_threads=1
set numdgt=12
op
{% for name, hertz in frequencies %}
ac lin 1 {{ hertz }} {{ hertz }}
let y = (i(vn) - i(vp))/2
let q_{{ name }} = imag(y)/real(y)
print q_{{ name }}
{% endfor %}
.endc

.end
