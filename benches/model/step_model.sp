farrail model bench, model load step
.include corner.sp
.include model.sp

* supply and reference
VIN vin 0 {vdd}
VREF vref 0 0.6

* regulator model, decoupling inside
NREG vin 0 vout vref gate mil farrail

* 0.1 to 1 mA with 100 ns edges
VLD vout vld 0
ILD vld 0 pwl(0 0.1m 2u 0.1m 2.1u 1m)

.control
save v(vout) i(VLD)
tran 2n 10u
let vout = v(vout)
let iload = i(VLD)
set wr_singlescale
set wr_vecnames
wrdata step_model.dat vout iload
.endc
.end
