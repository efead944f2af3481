farrail power-down current
.include ../cells/farrail.spice

* supply, reference and bias
VIN vin 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
IB vbr ibias 5u
RB vbr ibias 10meg

* enable, falling at 2 us
VEN ens 0 pwl(0 1.8 2u 1.8 2.001u 0)
REN ens en 100

* decoupling, 200 pF
XC1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC5 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC6 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC7 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC8 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC9 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC10 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) i(vin) v(xdut.gate) v(xdut.xcore.mil) v(xdut.xcore.zg) v(xdut.xcore.pbias) v(xdut.xcore.xea.tail) v(xdut.xcore.xea.dio) v(ibias)
tran 10n 80u 0 10n

* write the waveforms
set wr_singlescale
set wr_vecnames
let ivin = -i(vin)
let vout = v(vout)
let gate = v(xdut.gate)
let mil = v(xdut.xcore.mil)
let zg = v(xdut.xcore.zg)
let pbias = v(xdut.xcore.pbias)
let tail = v(xdut.xcore.xea.tail)
let dio = v(xdut.xcore.xea.dio)
let ib = v(ibias)
wrdata pd.dat ivin vout gate mil zg pbias tail dio ib
.endc
.end
