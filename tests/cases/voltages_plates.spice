* a coarse unit's half in the on state: the plate bp on the MIM cap's MINUS, held at vss by xm1,
* with the divider xm5 and xm8 through dv to vss; xm9 is a series switch whose drain x is neither a
* plate nor a divider node, and the cell side holds a net of its own towards vss
.subckt plates p b vdd vss
xc1 p bp cap_cmim w=5.8u l=5.8u m=1
xm1 bp b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm5 bp vdd dv vss sg13_lv_nmos w=0.15u l=2.5u ng=1 m=1
xm8 dv vdd vss vss sg13_lv_nmos w=0.15u l=2.5u ng=1 m=1
xm9 x b bp vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xside b vdd vss side
.ends

.subckt side b vdd vss
xm1 n b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
