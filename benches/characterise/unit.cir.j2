{{ cell }} alone, {{ state }}: .op bias and differential admittance at {{ corner }}

.include corner.inc
.include cell.spice
{% if wells %}
.include wells.spice
{% endif %}

vdd vdd 0 dc {vdd}
{% for net, level in held.items() %}
vhold_{{ net }} {{ net }} 0 dc {{ "{vdd}" if level == "vdd" else level }}
{% endfor %}

* common mode at VDD, 1 V differential
vp p 0 dc {vdd} ac 0.5
vn n 0 dc {vdd} ac 0.5 180

xdut {{ nets | join(" ") }} {{ cell }}
{% if wells %}
xwells {{ nets | join(" ") }} {{ cell }}_wells
{% endif %}

.control
set num_threads=1

* bias, with each current positive into the cell
op
let i_vdd_ua = -i(vdd)*1e6
echo "i_vdd_ua = $&i_vdd_ua"
{% for net in held %}
let i_{{ net }}_ua = -i(vhold_{{ net }})*1e6
echo "i_{{ net }}_ua = $&i_{{ net }}_ua"
{% endfor %}
{% for node in nodes %}
let v_{{ node }}_v = v(xdut.{{ node }})
echo "v_{{ node }}_v = $&v_{{ node }}_v"
{% endfor %}

* differential admittance, the mean of the current into P and out of N per volt across them
{% for name, hertz in frequencies %}
ac lin 1 {{ hertz }} {{ hertz }}
let y = (i(vn) - i(vp))/2
let c_diff_ff_{{ name }} = imag(y)/(2*pi*{{ hertz }})*1e15
let q_{{ name }} = imag(y)/real(y)
echo "c_diff_ff_{{ name }} = $&c_diff_ff_{{ name }}"
echo "q_{{ name }} = $&q_{{ name }}"
{% endfor %}
.endc

.end
