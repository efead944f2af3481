farrail output noise
.include ../cells/farrail.spice
.param iload=1m

* supplies, reference and bias
VIN vin 0 {vdd}
VREFS vrefs 0 dc 0.6 ac 1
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
ILD vout 0 {iload}

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
noise v(vout) VREFS dec 50 100 1meg
setplot noise2
let vnoise_uvrms = onoise_total * 1e6
print vnoise_uvrms
.endc
.end
