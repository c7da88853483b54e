voltage check case, a made-up kit whose device lists its gate first
.lib cornerMOSlv.lib mos_tt
xm1 g d s b nokit_nmos w=1u l=0.13u
.end
