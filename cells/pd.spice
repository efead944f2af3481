* farrail power-down switches

.subckt farrail_pd VIN VSS EN UV PBIAS GATE MIL VOUT ZG FOOT PMIR DIP DIN ENB ENI

* EN antenna diode, the size of the kit's diode_2 cell
XDA VSS EN sky130_fd_pr__diode_pw2nd_05v5 area=0.4347 perim=2.64

* EN input inverter
* l = 1 on both sides holds the current from VIN near 1 nA with EN 0.36 V below VIN, where a
* minimum-length pfet draws several uA.
XIP1 ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* internal enable, EN and not UV
XIP2 ENA ENB VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIP3 ENI UV ENA VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIN3 ENI UV VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* inverted internal enable for the parking switches
XIP4 ENIB ENI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN4 ENIB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror gates parked at VSS
* Without them DIP and DIN float up from IBIAS in power-down and every copy conducts at the
* enable edge. Minimum size, since each adds its drain to a mirror pole.
XSDP DIP ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDN DIN ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail cut
* nothing fights it, because the reference leg is off once FOOT opens
XSPB PBIAS ENI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turnaround mirror cut
XSPM PMIR ENI VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass-gate pull-up
* w = 2 takes GATE within 0.1 V of VIN in 50 to 80 ns, against the pass gate and Cc; the
* pull-up copies are cut with PMIR at VIN and the pull-down copies are open, so nothing fights it
XSPG GATE ENI VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mirror foot switch
* Opens every NMOS mirror and the IBIAS diode, so the bias pin is left open and its source
* stops at its own rail. w = 10 drops about 2 mV at the 28 uA that flows through it.
XSFT FOOT ENI VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* nulling-bias cut, n-well at VOUT like M_z
* same flavour and L as M10, small because the replica sink is already off
XSZG ZG ENI VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MIL keeper
* Holds MIL at VOUT while M_z has no bias, so MIL never floats. MIL is not pre-charged to VIN,
* because M_z's drain would then forward-bias into its VOUT n-well.
* l = 40 gives 16 to 23 kohm over the corners, at least 20 R_z at 0.1 mA, so the nulling is
* not disturbed. The slew current then drops at most 0.3 V across it during wake-up.
XRK MIL VOUT VSS sky130_fd_pr__res_high_po_0p69 l=40

.ends farrail_pd
