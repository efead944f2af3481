farrail probe
.include ../cells/farrail.spice
.param iload=1m
VIN vin 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
IB vbr ibias 5u
RB vbr ibias 10meg
VEN ens 0 pulse(0 1.8 1u 1n 1n 1 2)
REN ens en 100
XC vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC5 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC6 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC7 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC8 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC9 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XC10 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
ILD vout 0 pwl(0 0 1u 0 1.1u {iload})
XDUT vin 0 vout vref ibias en farrail
.control
set num_threads=1
save all
tran 5n 20u
meas tran vo find v(vout) at=19u
meas tran vg find v(xdut.gate) at=19u
meas tran vfb find v(xdut.fb) at=19u
meas tran vzg find v(xdut.xcore.zg) at=19u
meas tran vmil find v(xdut.xcore.mil) at=19u
meas tran iin find i(VIN) at=19u
meas tran vpk max v(vout)
meas tran vtail find v(xdut.xcore.xea.tail) at=19u
meas tran vpb find v(xdut.xcore.pbias) at=19u
meas tran vdio find v(xdut.xcore.xea.dio) at=19u
meas tran tw when v(vout)=1.176 cross=1
.endc
.end
