farrail load step
.include ../cells/farrail.spice
.include benches/fixture.sp

* enable
VEN ens 0 1.8
REN ens en 100

* 0.1 to 1 mA with 100 ns edges
VLD vout vld 0
ILD vld 0 pwl(0 0.1m 10u 0.1m 10.1u 1m)

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) i(VLD)
tran 2n 30u
let vout = v(vout)
let iload = i(VLD)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout iload
.endc
.end
