farrail model characterisation, first-stage swing and slew current
.include corner.sp
.include levels.sp

* core with VOUT held, the pass device's drain on a source of its own
.subckt held vin vref vbr en fb gate vout drain
IB vbr ibias 5u
RB vbr ibias 10meg
Xcore vin 0 vref fb gate vout ibias en farrail_core
Xpass vin gate drain farrail_pass
.ends

* supply, reference, bias rail and enable
VIN vin 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
VEN en 0 1.8
VO vo 0 {vout2}

* FB 0.2 V above and below VREF steers the whole tail to one side, 0.1 V above most of it
VFBH fbh 0 0.8
VFBM fbm 0 0.7
VFBL fbl 0 0.4

* GATE free: the ceiling at two overdrives and the floor of its swing
XH vin vref vbr en fbh gh vo vo held
XM vin vref vbr en fbm gm vo vo held
XL vin vref vbr en fbl gl vo vo held

* GATE held at the 1 mA level: the largest currents into and out of it
VGS gs 0 {gate2}
VGK gk 0 {gate2}
XS vin vref vbr en fbh gs vo vo held
XK vin vref vbr en fbl gk vo vo held

.control
op
let ceiling = v(gh)
let ceiling_low = v(gm)
let floor = v(gl)
let isource = i(VGS)
let isink = -i(VGK)
set wr_singlescale
set wr_vecnames
wrdata dc.dat ceiling ceiling_low floor isource isink
.endc
.end
