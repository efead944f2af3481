* farrail pass device

.subckt farrail_pass VIN GATE VOUT RN

* W and L set the Vsg step from 0.1 to 1 mA, which sets the load-step undershoot; L = 0.25 still
* leaks only 0.21 uA at ff, 125 C. 5 um fingers keep the gate resistance low and match the replica.
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=500 l=0.25 nf=100 ad=72.5 as=72.5 pd=529 ps=529

* replica for the nulling bias, N = 100
* One finger of the same width in the same array, so that R_z tracks 1/gm of the pass device.
XM11 RN GATE VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58

* off dummy that shares the replica's drain strip, so that the replica sees fingers on both sides
XMD RN VIN VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=0.725 as=1.45 pd=5.29 ps=10.58

.ends farrail_pass
