farrail model characterisation, closed-loop operating points
.include corner.sp

* regulator with ammeters on the core's supply and output pins
.subckt regulator vin vref vbr en vout gate fb params: iload=1m
VSC vin vinc 0
VSP vin vinp 0
VSO vout voutc 0
IB vbr ibias 5u
RB vbr ibias 10meg
Xcore vinc 0 vref fb gate voutc ibias en rn farrail_core
Xpass vinp gate vout rn farrail_pass
Xdiv vout fb 0 farrail_div
ILD vout 0 {iload}
.ends

* supply, reference, bias rail and enable
VIN vin 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
VEN en 0 1.8

* the load points
XR1 vin vref vbr en vout1 gate1 fb1 regulator iload=0.1m
XR2 vin vref vbr en vout2 gate2 fb2 regulator iload=1m
XR3 vin vref vbr en vout3 gate3 fb3 regulator iload=2m

.control
op
let vin = v(vin)
let vref = v(vref)
let vout1 = v(vout1)
let vout2 = v(vout2)
let vout3 = v(vout3)
let gate1 = v(gate1)
let gate2 = v(gate2)
let gate3 = v(gate3)
let fb1 = v(fb1)
let fb2 = v(fb2)
let fb3 = v(fb3)
let ip1 = v.xr1.vsp#branch
let ip2 = v.xr2.vsp#branch
let ip3 = v.xr3.vsp#branch
let icore1 = v.xr1.vsc#branch
let icore2 = v.xr2.vsc#branch
let icore3 = v.xr3.vsc#branch
let iout1 = v.xr1.vso#branch
let iout2 = v.xr2.vso#branch
let iout3 = v.xr3.vso#branch
set wr_singlescale
set wr_vecnames
wrdata op.dat vin vref vout1 vout2 vout3 gate1 gate2 gate3 fb1 fb2 fb3 ip1 ip2 ip3 icore1 icore2 icore3 iout1 iout2 iout3
.endc
.end
