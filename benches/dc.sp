farrail output over load
.include ../cells/farrail.spice
.include benches/fixture.sp

* enable
VEN ens 0 1.8
REN ens en 100

* load
ILD vout 0 0.1m

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout)
dc ILD 0.1m 2m 0.05m
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata dc.dat vout
.endc
.end
