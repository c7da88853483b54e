voltage check case, junctions of an NMOS and a PMOS and of terminals tied to their bodies
.lib cornerMOSlv.lib mos_tt
.include voltages_junctions.spice
.temp 27
xdut dn sn nb dp sp pb dt dw 0 junctions
xtop dx g nb__a_1t0 nb__a_1t1 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.end
