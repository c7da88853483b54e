* bank B netlist whose subcircuit lacks VTUNEN, for the flattening of ovaltank.layout.extraction
.subckt vco10g_varactor_b OUTP OUTN VSS
X0 VSS gp VSS VSS sg13_lv_nmos w=1u l=0.5u
.ends
