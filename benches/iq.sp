farrail quiescent current
.include ../cells/farrail.spice
.include benches/fixture.sp

* sense the bias current
VIB ibias ibiasp 0

* enable at 1 us
VEN ens 0 pwl(0 0 1u 0 1.001u 1.8)
REN ens en 100

* integrate with gear, since the trapezoidal rule rings in the supply current at a fixed step
.option method=gear

XDUT vin 0 vout vref ibiasp en farrail

.control
set num_threads=1
save i(vin) i(vib) v(vout)
tran 10n 20u 0 10n

* write the waveforms
set wr_singlescale
set wr_vecnames
let ivin = -i(vin)
let ibias = i(vib)
let vout = v(vout)
wrdata iq.dat ivin ibias vout
.endc
.end
