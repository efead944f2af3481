farrail re-enable before the output decays
.include ../cells/farrail.spice
.include benches/fixture.sp
.param iload=0.1m

* enable at 1 us, disable from 8 us to 8.35 us
VEN ens 0 pwl(0 0 1u 0 1.001u 1.8 8u 1.8 8.001u 0 8.35u 0 8.351u 1.8)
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
tran 2n 18u 0 2n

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
