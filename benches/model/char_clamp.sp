farrail model characterisation, the release clamp's response to a step of the FB overdrive
.include corner.sp
.include levels.sp
.include core_mil.sp
.include clamp_step.sp

* core with GATE and VOUT held, the pass device's drain on a source of its own, MIL brought out
.subckt held vin vref vbr en fb gate vout drain mil
IB vbr ibias 5u
RB vbr ibias 10meg
Xcore vin 0 vref fb gate vout ibias en mil farrail_core_mil
Xpass vin gate drain farrail_pass
.ends

* supply, reference, bias rail and enable
VIN vin 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
VEN en 0 1.8

* FB stepped from VREF to past the clamp's onset and back, 1 ns edges
VFD fd vref pwl(0 0 50n 0 51n {clamp_step} 350n {clamp_step} 351n 0 500n 0)

* GATE and VOUT held at the 0.1 mA level, the current into the core's VOUT pin
VGC gc 0 {gate1}
VOC oc 0 {vout1}
VDC dr 0 {vout1}
XC vin vref vbr en fd gc oc dr mc held

.control
set wr_singlescale
set wr_vecnames
save v(fd) v(vref) i(VOC)
tran 0.5n 500n 0 0.5n
let overdrive = v(fd) - v(vref)
let ipin = -i(VOC)
wrdata clamp.dat overdrive ipin
.endc
.end
