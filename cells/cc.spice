* farrail Miller capacitor

.subckt farrail_cc GATE MIL

* 7 pF in four units, top plate on GATE, bottom plate on the low-impedance MIL
XC1 GATE MIL sky130_fd_pr__cap_mim_m3_1 w=30 l=29.2
XC2 GATE MIL sky130_fd_pr__cap_mim_m3_1 w=30 l=29.2
XC3 GATE MIL sky130_fd_pr__cap_mim_m3_1 w=30 l=29.2
XC4 GATE MIL sky130_fd_pr__cap_mim_m3_1 w=30 l=29.2

.ends farrail_cc
