vco10g_pair with vco10g_tail at {{ code }} in the bench tank, {{ corner }}: {{ purpose }}

.include corner.inc
.include pair.spice
.include wells.spice
.include tail.spice
* The kit's isolbox has a false DC solution with its inner diode in breakdown, which the default relative
* tolerance of 1e-3 accepts; 1e-5 rejects it, and the bench still checks the current through the well.
.option reltol=1e-5

vdd vdd 0 dc {vdd}

* the bench tank, ideal: {{ tank.inductance_nh }} nH, {{ tank.capacitance_ff }} fF and {{ tank.resistance_ohm }} ohm
* differential, split into two grounded halves on VDD
l1 vdd outp {{ tank.side_inductance }}
l2 vdd outn {{ tank.side_inductance }}
r1 vdd outp {{ tank.side_resistance }}
r2 vdd outn {{ tank.side_resistance }}
c1 outp 0 {{ tank.side_capacitance }}
c2 outn 0 {{ tank.side_capacitance }}
* a short differential kick that starts the oscillation near its final amplitude
ikick outn outp dc 0 pwl(0 0 10p {{ kick }} 30p {{ kick }} 40p 0)

xpair {{ pair_nets | join(" ") }} vco10g_pair
* the current through the pair's isolated well, through a source of 0 V
vwells tail tail_wells dc 0
xpairwells {{ wells_nets | join(" ") }} vco10g_pair_wells
* the tail's own current, through a source of 0 V between the pair's common source and TAIL
vsense tail tail_array dc 0
{% for bit in bits %}
vbit{{ bit.index }} b{{ bit.index }} 0 dc {{ "{vdd}" if bit.set else "0" }}
{% endfor %}
xtail {{ tail_nets | join(" ") }} vco10g_tail

* the same tank alone, for its own resonance
lt1 vdd tp {{ tank.side_inductance }}
lt2 vdd tn {{ tank.side_inductance }}
rt1 vdd tp {{ tank.side_resistance }}
rt2 vdd tn {{ tank.side_resistance }}
ct1 tp 0 {{ tank.side_capacitance }}
ct2 tn 0 {{ tank.side_capacitance }}
itank tn tp dc 0 ac 1

.control
set num_threads=1
set numdgt=12

* static point, tank nodes at VDD
op
let i_static_ua = i(vsense)*1e6
print i_static_ua
let i_wells_static_ua = i(vwells)*1e6
print i_wells_static_ua
{% if devices %}
{% for name in figures %}
let device_{{ name }} = 0
{% for device in devices %}
let device_{{ name }} = device_{{ name }} + @n.xpair.{{ device }}.nsg13_lv_nmos[{{ name }}]
{% endfor %}
print device_{{ name }}
{% endfor %}
{% endif %}

* resonance of the tank alone, where its impedance turns from inductive to capacitive
ac lin {{ tank_sweep.points }} {{ tank_sweep.start }} {{ tank_sweep.stop }}
let reactance = imag(v(tp) - v(tn))
meas ac f_tank_hz when reactance=0 fall=1
print f_tank_hz

* the settled window of the oscillation
tran {{ transient.step }} {{ transient.stop }} {{ transient.start }} {{ transient.max_step }}
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} v(outp) v(outn) v(tail) i(vdd) i(vwells)
.endc

.end
