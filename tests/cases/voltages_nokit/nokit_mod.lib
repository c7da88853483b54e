* made-up model card for the voltage check's tests; no process stands behind it
.param rfmode=0

* ports in another order than the model's d g s b, so that the check must map them by name
.subckt nokit_nmos g d s b w=1u l=0.13u
.include nokit_parm.lib
.if (rfmode == 0)
Nnokit d g s b nokit_psp w=w l=l
.else
Nnokit d g s b nokit_psp_rf w=w l=l
.endif
.ends

.subckt nokit_cap plus minus
C1 plus minus nokit_cmim c=1f
.ends
