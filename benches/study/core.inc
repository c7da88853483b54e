.subckt study_pair outp outn tail body
xm1 outp outn tail body sg13_lv_nmos w=100u l=0.13u ng=20
xm2 outn outp tail body sg13_lv_nmos w=100u l=0.13u ng=20
.ends

.subckt study_bank_a outp outn vtune body
xv1 vtune outp vtune body sg13_lv_nmos w=10u l=0.5u
xv2 vtune outn vtune body sg13_lv_nmos w=10u l=0.5u
.ends
