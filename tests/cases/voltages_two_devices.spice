.subckt two_devices d1 d2 g
xm1 d1 g inner 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm2 d2 g inner 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xc1 d1 d2 cap_cmim w=5u l=5u m=1
.ends
