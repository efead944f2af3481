farrail release clamp onset
.include ../cells/farrail.spice
.include benches/fixture.sp
.param iload=0.1m

* enable
VEN ens 0 1.8
REN ens en 100

* regulator as in the macro, the core's VOUT pin through a sense source
* With the pass device cut off the core sinks through the clamp alone, since the replica's
* diode then carries a hundredth of nothing.
Xcore vin 0 vref fb gate voutc ibias en rn farrail_core
Xpass vin gate vout rn farrail_pass
Xdiv vout fb 0 farrail_div
VSC voutc vout 0

* the load, and a current sourced into VOUT that is swept past what the pass device can shed
* 4 uA steps up to 200 uA, about 40 uA past the onset at every corner; the onset is read at
* 10 uA of sink current, between two steps.
ILD vout 0 {iload}
ISRC 0 vout 0

.control
set num_threads=1
save v(vout) i(VSC)
dc ISRC 0 200u 4u

* write the sweep
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let isink = -i(VSC)
wrdata onset.dat vout isink
.endc
.end
