* farrail bench fixture

* supply, reference and bias
* The supply's ac value is zero here, and the ac testbench raises it for supply rejection.
VIN vin 0 dc {vdd} ac 0
VREFS vrefs 0 dc 0.6 ac 0
RREF vrefs vref 10k
VBR vbr 0 1.8
IB vbr ibias 5u
RB vbr ibias 10meg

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
