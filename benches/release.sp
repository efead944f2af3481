farrail load release
.include ../cells/farrail.spice
.include benches/fixture.sp

* enable
VEN ens 0 1.8
REN ens en 100

* 1 to 0.1 mA with 100 ns edges
VLD vout vld 0
ILD vld 0 pwl(0 1m 10u 1m 10.1u 0.1m)

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) i(VLD)
tran 2n 40u
let vout = v(vout)
let iload = i(VLD)
set wr_singlescale
set wr_vecnames
wrdata release.dat vout iload
.endc
.end
