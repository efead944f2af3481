* farrail pass device

.subckt farrail_pass VIN GATE VOUT

* W sets Vsg(2 mA) at ss, -40 C, 1.62 V (window 3); L = 0.5 for leakage
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=500 l=0.25 nf=50 ad=72.5 as=72.5 pd=514.5 ps=514.5

* estimated wire loads
CWG GATE 0 40f
CWO VOUT 0 80f

* estimated route from the drawn core's GATE and VOUT ports, about 100 um of met2 each
CRG GATE 0 10f
CRO VOUT 0 10f

.ends farrail_pass
