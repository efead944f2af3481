farrail undervoltage lock-out thresholds
.include ../cells/farrail.spice
.param vdd=1.8 iload=0.1m

* supply slowly up through V_on and back down through V_off
* 2.5 mV/us, because the comparator's 0.1 uA tail lags a faster ramp: at 10 mV/us the extracted
* core reads V_on 15 to 19 mV high and V_off as much low.
VIN vin 0 pwl(0 1.3 140u 1.65 280u 1.3)
VREFS vrefs 0 dc 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8

* bias, 5 uA sourced into IBIAS by a PMOS mirror on the bench rail
IBR pbr 0 5u
XMBR pbr pbr vbr vbr sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBC ibias pbr vbr vbr sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* EN tied to VIN
REN vin en 100

* 20 pF on VOUT, enough for the loop at 0.1 mA in dropout and shorter to simulate than 200 pF
XCD1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* sink the load
ILREF vbr lref {iload/20}
XMLR lref lref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLD vout lref 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) v(vin) v(xdut.gate)
tran 20n 280u 0 50n

* write the waveforms
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let vin = v(vin)
let gate = v(xdut.gate)
wrdata uvlo.dat vout vin gate
.endc
.end
