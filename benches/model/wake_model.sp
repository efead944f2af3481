farrail model bench, model wake-up at 0.1 and 2 mA
.include corner.sp
.include model.sp

* supply, reference and bias rail
VIN vin 0 {vdd}
VREF vref 0 0.6
VBR vbr 0 1.8

* The model has no enable, so it starts from the state that power-down leaves: GATE at VIN,
* VOUT and MIL at 0 V.
NR1 vin 0 vout1 vref gate1 mil1 farrail
NR3 vin 0 vout3 vref gate3 mil3 farrail
.ic v(vout1)=0 v(gate1)={vdd} v(mil1)=0 v(vout3)=0 v(gate3)={vdd} v(mil3)=0

* loads from 1:20 kit mirrors on the bias rail, which collapse near 0 V
ILREF1 vbr lref1 5u
XMLR1 lref1 lref1 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLD1 vout1 lref1 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
ILREF3 vbr lref3 100u
XMLR3 lref3 lref3 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLD3 vout3 lref3 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

.control
save v(vout1) v(vout3)
tran 2n 3u 0 2n
let vout1 = v(vout1)
let vout3 = v(vout3)
set wr_singlescale
set wr_vecnames
wrdata wake_model.dat vout1 vout3
.endc
.end
