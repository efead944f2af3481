farrail output noise density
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
noise v(vout) VREFS dec 20 100 1meg

* write the output density
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat density

* print the total over the same band
setplot noise2
let vnoise_uvrms = onoise_total * 1e6
print vnoise_uvrms
.endc
.end
