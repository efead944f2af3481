farrail model characterisation, the ends of the first stage's swing and the keeper
.include corner.sp
.include levels.sp
.include core_mil.sp

* core with VOUT held, the pass device's drain on a source of its own, MIL brought out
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
VO vo 0 {vout2}

* FB 0.1 V above VREF and 0.2 V below it
VFBM fbm vref 0.1
VFBL fbl vref -0.2

* GATE free: where the stage balances near the top and the bottom of its swing
XM vin vref vbr en fbm gm vo vo mm held
XL vin vref vbr en fbl gl vo vo ml held

* pass device off and MIL 10 mV above VOUT: the keeper's conductance
VGP gp 0 {vdd}
VMP mp 0 {vout2 + 0.01}
XP vin vref vbr en fbm gp vo vo mp held

.control
op
let ceiling = v(gm)
let floor = v(gl)
let gkeep = -i(VMP) / 0.01
set wr_singlescale
set wr_vecnames
wrdata dc.dat ceiling floor gkeep
.endc
.end
