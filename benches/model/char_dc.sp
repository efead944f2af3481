farrail model characterisation, first-stage swing and slew current
.include corner.sp
.include levels.sp
.include core_mil.sp

* core with VOUT held, the pass device's drain on a source of its own, MIL brought out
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
VO vo 0 {vout2}

* FB 0.1 and 0.2 V above VREF and 0.2 V below it
VFBH fbh 0 0.8
VFBM fbm 0 0.7
VFBL fbl 0 0.4

* GATE free: the ceiling at two overdrives and the floor of its swing
XH vin vref vbr en fbh gh vo vo mh held
XM vin vref vbr en fbm gm vo vo mm held
XL vin vref vbr en fbl gl vo vo ml held

* GATE held at the 1 mA level, FB 0.4 and 0.5 V either side of VREF: the slew currents
VGS4 gs4 0 {gate2}
VGS5 gs5 0 {gate2}
VGK4 gk4 0 {gate2}
VGK5 gk5 0 {gate2}
VFS4 fs4 0 1.0
VFS5 fs5 0 1.1
VFK4 fk4 0 0.2
VFK5 fk5 0 0.1
XS4 vin vref vbr en fs4 gs4 vo vo ms4 held
XS5 vin vref vbr en fs5 gs5 vo vo ms5 held
XK4 vin vref vbr en fk4 gk4 vo vo mk4 held
XK5 vin vref vbr en fk5 gk5 vo vo mk5 held

* pass device off and MIL 10 mV above VOUT: the keeper's conductance
VGP gp 0 {vdd}
VMP mp 0 {vout2 + 0.01}
XP vin vref vbr en fbm gp vo vo mp held

.control
op
let ceiling = v(gh)
let ceiling_low = v(gm)
let floor = v(gl)
let isource4 = i(VGS4)
let isource = i(VGS5)
let isink4 = -i(VGK4)
let isink = -i(VGK5)
let gkeep = -i(VMP) / 0.01
set wr_singlescale
set wr_vecnames
wrdata dc.dat ceiling ceiling_low floor isource4 isource isink4 isink gkeep
.endc
.end
