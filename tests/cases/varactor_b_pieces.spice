* bank B netlist in Magic's manner: port pieces, inner nets, a continuation line
.subckt vco10g_varactor_b OUTP OUTN VTUNEN VSS
X0 VSS__label3xt2 gp VSS__label3xt1 VSS sg13_lv_nmos w=1u
+ l=0.5u
X1 OUTP__label0xt0 gp cap_cmim l=7u w=7u
Rw0 OUTP OUTP__label0xt0 1.04806
C0 gp VTUNEN 1e-16
.ends
