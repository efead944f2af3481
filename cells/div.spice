* farrail feedback divider

.subckt farrail_div VOUT FB VSS

* upper string, four units
* w = 1.41 and 175 um2 a string hold the ratio to 5 mV at 3 sigma
XRU1 VOUT U1 VSS sky130_fd_pr__res_high_po_1p41 l=31
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po_1p41 l=31
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po_1p41 l=31
XRU4 U3 FB VSS sky130_fd_pr__res_high_po_1p41 l=31

* lower string, four units
XRL1 FB L1 VSS sky130_fd_pr__res_high_po_1p41 l=31
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po_1p41 l=31
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po_1p41 l=31
XRL4 L3 VSS VSS sky130_fd_pr__res_high_po_1p41 l=31

* estimated wire loads
CWF FB VSS 15f

.ends farrail_div
