farrail model bench, transistor release and second step at the worst gap
.include corner.sp
.include fixture.sp
.include gap.sp

* enable
VEN ens 0 1.8
REN ens en 100

* regulator
Xcore vin 0 vref fb gate vout ibias en rn farrail_core
Xpass vin gate vout rn farrail_pass
Xdiv vout fb 0 farrail_div

* 1 mA, release to 0.1 mA at 2 us, back to 1 mA after the gap, 100 ns edges
VLD vout vld 0
ILD vld 0 pwl(0 1m 2u 1m 2.1u 0.1m {2.1u + gap} 0.1m {2.2u + gap} 1m)

.control
save v(vout) i(VLD)
tran 2n $&stop
let vout = v(vout)
let iload = i(VLD)
set wr_singlescale
set wr_vecnames
wrdata gap_transistors.dat vout iload
.endc
.end
