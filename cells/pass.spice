* farrail pass device

.subckt farrail_pass VIN GATE VOUT RN

* W and L set the Vsg step from 0.1 to 1 mA, which sets the load-step undershoot; L = 0.25 still
* leaks only 0.21 uA at ff, 125 C. 5 um fingers keep the gate resistance low and match the replica.
XMP VOUT GATE VIN VIN sky130_fd_pr__pfet_01v8 w=500 l=0.25 nf=100 ad=72.5 as=72.5 pd=529 ps=529

* replica for the nulling bias, N = 100
* One finger of the same width in the same array, so that R_z tracks 1/gm of the pass device.
XM11 RN GATE VIN VIN sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* estimated wire loads
CWG GATE 0 40f
CWO VOUT 0 80f

* estimated route from the drawn core's GATE and VOUT ports, about 100 um of met2 each
CRG GATE 0 10f
CRO VOUT 0 10f

.ends farrail_pass
