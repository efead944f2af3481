farrail loop gain and supply rejection
.include ../cells/farrail.spice
.include benches/fixture.sp
.param iload=2m

* enable
VEN ens 0 1.8
REN ens en 100

* load
ILD vout 0 {iload}

* regulator with the loop broken at the feedback input
* The divider stays in place, so its current and loading are in the loop. Voltage
* and current are injected in turn and combined, because the pair's input
* capacitance against the divider makes voltage injection alone read high above
* a few MHz.
Xcore vin 0 vref fbin gate vout ibias en rn farrail_core
Xpass vin gate vout rn farrail_pass
Xdiv vout fbret 0 farrail_div
VINJ fbin fbret dc 0 ac 1
IINJ 0 fbret dc 0 ac 0

.control
set num_threads=1
save v(fbin) v(fbret) v(vout) v(vin) i(VINJ)
set wr_singlescale
set wr_vecnames

* output at the operating point, the same one that the ac analyses linearise about
op
let vout_op = v(vout)
wrdata op.dat vout_op

* loop gain, voltage then current injection
* The figures script combines Tv and the current towards the pair into the loop gain.
ac dec 20 10 1g
let tv = -v(fbret) / v(fbin)
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 20 10 1g
let tv = ac1.tv
let ix = -i(VINJ)
let tv_db = db(tv)
let tv_deg = 180 / pi * cph(tv)
let ix_db = db(ix)
let ix_deg = 180 / pi * cph(ix)
wrdata loop.dat tv_db tv_deg ix_db ix_deg

* supply rejection with the loop closed
alter IINJ acmag=0
alter VIN acmag=1
ac dec 20 10 1g
let psrr_db = -db(v(vout) / v(vin))
wrdata psrr.dat psrr_db
.endc
.end
