farrail power-down current
.include ../cells/farrail.spice
.include benches/fixture.sp

* disable at 2 us
VEN ens 0 pwl(0 1.8 2u 1.8 2.001u 0)
REN ens en 100

* integrate with gear, since the trapezoidal rule rings in the supply current at a fixed step
.option method=gear

* sense the bias current
VIB ibias ibiasp 0

XDUT vin 0 vout vref ibiasp en farrail

.control
set num_threads=1
save i(vin) i(vib) v(vout)
tran 10n 80u 0 10n

* write the waveforms
set wr_singlescale
set wr_vecnames
let ivin = -i(vin)
let ibias = i(vib)
let vout = v(vout)
wrdata pd.dat ivin ibias vout
.endc
.end
