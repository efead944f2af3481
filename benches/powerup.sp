farrail power-up with EN tied to VIN
.include ../cells/farrail.spice
.param vdd=1.8 iload=0.1m ramp=10u reference=0.6
.csparam tstop={ramp+8u}

* supply ramp from 0, the reference and the bias rail already up
* reference = 0 runs the missing-reference case, in which the regulator must stay off.
VIN vin 0 pwl(0 0 {ramp} {vdd})
VREFS vrefs 0 dc {reference}
RREF vrefs vref 10k
VBR vbr 0 1.8

* bias, 5 uA sourced into IBIAS by a PMOS mirror on the bench rail
IBR pbr 0 5u
XMBR pbr pbr vbr vbr sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBC ibias pbr vbr vbr sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* EN tied to VIN
REN vin en 100

* decoupling, 200 pF of MIM
XCD1 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD2 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD3 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD5 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD6 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD7 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD8 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD9 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCD10 vout 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* sink the load
* The 1:20 mirror from the bench rail collapses near 0 V, as in the wake testbench.
ILREF vbr lref {iload/20}
XMLR lref lref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLD vout lref 0 0 sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38

XDUT vin 0 vout vref ibias en farrail

.control
set num_threads=1
save v(vout) v(vin) v(xdut.gate)

* run 8 us past the end of the ramp, 10 ns steps at most
tran 10n $&tstop 0 10n

* write the waveforms
set wr_singlescale
set wr_vecnames
let vout = v(vout)
let vin = v(vin)
let gate = v(xdut.gate)
wrdata powerup.dat vout vin gate
.endc
.end
