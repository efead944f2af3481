farrail model characterisation, the first stage's output current against GATE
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

* GATE swept with FB at its 0.1 mA level and 0.1 V above it: the stage's output current
VGA ga 0 0
VMA ga gma 0
VMB ga gmb 0
VFA fa 0 {fb1}
VFB fbb 0 {fb1 + 0.1}
VOA oa 0 {vout1}
XA vin vref vbr en fa gma oa oa ma held
XB vin vref vbr en fbb gmb oa oa mb held

.csparam sweep_low={max(gate3 - 0.1, 0)}
.csparam sweep_high={vdd}

.control
set wr_singlescale
set wr_vecnames
dc VGA $&sweep_low $&sweep_high 0.02
let iout = -i(VMA)
let iout_high = -i(VMB)
wrdata stage.dat iout iout_high
.endc
.end
