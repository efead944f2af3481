farrail output noise
.include ../cells/farrail.spice
.include benches/fixture.sp
.param iload=1m

* enable
VEN ens 0 1.8
REN ens en 100

* load
ILD vout 0 {iload}

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
noise v(vout) VREFS dec 50 100 1meg
setplot noise2
let vnoise_uvrms = onoise_total * 1e6
print vnoise_uvrms
.endc
.end
