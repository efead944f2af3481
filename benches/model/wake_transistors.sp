farrail model bench, transistor wake-up at 0.1 and 2 mA
.include corner.sp
.include fixture.sp

* enable at 1 us
VEN ens 0 pulse(0 1.8 1u 1n 1n 100u 200u)
REN ens en 100

* regulator
Xcore vin 0 vref fb gate vout ibias en rn farrail_core
Xpass vin gate vout rn farrail_pass
Xdiv vout fb 0 farrail_div

* load from a 1:20 kit mirror on the bias rail, which collapses near 0 V
ILREF vbr lref 5u
XMLR lref lref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLD vout lref 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

.control
save v(vout)
set wr_singlescale
set wr_vecnames
tran 2n 4u 0 2n
let vout = v(vout)
wrdata wake1.dat vout
alter ILREF dc = 100u
tran 2n 4u 0 2n
let vout = v(vout)
wrdata wake3.dat vout
.endc
.end
