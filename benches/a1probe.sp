ea gain probe
.include ../cells/farrail.spice
VIN vin 0 {vdd}
VINN inn 0 0.6
VINP inp 0 0.6
VBR vbr 0 1.8
IB vbr ibias 5u
XEA vin 0 inp inn out ibias pbias farrail_ea
.control
set num_threads=1
dc VINP 0.57 0.63 0.0001
let a1 = deriv(v(out))
meas dc a1_lo find a1 when v(out)=0.33
meas dc a1_mid find a1 when v(out)=0.6
meas dc a1_hi find a1 when v(out)=0.97
meas dc vmid find v(inp) when v(out)=0.6
alter VINP dc=$&vmid
op
let gm2 = @m.xea.xm2a.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds2 = @m.xea.xm2a.msky130_fd_pr__pfet_01v8_lvt[gds]
let gmb2 = @m.xea.xm2a.msky130_fd_pr__pfet_01v8_lvt[gmbs]
let gds4 = @m.xea.xm4.msky130_fd_pr__nfet_01v8[gds]
let id2 = @m.xea.xm2a.msky130_fd_pr__pfet_01v8_lvt[id]
let gdst = @m.xea.xmt1.msky130_fd_pr__pfet_01v8[gds]
print gm2 gds2 gmb2 gds4 id2 gdst v(xea.tail)
.endc
.end
