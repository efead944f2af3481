* farrail feedback divider

.subckt farrail_div VOUT FB VSS

* upper string, four units
* w = 2.85 and 330 um2 a string hold the ratio well inside 5 mV at 3 sigma
XRU1 VOUT U1 VSS sky130_fd_pr__res_high_po_2p85 l=29
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po_2p85 l=29
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po_2p85 l=29
XRU4 U3 FB VSS sky130_fd_pr__res_high_po_2p85 l=29

* lower string, four units
XRL1 FB L1 VSS sky130_fd_pr__res_high_po_2p85 l=29
XRL2 L1 L2 VSS sky130_fd_pr__res_high_po_2p85 l=29
XRL3 L2 L3 VSS sky130_fd_pr__res_high_po_2p85 l=29
XRL4 L3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=29

.ends farrail_div
