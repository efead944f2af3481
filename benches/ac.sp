farrail loop gain and supply rejection
.include ../cells/farrail.spice
.param iload=2m

* supplies, reference and bias
VIN vin 0 dc {vdd} ac 0
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
IB vbr ibias 5u
RB vbr ibias 10meg
VEN ens 0 1.8
REN ens en 100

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
ILD vout 0 {iload}

* regulator with the loop broken at the feedback input
* The divider stays in place, so its current and loading are in the loop. Voltage
* and current are injected in turn and combined, because the pair's input
* capacitance against the divider makes voltage injection alone read high above
* a few MHz.
Xcore vin 0 vref fbin gate vout ibias en farrail_core
Xpass vin gate vout farrail_pass
Xdiv vout fbret 0 farrail_div
VINJ fbin fbret dc 0 ac 1
IINJ 0 fbret dc 0 ac 0

.control
set num_threads=1
save v(fbin) v(fbret) v(vout) v(vin) i(VINJ)

* operating point of the pass device, the pair and the nulling device
* Device names are those of the schematic, so these lines need the schematic netlist.
op
let gm_pass = @m.xpass.xmp.msky130_fd_pr__pfet_01v8[gm]
let gds_null = @m.xcore.xnul.xmz.msky130_fd_pr__pfet_01v8_lvt[gds]
let rz_gm = gm_pass / gds_null
let cgg_pass = @m.xpass.xmp.msky130_fd_pr__pfet_01v8[cgg]
let gm_pair = @m.xcore.xea.xm2a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xcore.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[gm]
print gm_pass gm_pair cgg_pass rz_gm

* loop gain, voltage then current injection
* The figures script combines Tv and the current towards the pair into the loop gain.
ac dec 20 10 1g
let tv = -v(fbret) / v(fbin)
alter VINJ acmag=0
alter IINJ acmag=1
ac dec 20 10 1g
let tv = ac1.tv
let ix = -i(VINJ)
let tv_db = db(tv)
let tv_deg = 180 / pi * cph(tv)
let ix_db = db(ix)
let ix_deg = 180 / pi * cph(ix)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_db tv_deg ix_db ix_deg

* supply rejection with the loop closed
alter IINJ acmag=0
alter VIN acmag=1
ac dec 20 10 1g
let psrr_db = -db(v(vout) / v(vin))
wrdata psrr.dat psrr_db
.endc
.end
