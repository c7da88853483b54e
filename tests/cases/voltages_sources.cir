voltage check case, ideal sources on a kit device
.lib cornerMOSlv.lib mos_tt
.temp 27

.subckt holder d g b
xm1 d g mid b sg13_lv_nmos w=1u l=0.13u ng=1 m=1
rmid mid 0 2k
.ends

vd d 0 sin(0.6 0.5 2g)
vg g 0 sin(0.4 -1.0 2g)
vb b 0 -0.2
xdut d g b holder

.control
set num_threads=1
tran 1p 2n 0 1p
write sources.raw
.endc
.end
