farrail wake-up and load steps
.include ../cells/farrail.spice
.include benches/fixture.sp

* enable at 1 us
VEN ens 0 pulse(0 1.8 1u 1n 1n 100u 200u)
REN ens en 100

* sink the load
* The sink is a 1:20 mirror from the bench rail, so it collapses near 0 V and cannot pull VOUT
* negative while the regulator is off.
* Its reference steps from 1 mA to 0.1 mA at 21 us and to 2 mA at 41 us, with 100 ns edges.
ILREF vbr lref pwl(0 50u 21u 50u 21.1u 5u 41u 5u 41.1u 100u)
VLREF lref lrefd 0
XMLR lrefd lref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLD vout lref 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) v(en) i(vlref)
tran 5n 61u 0 5n

* write the waveforms
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let iload = 20*i(vlref)
let en = v(en)
wrdata tran.dat vout iload en
.endc
.end
