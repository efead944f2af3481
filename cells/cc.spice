* farrail Miller capacitor

.subckt farrail_cc GATE MIL

* 5 pF in four units, top plate on GATE, bottom plate on the low-impedance MIL
XC1 GATE MIL sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 GATE MIL sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3 GATE MIL sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4 GATE MIL sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* estimated bottom-plate and wire loads
CWM MIL 0 150f
CWG GATE 0 20f

.ends farrail_cc
