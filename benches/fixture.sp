* farrail bench fixture

* supply, reference and the bench rail
* The supply's ac value is zero here, and the ac testbench raises it for supply rejection.
VIN vin 0 dc {vdd} ac 0
VREFS vrefs 0 dc 0.6 ac 0
RREF vrefs vref 10k
VBR vbr 0 1.8

* bias, 5 uA sourced into IBIAS by a PMOS mirror on the bench rail
* A kit mirror rather than an ideal source, so that the current stops once the pin is opened
* and its node reaches the rail. L = 4 keeps the copy within about 1 % of the reference.
IBR pbr 0 5u
XMBR pbr pbr vbr vbr sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBC ibias pbr vbr vbr sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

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
