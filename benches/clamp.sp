farrail release clamp loop
.include ../cells/farrail.spice
.include benches/fixture.sp
.param iload=-0.3m

* enable
VEN ens 0 1.8
REN ens en 100

* load sourcing into VOUT, so the pass device is off and the clamp carries the current
ILD vout 0 {iload}

* regulator with the loop broken at the feedback input, as in the ac testbench
Xcore vin 0 vref fbin gate vout ibias en rn farrail_core
Xpass vin gate vout rn farrail_pass
Xdiv vout fbret 0 farrail_div
VINJ fbin fbret dc 0 ac 1
IINJ 0 fbret dc 0 ac 0

.control
set num_threads=1
save v(fbin) v(fbret) v(vout) i(VINJ)
set wr_singlescale
set wr_vecnames

* output at the operating point
op
let vout_op = v(vout)
wrdata op.dat vout_op

* loop gain, voltage then current injection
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
.endc
.end
