farrail model characterisation, current into the core's VOUT pin against the FB overdrive
.include corner.sp
.include levels.sp
.include core_mil.sp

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

* GATE held at the 0.1 mA level, FB swept: the current into the core's VOUT pin
VFC fc 0 0.6
VGC gc 0 {gate1}
VOC oc 0 {vout1}
VDC dr 0 {vout1}
XC vin vref vbr en fc gc oc dr mc held

.control
set wr_singlescale
set wr_vecnames
dc VFC 0.5 1.0 0.01
let overdrive = v(fc) - v(vref)
let ipin = -i(VOC)
wrdata clamp.dat overdrive ipin
.endc
.end
