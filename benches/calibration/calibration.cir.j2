{{ cell }} on {{ tail }} at {{ code }} in the sizing's tank, {{ corner }}: loop gain from a kick

.include corner.inc
.include pair.spice
.include wells.spice
.include tail.spice
* The kit's isolbox has a false DC solution with its inner diode in breakdown, which the default relative
* tolerance of 1e-3 accepts; 1e-5 rejects it, and the bench still checks the current through the well.
.option reltol=1e-5
* vntol is {{ tolerance.vntol_nv }} nV, a hundredth of the fit's {{ tolerance.floor_uv }} uV floor, so that the voltage
* tolerance lies far under the tail of a decaying envelope. It cost a probe under 20 % in run time.
* abstol stays at 1 pA, since 1 fA moved a probe's loop gain by 1e-4 and took four times as long.
.option vntol={{ tolerance.vntol }}

vdd vdd 0 dc {vdd}

* the ideal tank, {{ tank.inductance_ph }} pH, {{ tank.capacitance_ff }} fF and {{ tank.resistance_ohm }} ohm
* differential, split into two grounded halves on VDD
l1 vdd outp {{ tank.side_inductance }}
l2 vdd outn {{ tank.side_inductance }}
r1 vdd outp {{ tank.side_resistance }}
r2 vdd outn {{ tank.side_resistance }}
c1 outp 0 {{ tank.side_capacitance }}
c2 outn 0 {{ tank.side_capacitance }}
* The kick is a trapezoid of {{ kick.current_ua }} uA with {{ kick.edge_ps }} ps edges and {{ kick.flat_ps }} ps
* flat. Its area is {{ kick.current_ua }} uA times {{ kick.flat_ps }} ps plus two edges of {{ kick.edge_ps }} ps
* at half height, {{ kick.charge_fc }} fC.
ikick outn outp dc 0 pwl({{ kick.points }})

xpair {{ pair_nets | join(" ") }} {{ cell }}
* the current through the pair's isolated well, through a source of 0 V
vwells tail tail_wells dc 0
xpairwells {{ wells_nets | join(" ") }} {{ cell }}_wells
{% for bit in bits %}
vbit{{ bit.index }} b{{ bit.index }} 0 dc {{ "{vdd}" if bit.set else "0" }}
{% endfor %}
xtail {{ tail_nets | join(" ") }} {{ tail }}

.control
set num_threads=1
set numdgt=12

* The run lasts {{ transient.periods }} periods of the prediction's {{ transient.frequency_ghz }} GHz. In the probe's
* tank, with a Q of about 5, a loop gain of 0.85 decays from the kick's 0.13 mV to the fit's floor in
* about 50 periods, and a loop gain near 1 rings through all of them. The step stays at or under
* {{ transient.max_step_ps }} ps, about 1/100 of the period. A step of 0.5 ps moved a probe's loop gain by 1e-4.
tran {{ transient.step }} {{ transient.stop }} 0 {{ transient.max_step }}
set wr_singlescale
set wr_vecnames
wrdata {{ waveform }} v(outp) v(outn) i(vwells)
.endc

.end
