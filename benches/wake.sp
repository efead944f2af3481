farrail wake-up at 1 mA
.include ../cells/farrail.spice
.include benches/fixture.sp
.param iload=1m

* enable at 1 us
VEN ens 0 pulse(0 1.8 1u 1n 1n 100u 200u)
REN ens en 100

* sink the load
* The sink is a 1:20 mirror from the bench rail, so it collapses near 0 V and cannot pull VOUT
* negative while the regulator is off.
ILREF vbr lref {iload/20}
XMLR lref lref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLD vout lref 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

* regulator as in the macro, the core's VOUT pin through a sense source
* The core sinks from VOUT through the clamp, the replica's diode and the MIL keeper alone, so
* the sensed current bounds the clamp's from above on the extracted core too.
Xcore vin 0 vref fb gate voutc ibias en rn farrail_core
Xpass vin gate vout rn farrail_pass
Xdiv vout fb 0 farrail_div
VSC voutc vout 0

.control
set num_threads=1
save v(vout) v(en) v(xcore.mil) i(VSC)
tran 2n 12u 0 2n

* write the waveforms
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let en = v(en)
let mil = v(xcore.mil)
let isink = -i(VSC)
wrdata wake.dat vout en mil isink
.endc
.end
