* made-up model card for the voltage check's tests; no process stands behind it
.lib mos_tt
.include nokit_mod.lib
.endl mos_tt
