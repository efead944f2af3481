farrail nulling zero, nulling device in place and shorted
.include ../cells/farrail.spice
.include benches/fixture.sp
.param iload=1m

* enable
VEN ens 0 1.8
REN ens en 100

* regulator as built, loop broken at the feedback input
* Voltage and current are injected in turn and combined, as in the ac testbench.
Xea vin 0 fbin vref gate ibias pbias foot pmir dip din farrail_ea
Xnul 0 vout mil zg rn farrail_nul
Xpd vin 0 en uv pbias gate mil vout zg foot pmir dip din enb eni farrail_pd
Xuvlo vin 0 vref enb uv farrail_uvlo
Xclamp vin 0 vout din pbias foot eni farrail_clamp
Xcc gate mil farrail_cc
Xpass vin gate vout rn farrail_pass
Xdiv vout fbret 0 farrail_div
VINJ fbin fbret dc 0 ac 1
IINJ 0 fbret dc 0 ac 0
ILD vout 0 {iload}

* the same regulator with MIL shorted to VOUT
* The short is a bench element on purpose: it sets R_z to zero and brings back
* the right-half-plane zero gm_p / (2 pi Cc) for comparison.
RREFS vrefs vrefs2 10k
XMBS ibias2 pbr vbr vbr sky130_fd_pr__pfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xeas vin 0 fbin2 vrefs2 gate2 ibias2 pbias2 foot2 pmir2 dip2 din2 farrail_ea
Xnuls 0 vout2 mil2 zg2 rn2 farrail_nul
Xpds vin 0 en uv2 pbias2 gate2 mil2 vout2 zg2 foot2 pmir2 dip2 din2 enb2 eni2 farrail_pd
Xuvlos vin 0 vrefs2 enb2 uv2 farrail_uvlo
Xclamps vin 0 vout2 din2 pbias2 foot2 eni2 farrail_clamp
Xccs gate2 mil2 farrail_cc
Xpasss vin gate2 vout2 rn2 farrail_pass
Xdivs vout2 fbret2 0 farrail_div
VINJS fbin2 fbret2 dc 0 ac 1
IINJS 0 fbret2 dc 0 ac 0
RSHORT mil2 vout2 1m
XCS1 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS2 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS3 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS4 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS5 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS6 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS7 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS8 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS9 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCS10 vout2 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
ILDS vout2 0 {iload}

.control
set num_threads=1
save v(fbin) v(fbret) v(fbin2) v(fbret2) i(VINJ) i(VINJS)

* print the operating point that the pole and zero equations use
op
let gm_pass = @m.xpass.xmp.msky130_fd_pr__pfet_01v8[gm]
let gm1 = 3*(@m.xea.xm2a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xea.xm2b.msky130_fd_pr__pfet_01v8_lvt[gm])
let cgg_pass = @m.xpass.xmp.msky130_fd_pr__pfet_01v8[cgg]
let rz_gm = gm_pass / @m.xnul.xmz.msky130_fd_pr__pfet_01v8_lvt[gds]
print gm_pass gm1 cgg_pass rz_gm

* inject voltage, then current
* The figures script combines them into the loop gain.
ac dec 20 10 1g
let tv = -v(fbret) / v(fbin)
let tv_shorted = -v(fbret2) / v(fbin2)
alter VINJ acmag=0
alter VINJS acmag=0
alter IINJ acmag=1
alter IINJS acmag=1
ac dec 20 10 1g

* write both sets of injection ratios for the figures script
let tv = ac1.tv
let ix = -i(VINJ)
let tv_db = db(tv)
let tv_deg = 180 / pi * cph(tv)
let ix_db = db(ix)
let ix_deg = 180 / pi * cph(ix)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_db tv_deg ix_db ix_deg
let tv = ac1.tv_shorted
let ix = -i(VINJS)
let tv_db = db(tv)
let tv_deg = 180 / pi * cph(tv)
let ix_db = db(ix)
let ix_deg = 180 / pi * cph(ix)
wrdata loop_shorted.dat tv_db tv_deg ix_db ix_deg
.endc
.end
