* made-up model card for the voltage check's tests; no process stands behind it
.model nokit_psp psp103va type = +1
+ VGS_MAX = 1.0 VGD_MAX = 1.2 VGB_MAX = 1.4
+ VDS_MAX = 1.1 VDB_MAX = 1.3 VSB_MAX = 1.5

* a second model of the same device with one tighter limit, which the device takes
.model nokit_psp_rf pspnqs103va type = +1
+ VGS_MAX = 1.0 VGD_MAX = 1.2 VGB_MAX = 1.4
+ VDS_MAX = 1.1 VDB_MAX = 1.3 VSB_MAX = 1.45

.model nokit_cmim C (TC1=0)
