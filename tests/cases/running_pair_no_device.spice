* the pair's gates on the wrong nets
.subckt vco10g_pair OUTP OUTN TAIL VDD VSS
XMA OUTP OUTP TAIL TAIL sg13_lv_nmos w=100u l=0.13u ng=32 m=1
XMB OUTN OUTN TAIL TAIL sg13_lv_nmos w=100u l=0.13u ng=32 m=1
.ends
