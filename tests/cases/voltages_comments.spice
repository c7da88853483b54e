.subckt two_devices d1 d2 g
* two kit devices and a capacitor
xm1 d1 g
* a comment between a card and its continuation
+ inner 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm2 d2 g inner 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
  * an indented comment
xc1 d1 d2 cap_cmim w=5u l=5u m=1
.ends
