farrail line step
.include ../cells/farrail.spice
.include benches/fixture.sp
.param iload=1m

* enable
VEN ens 0 1.8
REN ens en 100

* step the supply between 1.62 and 1.98 V with 1 us edges
* The step source sits in series with the fixture's supply, so the ends are the same at every corner.
VSTEP vline vin pwl(0 {1.62-vdd} 10u {1.62-vdd} 11u {1.98-vdd} 40u {1.98-vdd} 41u {1.62-vdd})

* load
ILD vout 0 {iload}

XDUT vline 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) v(vline)
tran 5n 70u 0 5n
let vout = v(vout)
let vin = v(vline)
set wr_singlescale
set wr_vecnames
wrdata line.dat vout vin
.endc
.end
