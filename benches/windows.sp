farrail swing windows, mirror poles and first-stage offset
.include ../cells/farrail.spice

* supplies, reference and the swept voltage
VLOW vin_1v62 0 1.62
VHIGH vin_1v98 0 1.98
VREF ref 0 0.6
VOUT vout 0 1.2
VSW sw 0 1

* Bias one side of the pair at I_t / 2 on its diode load, and sweep a copy's |Vds|.
* The copy shares the common source through ECS, so it sees the same gate and source.
.subckt pair_side vin ref sw cs dio
ITAIL vin cs 2u
XM1A dio ref cs vin sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1B dio ref cs vin sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3 dio dio 0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ECS cs2 0 cs 0 1
BDS dsw 0 V=v(cs2)-v(sw)
VAM d2 dsw 0
XM2A d2 ref cs2 vin sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2B d2 ref cs2 vin sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends
Xside_1v62 vin_1v62 ref sw cs_1v62 dio_1v62 pair_side
Xside_1v98 vin_1v98 ref sw cs_1v98 dio_1v98 pair_side

* Drive a third pair side at its gate, source held near its bias, for gm/Id against current
VGSW gsw 0 0
BGM g_gm 0 V=0.9-v(gsw)
VCSG cs_gm 0 1.25
XM1G dio_gm g_gm cs_gm vin_1v62 sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM1H dio_gm g_gm cs_gm vin_1v62 sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM3G dio_gm dio_gm 0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bias a tail unit at 1 uA from its diode and sweep a copy
IPB pbias 0 1u
XMPR pbias pbias vin_1v62 vin_1v62 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
BTD tdsw 0 V=v(vin_1v62)-v(sw)
VAM_TAIL td tdsw 0
XMT td pbias vin_1v62 vin_1v62 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bias a pull-down unit at 2 uA from its diode and sweep a copy
IDN vin_1v62 ndio 2u
XM3 ndio ndio 0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VAM_DOWN sw ndn 0
XM5 ndn ndio 0 0 sky130_fd_pr__nfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bias the two-unit PMOS diode at 4 uA and sweep one pull-up unit
IUP pdio 0 4u
XM71 pdio pdio vin_1v62 vin_1v62 sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM72 pdio pdio vin_1v62 vin_1v62 sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
BUP upsw 0 V=v(vin_1v62)-v(sw)
VAM_UP pup upsw 0
XM8 pup pdio vin_1v62 vin_1v62 sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Measure the divider current at VOUT = 1.2 V, as 1 V per A on node idiv
VDIV vdiv 0 1.2
Xdiv vdiv fbdiv 0 farrail_div
HDIV idiv 0 VDIV -1

* Bias M10 and the sink at I_p/N for 0.1 mA and 2 mA of load and sweep a sink copy
BZG_0M1 zg_0m1 0 I=(1e-4+v(idiv))/0.99/100
XM10_0M1 zg_0m1 zg_0m1 vout vout sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
BRN_0M1 vout rn_0m1 I=(1e-4+v(idiv))/0.99/100
XMNA_0M1 rn_0m1 rn_0m1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VAM_SINK_0M1 sw dsink_0m1 0
XMNB_0M1 dsink_0m1 rn_0m1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
BZG_2M zg_2m 0 I=(2e-3+v(idiv))/0.99/100
XM10_2M zg_2m zg_2m vout vout sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
BRN_2M vout rn_2m I=(2e-3+v(idiv))/0.99/100
XMNA_2M rn_2m rn_2m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VAM_SINK_2M sw dsink_2m 0
XMNB_2M dsink_2m rn_2m 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sweep the pass gate to Vsg = 0.2 + 1.45 sw with the drain at VOUT.
* The gate is swept rather than servoed, because a servo loop forces gmin stepping at every point.
BGATE_1V62 gate_1v62 0 V=v(vin_1v62)-0.2-1.45*v(sw)
VAM_PASS_1V62 dpass_1v62 vout 0
Xpass_1v62 vin_1v62 gate_1v62 dpass_1v62 0 farrail_pass
BGATE_1V98 gate_1v98 0 V=v(vin_1v98)-0.2-1.45*v(sw)
VAM_PASS_1V98 dpass_1v98 vout 0
Xpass_1v98 vin_1v98 gate_1v98 dpass_1v98 0 farrail_pass

* Hold the first stage's output and drive INP, for the poles of its mirror nodes.
* Each copy carries the clamp, whose sense units load DIN. FOOT goes straight to VSS, where the
* enabled foot switch holds it within 2 mV. OUT is held near the middle of the gate range.
.subckt stage vin inp out
VINN inn 0 0.6
IBIAS vin ibias 5u
Xea vin 0 inp inn out ibias pbias 0 pmir dip din farrail_ea
Xclamp vin 0 vout_open din pbias 0 vin farrail_clamp
VOPEN vout_open 0 1.2
.ends
VINP inp 0 dc 0.6 ac 0
VOUT_1V62 out_1v62 0 0.8
VOUT_1V98 out_1v98 0 1.0
Xstage_1v62 vin_1v62 inp out_1v62 stage
Xstage_1v98 vin_1v98 inp out_1v98 stage

* Drive the Miller capacitor on its own
VCC cc 0 dc 0 ac 1
Xcc cc 0 farrail_cc

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames

* Sweep every copy's |Vds| and the pass Vsg
dc vsw 0 1 0.002
set sweep = $curplot
echo "windows: device sweep done"
let i_tail = i(vam_tail)
let i_down = i(vam_down)
let i_up = i(vam_up)
let i_sink_0m1 = i(vam_sink_0m1)
let i_sink_2m = i(vam_sink_2m)
let i_pair_1v62 = i(v.xside_1v62.vam)
let i_pair_1v98 = i(v.xside_1v98.vam)
let i_pass_1v62 = i(vam_pass_1v62)
let i_pass_1v98 = i(vam_pass_1v98)
wrdata devices.dat i_tail i_down i_up i_sink_0m1 i_sink_2m i_pair_1v62 i_pair_1v98 i_pass_1v62 i_pass_1v98 gate_1v62 gate_1v98 vin_1v62 vin_1v98 idiv vout zg_0m1 zg_2m cs_1v62 cs_1v98 dio_1v62 dio_1v98 ref

* Sweep the third pair side's Vsg for its gm/Id against its current
dc vgsw 0 0.6 0.002
let side_ua = -1e6 * i(vcsg)
let gmid = deriv(side_ua) / side_ua
wrdata gmid.dat side_ua gmid
echo "windows: gm/Id sweep done"

* Drive INP and the Miller capacitor, and write each mirror node against the node that drives it
alter vinp acmag=1
ac dec 10 100 100meg
foreach sup 1v62 1v98
  let dip_re_{$sup} = real(v(xstage_{$sup}.dip))
  let dip_im_{$sup} = imag(v(xstage_{$sup}.dip))
  let din_re_{$sup} = real(v(xstage_{$sup}.din))
  let din_im_{$sup} = imag(v(xstage_{$sup}.din))
  let pmir_re_{$sup} = real(v(xstage_{$sup}.pmir) / v(xstage_{$sup}.din))
  let pmir_im_{$sup} = imag(v(xstage_{$sup}.pmir) / v(xstage_{$sup}.din))
  let gm1_{$sup} = real(i(vout_{$sup}))
end
let cc_im = imag(-i(vcc))
wrdata stage_ac.dat dip_re_1v62 dip_im_1v62 din_re_1v62 din_im_1v62 pmir_re_1v62 pmir_im_1v62 dip_re_1v98 dip_im_1v98 din_re_1v98 din_im_1v98 pmir_re_1v98 pmir_im_1v98 gm1_1v62 gm1_1v98 cc_im
alter vinp acmag=0
echo "windows: mirror nodes done"

* Take the W = 500 um pass device's gate ends, at 2 mA and at I_min
define above(y, level) floor(mean(y lt level) * length(y) + 0.5)
define at_level(y, x, level) x[above(y, level) - 1] + (level - y[above(y, level) - 1]) * (x[above(y, level)] - x[above(y, level) - 1]) / (y[above(y, level)] - y[above(y, level) - 1])
setplot $sweep
let heavy = (2e-3 + idiv[0]) / 0.99
let light = (1e-4 + idiv[0]) / 0.99
let end_low_1v62 = at_level(i_pass_1v62, gate_1v62, heavy)
let end_high_1v62 = at_level(i_pass_1v62, gate_1v62, light)
let end_low_1v98 = at_level(i_pass_1v98, gate_1v98, heavy)
let end_high_1v98 = at_level(i_pass_1v98, gate_1v98, light)

* Sweep INP with OUT held at each gate end, for the offset there
foreach sup 1v62 1v98
  foreach end low high
    let level = end_{$end}_{$sup}
    alter vout_{$sup} dc=$&level
    dc vinp 0.59 0.61 20u
    let iout = i(vout_{$sup})
    let pmir = v(xstage_{$sup}.pmir)
    let din = v(xstage_{$sup}.din)
    wrdata offset_{$end}_{$sup}.dat iout pmir din
    setplot $sweep
  end
end
echo "windows: done"
.endc
.end
