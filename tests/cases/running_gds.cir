one device of vco10g_pair at the static point of the running bench: gds at .op and by finite difference

.include corner.inc
.include bias.inc

* the static point, drain and gate at VDD and half the static tail current out of the source and bulk
vdd vdd 0 dc {vdd}
xstatic vdd vdd tail tail sg13_lv_nmos w=100u l=0.13u ng=32 m=1
itail tail 0 dc {i_half}

* the same device with its source and bulk held at the static TAIL voltage
vd drain 0 dc {vdd}
vg gate 0 dc {vdd}
vs source 0 dc 0
xheld drain gate source source sg13_lv_nmos w=100u l=0.13u ng=32 m=1

.control
set num_threads=1
set numdgt=12

op
let v_tail = v(tail)
print v_tail
alter vs dc = v_tail

op
let i_drain = -i(vd)
print i_drain
let gds_op = @n.xheld.nsg13_lv_nmos[gds]
print gds_op

* drain current at VDD - 5 mV and VDD + 5 mV
dc vd 1.195 1.205 0.005
let i_step = -i(vd)
let gds_step = (i_step[2] - i_step[0])/0.01
print gds_step
.endc

.end
