farrail model characterisation, the release clamp's response to steps of the FB overdrive
.include corner.sp
.include levels.sp
.include core_mil.sp
.include clamp_step.sp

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

* FB stepped from VREF to just past the clamp's onset and to well past it, and back, 1 ns edges
VF1 f1 vref pwl(0 0 50n 0 51n {clamp_near} 350n {clamp_near} 351n 0 500n 0)
VF2 f2 vref pwl(0 0 50n 0 51n {clamp_far} 350n {clamp_far} 351n 0 500n 0)

* GATE and VOUT held at the 0.1 mA level, the current into the core's VOUT pin
VGC gc 0 {gate1}
VDC dr 0 {vout1}
VO1 o1 0 {vout1}
VO2 o2 0 {vout1}
X1 vin vref vbr en f1 gc o1 dr m1 held
X2 vin vref vbr en f2 gc o2 dr m2 held

.control
set wr_singlescale
set wr_vecnames
save v(f1) v(f2) v(vref) i(VO1) i(VO2)
tran 1n 500n 0 1n
let overdrive1 = v(f1) - v(vref)
let overdrive2 = v(f2) - v(vref)
let ipin1 = -i(VO1)
let ipin2 = -i(VO2)
wrdata clamp.dat overdrive1 ipin1 overdrive2 ipin2
.endc
.end
