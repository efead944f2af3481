farrail model characterisation, loop gain and second pole on the transistors
.include corner.sp
.include fixture.sp

* enable and load
VEN ens 0 1.8
REN ens en 100
ILD vout 0 0.1m

* regulator with the loop broken at the feedback input, as in the loop-gain testbench
Xcore vin 0 vref fbin gate vout ibias en rn farrail_core
Xpass vin gate vout rn farrail_pass
Xdiv vout fbret 0 farrail_div
VINJ fbin fbret dc 0 ac 1
IINJ 0 fbret dc 0 ac 0

* For the second pole, FB is held by a large capacitor and a current is driven into GATE.
* The capacitor is set to 1 aF until then, so that the loop gain does not see it.
CFB fbin 0 1e-18
IGATE 0 gate dc 0 ac 0

.control
save v(fbin) v(fbret) v(vout) i(VINJ)
set wr_singlescale
set wr_vecnames

* 0.1 mA: loop gain by voltage, then current injection, then GATE to VOUT with FB held
alter VINJ acmag = 1
alter IINJ acmag = 0
alter IGATE acmag = 0
alter CFB capacitance = 1e-18
ac dec 20 10 1g
let tv = -v(fbret) / v(fbin)
alter VINJ acmag = 0
alter IINJ acmag = 1
ac dec 20 10 1g
let ix = -i(VINJ)
alter IINJ acmag = 0
alter IGATE acmag = 1
alter CFB capacitance = 1
ac dec 20 10 1g
let tv_db = db(ac1.tv)
let tv_deg = 180 / pi * cph(ac1.tv)
let ix_db = db(ac2.ix)
let ix_deg = 180 / pi * cph(ac2.ix)
let z_db = db(v(vout))
let z_deg = 180 / pi * cph(v(vout))
wrdata loop1.dat tv_db tv_deg ix_db ix_deg z_db z_deg

* the same at 2 mA
alter ILD dc = 2m
alter VINJ acmag = 1
alter IINJ acmag = 0
alter IGATE acmag = 0
alter CFB capacitance = 1e-18
ac dec 20 10 1g
let tv = -v(fbret) / v(fbin)
alter VINJ acmag = 0
alter IINJ acmag = 1
ac dec 20 10 1g
let ix = -i(VINJ)
alter IINJ acmag = 0
alter IGATE acmag = 1
alter CFB capacitance = 1
ac dec 20 10 1g
let tv_db = db(ac4.tv)
let tv_deg = 180 / pi * cph(ac4.tv)
let ix_db = db(ac5.ix)
let ix_deg = 180 / pi * cph(ac5.ix)
let z_db = db(v(vout))
let z_deg = 180 / pi * cph(v(vout))
wrdata loop3.dat tv_db tv_deg ix_db ix_deg z_db z_deg
.endc
.end
