farrail model characterisation, the first stage's output current against GATE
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
VOA oa 0 {vout1}

* FB at five overdrives, each set against the reference node
VF1 f1 vref -0.1
VF2 f2 vref -0.04
VF3 f3 vref 0
VF4 f4 vref 0.04
VF5 f5 vref 0.1

* GATE ramped from rail to rail through a meter for each
* The ramp over 10 ms in a transient stands in for a .dc sweep, as in the FB sweep; GATE's
* capacitance, mostly Cc, draws under 2 nA at this rate.
VGA ga 0 pwl(0 0 10m {vdd})
VM1 ga g1 0
VM2 ga g2 0
VM3 ga g3 0
VM4 ga g4 0
VM5 ga g5 0
X1 vin vref vbr en f1 g1 oa oa m1 held
X2 vin vref vbr en f2 g2 oa oa m2 held
X3 vin vref vbr en f3 g3 oa oa m3 held
X4 vin vref vbr en f4 g4 oa oa m4 held
X5 vin vref vbr en f5 g5 oa oa m5 held

.control
set wr_singlescale
set wr_vecnames
save v(ga) v(vref) v(f1) v(f2) v(f3) v(f4) v(f5) i(VM1) i(VM2) i(VM3) i(VM4) i(VM5)
tran 125u 10m 0 125u
let vg = v(ga)
let d1 = v(f1) - v(vref)
let d2 = v(f2) - v(vref)
let d3 = v(f3) - v(vref)
let d4 = v(f4) - v(vref)
let d5 = v(f5) - v(vref)
let i1 = -i(VM1)
let i2 = -i(VM2)
let i3 = -i(VM3)
let i4 = -i(VM4)
let i5 = -i(VM5)
wrdata stage.dat vg d1 d2 d3 d4 d5 i1 i2 i3 i4 i5
.endc
.end
