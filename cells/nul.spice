* farrail nulling resistor and its replica bias
* M_z is a triode PMOS from MIL to VOUT. Its gate ZG sits one Vsg(M10) below VOUT, where M10 carries
* a 1/N copy of the pass current from the replica finger in the pass array (RN), so R_z follows
* 1/gm of the pass device over load and temperature.

.subckt farrail_nul VSS VOUT MIL ZG RN

* sink mirror, copies the replica's I_p/N (RN, from farrail_pass) into ZG
XMNA RN RN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB ZG RN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias diode, n-well at VOUT
* Half of n^2 (W/L)_p / N, the width at which the weak and strong inversion sizings of M_z
* agree, which brings R_z gm_p to 1.1 to 1.5 at typical.
XM10 ZG ZG VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nulling device, n-well at VOUT
* (W/L)_z = 1300, from sqrt(N (W/L)_p (W/L)_10) at (W/L)_10 = 29
XMZ MIL ZG VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=455 l=0.35 nf=35 ad=68.6 as=68.6 pd=475.3 ps=475.3

.ends farrail_nul
