* the coarse unit without its B port
.subckt vco10g_coarse_unit P N VDD VSS
XC1 P BP1 cap_cmim w=5.8u l=5.8u m=1
XC2 N BP2 cap_cmim w=5.8u l=5.8u m=1
.ends
