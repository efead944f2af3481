farrail model characterisation, the stage's steering and the core's VOUT pin against the FB overdrive
.include corner.sp
.include levels.sp
.include core_mil.sp

* core with GATE and VOUT held, the pass device's drain on a source of its own, MIL brought out
.subckt held vin vref vbr en fb gate vout drain mil
IB vbr ibias 5u
RB vbr ibias 10meg
Xcore vin 0 vref fb gate vout ibias en rn mil farrail_core_mil
Xpass vin gate drain rn farrail_pass
.ends

* supply, reference, bias rail and enable
VIN vin 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
VEN en 0 1.8

* FB ramped against the reference node itself, from 0.5 V below it to 0.5 V above
* A ramp over 1 ms in a transient stands in for a .dc sweep, which converges every point from the
* start under signoff's HSPICE compatibility and takes four times as long; FB's capacitance draws
* well under 1 nA at this rate.
VFD fd vref pwl(0 -0.5 1m 0.5)

* GATE held at half the supply, where both output mirrors are saturated: the stage's current
VGT gt 0 {vdd / 2}
VOT ot 0 {vout2}
XT vin vref vbr en fd gt ot ot mt held

* GATE held at the 0.1 mA level: the current into the core's VOUT pin
VGC gc 0 {gate1}
VOC oc 0 {vout1}
VDC dr 0 {vout1}
XC vin vref vbr en fd gc oc dr mc held

.control
set wr_singlescale
set wr_vecnames
save v(fd) v(vref) i(VGT) i(VOC)
tran 2u 1m 0 2u
let overdrive = v(fd) - v(vref)
let istage = i(VGT)
let ipin = -i(VOC)
wrdata fb.dat overdrive istage ipin
.endc
.end
