* vco10g_pair, written for tests/test_pair_wiring.py in the form of signoff's Magic rc netlist
.subckt vco10g_pair OUTP OUTN TAIL VDD VSS
X0 TAIL__label2xt1 OUTN__label1xt3 OUTP__label0xt2 TAIL__label2xt4 sg13_lv_nmos ad=0.59375p pd=3.505u as=0.59375p ps=3.505u w=3.125u l=0.13u pre_layout=0
X1 OUTN__label1xt5 OUTP__label0xt6 TAIL__label2xt1 TAIL__label2xt4 sg13_lv_nmos ad=0.59375p pd=3.505u as=0.59375p ps=3.505u w=3.125u l=0.13u pre_layout=0
Rw0 OUTP OUTP__label0xt2 1.5
Rw1 OUTP OUTP__label0xt6 2.5
Rw2 OUTN OUTN__label1xt3 1.5
Rw3 OUTN OUTN__label1xt5 2.5
Rw4 TAIL TAIL__label2xt1 0.5
Rw5 TAIL__label2xt1 TAIL__label2xt4 0.5
Cw0 OUTN__label1xt3 OUTP__label0xt2 1.5e-15
Cw1 OUTN__label1xt5 OUTP__label0xt6 0.5e-15
Cw2 OUTP__label0xt2 TAIL__label2xt1 3e-15
Cw3 OUTN TAIL 2.75e-15
Cw4 VDD VSS 4e-15
.ends
