farrail supply rejection, loop closed
.include ../cells/farrail.spice
.include benches/fixture.sp
.param iload=2m

* enable
VEN ens 0 1.8
REN ens en 100

* load
ILD vout 0 {iload}

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) v(vin)

* ripple on the supply
alter VIN acmag=1
ac dec 20 10 100meg
let psrr_db = -db(v(vout) / v(vin))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat psrr_db
.endc
.end
