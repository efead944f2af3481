farrail model bench, transistor load step
.include corner.sp
.include fixture.sp

* enable
VEN ens 0 1.8
REN ens en 100

* regulator
Xcore vin 0 vref fb gate vout ibias en rn farrail_core
Xpass vin gate vout rn farrail_pass
Xdiv vout fb 0 farrail_div

* 0.1 to 1 mA with 100 ns edges
VLD vout vld 0
ILD vld 0 pwl(0 0.1m 2u 0.1m 2.1u 1m)

.control
save v(vout) i(VLD)
tran 2n 10u
let vout = v(vout)
let iload = i(VLD)
set wr_singlescale
set wr_vecnames
wrdata step_transistors.dat vout iload
.endc
.end
