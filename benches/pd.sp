farrail power-down current
.include ../cells/farrail.spice

* feed supply, reference and bias
VIN vin 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
IB vbr ibias 5u
RB vbr ibias 10meg

* disable at 2 us
VEN ens 0 pwl(0 1.8 2u 1.8 2.001u 0)
REN ens en 100

* decouple the output, 200 pF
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

* integrate with gear, since the trapezoidal rule rings in the supply current at a fixed step
.option method=gear

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save i(vin) v(vout)
tran 10n 80u 0 10n

* write the waveforms
set wr_singlescale
set wr_vecnames
let ivin = -i(vin)
let vout = v(vout)
wrdata pd.dat ivin vout
.endc
.end
