device voltages, tt, highest band

.lib cornerMOSlv.lib mos_tt
.lib cornerDIO.lib dio_tt
.include core.inc
.temp 27

.param vdd=1.2
.param itail=4m
.param vtune=0.3

* tank Q of 12 at 11.7 GHz from the parallel resistance alone
.param lhalf=0.3n
.param rhalf=265

* ideal capacitance trimmed for 11.7 GHz with the pair and bank A at VTUNEP = 0.3 V
.param cideal=131f
.param cideal_isolated=122f

vdd vdd 0 {vdd}
vtune vtune 0 {vtune}

* planned ties, bodies on VSS
l1s vdd outps {lhalf}
l2s vdd outns {lhalf}
r1s vdd outps {rhalf}
r2s vdd outns {rhalf}
c1s outps 0 {2*cideal}
c2s outns 0 {2*cideal}
xpairs outps outns tails 0 study_pair
xbanks outps outns vtune 0 study_bank_a
itails tails 0 {itail}
ikicks outps outns pwl(0 0 1n 0 1.01n 10u 1.02n 0)

* isolated p-wells
l1i vdd outpi {lhalf}
l2i vdd outni {lhalf}
r1i vdd outpi {rhalf}
r2i vdd outni {rhalf}
c1i outpi 0 {2*cideal_isolated}
c2i outni 0 {2*cideal_isolated}
xpairi outpi outni taili taili study_pair
xbanki outpi outni vtune vtune study_bank_a
* the well size is an estimate for a common-centroid pair of 2 x 100 um
xwelli taili vdd 0 isolbox w=25u l=15u
itaili taili 0 {itail}
ikicki outpi outni pwl(0 0 1n 0 1.01n 10u 1.02n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 20n 0 1p
wrdata tail_4ma.txt v(outps) v(outns) v(tails) v(outpi) v(outni) v(taili) v(vtune) v(vdd)
.endc
.end
