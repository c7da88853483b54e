* bank B netlist with an element kind that the flattening has no rule for
.subckt vco10g_varactor_b OUTP OUTN VTUNEN VSS
X0 VSS gp VSS VSS sg13_lv_nmos w=1u l=0.5u
D1 VSS gp dmodel
.ends
