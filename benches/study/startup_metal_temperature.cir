start-up against spiral temperature, slow_hot, lowest band

.lib cornerMOSlv.lib mos_ss
.include core.inc
.temp 125

.param vdd=1.14
.param itail=2m
.param lhalf=0.3n
.param cideal=430f

* tank Q of 7 at 8.5 GHz with 40 % of the loss in the spiral's series resistance
.param rhalf=186.9
.param rspiral=0.915

* TopMetal2 sheet resistance, first-order coefficient of the process specification
.param tc_topmetal2=3.8e-3
.param metal_factor={1+tc_topmetal2*(125-27)}

* the ideal tails ramp with the supply so that they never pull a common source below ground
vdd vdd 0 pwl(0 0 1n {vdd})
vtune vtune 0 0.3

* spiral resistance at 27 C
l1a vdd spiralpa {lhalf}
l2a vdd spiralna {lhalf}
rspiral1a spiralpa outpa {rspiral}
rspiral2a spiralna outna {rspiral}
r1a vdd outpa {rhalf}
r2a vdd outna {rhalf}
c1a outpa 0 {2*cideal}
c2a outna 0 {2*cideal}
xpaira outpa outna taila 0 study_pair
xbanka outpa outna vtune 0 study_bank_a
itaila taila 0 pwl(0 0 1n {itail})
ikicka outpa outna pwl(0 0 1n 0 1.01n 10u 1.02n 0)

* spiral resistance at 125 C, direct-current factor
l1b vdd spiralpb {lhalf}
l2b vdd spiralnb {lhalf}
rspiral1b spiralpb outpb {rspiral*metal_factor}
rspiral2b spiralnb outnb {rspiral*metal_factor}
r1b vdd outpb {rhalf}
r2b vdd outnb {rhalf}
c1b outpb 0 {2*cideal}
c2b outnb 0 {2*cideal}
xpairb outpb outnb tailb 0 study_pair
xbankb outpb outnb vtune 0 study_bank_a
itailb tailb 0 pwl(0 0 1n {itail})
ikickb outpb outnb pwl(0 0 1n 0 1.01n 10u 1.02n 0)

* spiral resistance at 125 C, skin-limited factor
l1c vdd spiralpc {lhalf}
l2c vdd spiralnc {lhalf}
rspiral1c spiralpc outpc {rspiral*sqrt(metal_factor)}
rspiral2c spiralnc outnc {rspiral*sqrt(metal_factor)}
r1c vdd outpc {rhalf}
r2c vdd outnc {rhalf}
c1c outpc 0 {2*cideal}
c2c outnc 0 {2*cideal}
xpairc outpc outnc tailc 0 study_pair
xbankc outpc outnc vtune 0 study_bank_a
itailc tailc 0 pwl(0 0 1n {itail})
ikickc outpc outnc pwl(0 0 1n 0 1.01n 10u 1.02n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 60n 0 1p
wrdata tail_2ma.txt v(outpa) v(outna) v(outpb) v(outnb) v(outpc) v(outnc)
alter @itaila[pwl] = [ 0 0 1n 2.4m ]
alter @itailb[pwl] = [ 0 0 1n 2.4m ]
alter @itailc[pwl] = [ 0 0 1n 2.4m ]
tran 1p 60n 0 1p
wrdata tail_2p4ma.txt v(outpa) v(outna) v(outpb) v(outnb) v(outpc) v(outnc)
.endc
.end
