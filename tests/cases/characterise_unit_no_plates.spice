* the coarse unit with its bottom plates named apart from the bench's bp1 and bp2
.subckt vco10g_coarse_unit P N B VDD VSS
XC1 P PLATE1 cap_cmim w=5.8u l=5.8u m=1
XC2 N PLATE2 cap_cmim w=5.8u l=5.8u m=1
XM0 PLATE1 B PLATE2 VSS sg13_lv_nmos w=24u l=0.13u ng=8 m=1
XM1 PLATE1 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 PLATE2 B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
