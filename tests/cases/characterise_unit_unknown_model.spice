* the coarse unit with a switch of a model that no kit on this machine has
.subckt vco10g_coarse_unit P N B VDD VSS
XC1 P BP1 cap_cmim w=5.8u l=5.8u m=1
XC2 N BP2 cap_cmim w=5.8u l=5.8u m=1
XM0 BP1 B BP2 VSS nokit_nmos w=24u l=0.13u ng=8 m=1
.ends
