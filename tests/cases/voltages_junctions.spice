* the pieces vss__a_1t* stand for the wire pieces of one net in an rc extraction
.subckt junctions dn sn nb dp sp pb dt dw vss
xmn dn g sn nb sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmp dp g sp pb sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xmt dt g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xmw dw g vss__a_1t2 vss__a_1t3 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
rw1 vss vss__a_1t2 1
rw2 vss vss__a_1t3 1
.ends
