* two fingers of each device as Magic writes them, one of each with drain and source swapped
.subckt vco10g_pair OUTP OUTN TAIL VDD VSS
X0 TAIL__label2xt1 OUTN__label1xt31 OUTP__label0xt14 TAIL__label2xt58 sg13_lv_nmos ad=0.59375p pd=3.505u
+ as=0.59375p ps=3.505u w=3.125u l=0.13u pre_layout=0
X1 TAIL__label2xt20 OUTP__label0xt26 OUTN__label1xt5 TAIL__label2xt19 sg13_lv_nmos w=3.125u l=0.13u pre_layout=0
X2 OUTN__label1xt11 OUTP__label0xt16 TAIL__label2xt52 TAIL__label2xt53 sg13_lv_nmos w=3.125u l=0.13u pre_layout=0
X3 OUTP__label0xt5 OUTN__label1xt28 TAIL__label2xt13 TAIL__label2xt64 sg13_lv_nmos w=3.125u l=0.13u pre_layout=0
R0 OUTP OUTP__label0xt5 0.5
.ends vco10g_pair
