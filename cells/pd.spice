* farrail power-down switches

.subckt farrail_pd VIN VSS EN PBIAS GATE MIL VOUT ZG IBIAS

* enable buffer on VIN
XIP1 ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 ENI ENB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail cut
XSPB PBIAS ENI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* IBIAS diverted to VSS so that the reference leg draws nothing from VIN
XSIB IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass-gate pull-up
XSPG GATE ENI VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nulling-bias cut, n-well at VOUT like M_z
XSZG ZG ENI VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIL keeper
* Holds MIL at VOUT while M_z has no bias. 9.3 kohm is over 20 R_z at 0.1 mA, and the tail
* current drops at most 0.19 V across it, so MIL never floats and never reaches VIN.
XRK MIL VOUT VSS sky130_fd_pr__res_high_po_0p69 l=20

* estimated wire loads
CWE ENI VSS 5f
CWB ENB VSS 5f

.ends farrail_pd
