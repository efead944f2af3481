farrail load step
.include ../cells/farrail.spice

* supplies, reference and bias
VIN vin 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
IB vbr ibias 5u
RB vbr ibias 10meg
VEN ens 0 1.8
REN ens en 100

* decoupling, 200 pF of MIM
XCD1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD5 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD6 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD7 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD8 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD9 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD10 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* 0.1 to 1 mA with 100 ns edges
VLD vout vld 0
ILD vld 0 pwl(0 0.1m 10u 0.1m 10.1u 1m)

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) i(VLD)
tran 2n 30u
let vout = v(vout)
let iload = i(VLD)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout iload
.endc
.end
