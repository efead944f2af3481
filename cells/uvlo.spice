* farrail undervoltage lock-out
* UV is high, holding the regulator off, until the VIN divider's tap passes VREF. A missing VREF, a
* supply too low for the comparator and power-down all leave UV high.

.subckt farrail_uvlo VIN VSS VREF ENB UV

* enable buffer for the output preset
XEP ENX ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEN ENX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider supply switch, off in power-down
XSD DT ENB VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VIN divider, equal units for the ratio
* Nine units above the tap and six below put the tap at 0.4 VIN, V_on = 1.5 V with VREF at 0.6 V.
* 120 kohm units keep the divider near 1 uA.
XRT1 DT D1 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRT2 D1 D2 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRT3 D2 D3 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRT4 D3 D4 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRT5 D4 D5 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRT6 D5 D6 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRT7 D6 D7 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRT8 D7 D8 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRT9 D8 TAP VSS sky130_fd_pr__res_high_po_0p35 l=107
XRB1 TAP B1 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRB2 B1 B2 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRB3 B2 B3 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRB4 B3 B4 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRB5 B4 B5 VSS sky130_fd_pr__res_high_po_0p35 l=107
XRB6 B5 HB VSS sky130_fd_pr__res_high_po_0p35 l=107

* hysteresis segment, shorted while UV is high
* l = 46 is 0.43 of a unit, which lowers the turn-off point by about 60 mV.
XRH HB VSS VSS sky130_fd_pr__res_high_po_0p35 l=46
XSH HB UV VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, two long devices in series with their gates on ENB
* 0.06 to 0.5 uA over the corners, which is all a comparator needs. The kit's models stop at
* l = 20, so the 40 um is split. w = 0.5, because the kit's bin for w = 0.42 at l = 20 has a
* negative Pclm at ss, which only a run without model checks accepts.
XMT1 TM ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMT2 TAIL ENB TM VIN sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair, tap side drives CO
* At low VIN the VREF side is cut off, so the tap side wins and CO is held high.
XM1 CO TAP TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 DG VREF TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
XMD DG DG FT VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC CO DG FT VSS sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference detect, the mirror's foot
* With VREF missing this lvt device is off, the mirror cannot pull CO down and UV stays high.
XMS FT VREF FE VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* foot cut in power-down
* CO is held at VIN then, and the tap-side device conducts backwards from CO into the tail. With
* the foot closed that path drew 20 uA through the mirror at ff_125_1v98.
XME FE ENX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CO preset high in power-down
* Makes every enable edge start from UV high, so ENI cannot pulse before the comparator decides.
XPC CO ENX VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, NOR with ENB then an inverter
* l = 1 limits the current while CO passes slowly through mid-rail.
XOP1 OA ENB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOP2 OK CO OA VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON1 OK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XON2 OK CO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUP UV OK VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUN UV OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends farrail_uvlo
