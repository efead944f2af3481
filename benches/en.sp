farrail enable input
.include ../cells/farrail.spice
.include benches/fixture.sp

* EN swept from 0 to the supply in 400 steps
VEN en 0 0
.csparam top={vdd}
.csparam step={vdd/400}

* 0.1 mA at 1.2 V, as a resistor so that VOUT rests at 0 V while disabled
RLD vout 0 12k

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) i(VIN)
dc VEN 0 $&top $&step

* write the sweep
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let ivin = -i(VIN)
wrdata en.dat vout ivin
.endc
.end
