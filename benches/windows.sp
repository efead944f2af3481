farrail swing windows
.include ../cells/farrail.spice

* Set the supplies, references and the swept voltage
VLOW vin_1v62 0 1.62
VHIGH vin_1v98 0 1.98
VREF ref 0 0.6
VOUT vout 0 1.2
VSW sw 0 1

* Bias one side of a pair candidate, two halves at 10 uA with the drain on the load's diode.
* The copy shares the common source through ECS and has its drain swept for Vdsat2.
.subckt pair_lvt vin ref sw params: w=10 l=1
ITAIL vin cs 10u
XM1A dio ref cs vin sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XM1B dio ref cs vin sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XM3 dio dio 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ECS cs2 0 cs 0 1
BDS dsw 0 V=v(cs2)-v(sw)
VAM d2 dsw 0
XM2A d2 ref cs2 vin sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XM2B d2 ref cs2 vin sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt pair_svt vin ref sw params: w=10 l=1
ITAIL vin cs 10u
XM1A dio ref cs vin sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XM1B dio ref cs vin sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XM3 dio dio 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
ECS cs2 0 cs 0 1
BDS dsw 0 V=v(cs2)-v(sw)
VAM d2 dsw 0
XM2A d2 ref cs2 vin sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
XM2B d2 ref cs2 vin sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

* Place the pair candidates at both supplies (lvt_l4_w40 is the pair as drawn)
Xpair_lvt_l0p5_1v62 vin_1v62 ref sw pair_lvt l=0.5
Xpair_lvt_l1_1v62 vin_1v62 ref sw pair_lvt l=1
Xpair_lvt_l2_1v62 vin_1v62 ref sw pair_lvt l=2
Xpair_lvt_l4_1v62 vin_1v62 ref sw pair_lvt l=4
Xpair_lvt_l4_w40_1v62 vin_1v62 ref sw pair_lvt w=20 l=4
Xpair_svt_l0p15_1v62 vin_1v62 ref sw pair_svt l=0.15
Xpair_svt_l0p25_1v62 vin_1v62 ref sw pair_svt l=0.25
Xpair_svt_l0p5_1v62 vin_1v62 ref sw pair_svt l=0.5
Xpair_lvt_l0p5_1v98 vin_1v98 ref sw pair_lvt l=0.5
Xpair_lvt_l1_1v98 vin_1v98 ref sw pair_lvt l=1
Xpair_lvt_l2_1v98 vin_1v98 ref sw pair_lvt l=2
Xpair_lvt_l4_1v98 vin_1v98 ref sw pair_lvt l=4
Xpair_lvt_l4_w40_1v98 vin_1v98 ref sw pair_lvt w=20 l=4
Xpair_svt_l0p15_1v98 vin_1v98 ref sw pair_svt l=0.15
Xpair_svt_l0p25_1v98 vin_1v98 ref sw pair_svt l=0.25
Xpair_svt_l0p5_1v98 vin_1v98 ref sw pair_svt l=0.5

* Bias one tail unit at 5 uA from its diode and sweep a copy
IPB pbias 0 5u
XMPR pbias pbias vin_1v62 vin_1v62 sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
BTD tdsw 0 V=v(vin_1v62)-v(sw)
VAM_TAIL td tdsw 0
XMT td pbias vin_1v62 vin_1v62 sky130_fd_pr__pfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Bias the mirror load at 10 uA from its diode and sweep M4
IDIO vin_1v62 dio 10u
XM3 dio dio 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
VAM_LOAD sw d4 0
XM4 d4 dio 0 0 sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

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

* Sweep the pass gate to Vsg = 0.4 + 1.25 sw with the drain at VOUT.
* The gate is swept rather than servoed, because a servo loop forces gmin stepping at every point.
BGATE_1V62 gate_1v62 0 V=v(vin_1v62)-0.4-1.25*v(sw)
VAM_PASS_1V62 dpass_1v62 vout 0
Xpass_1v62 vin_1v62 gate_1v62 dpass_1v62 farrail_pass
BGATE_1V98 gate_1v98 0 V=v(vin_1v98)-0.4-1.25*v(sw)
VAM_PASS_1V98 dpass_1v98 vout 0
Xpass_1v98 vin_1v98 gate_1v98 dpass_1v98 farrail_pass

* Place the first stage as drawn with OUT unloaded.
* FOOT goes straight to VSS, where the enabled foot switch holds it within 2 mV.
VINP inp 0 0.6
IBIAS_1V62 vin_1v62 ibias_1v62 5u
Xea_1v62 vin_1v62 0 inp ref out_1v62 ibias_1v62 pbias_1v62 0 farrail_ea
COUT_1V62 out_1v62 0 10f
IBIAS_1V98 vin_1v98 ibias_1v98 5u
Xea_1v98 vin_1v98 0 inp ref out_1v98 ibias_1v98 pbias_1v98 0 farrail_ea
COUT_1V98 out_1v98 0 10f

.control
set num_threads=1

* Write 15 digits, because the fine sweep's 5 uV steps fall in the ninth digit of INP
set numdgt=15
set wr_singlescale
set wr_vecnames

* Sweep every copy's |Vds| and the pass Vsg
dc vsw 0 1 0.002
set sweep = $curplot
echo "windows: device sweep done"

* Write the single devices, the pass devices and their bias points
let i_tail = i(vam_tail)
let i_load = i(vam_load)
let i_sink_0m1 = i(vam_sink_0m1)
let i_sink_2m = i(vam_sink_2m)
let i_pass_1v62 = i(vam_pass_1v62)
let i_pass_1v98 = i(vam_pass_1v98)
wrdata devices.dat i_tail i_load i_sink_0m1 i_sink_2m i_pass_1v62 i_pass_1v98 gate_1v62 gate_1v98 vin_1v62 vin_1v98 idiv vout zg_0m1 zg_2m

* Write the pair candidates with their common sources, one file a supply
foreach sup 1v62 1v98
  foreach cand lvt_l0p5 lvt_l1 lvt_l2 lvt_l4 lvt_l4_w40 svt_l0p15 svt_l0p25 svt_l0p5
    let i_{$cand} = i(v.xpair_{$cand}_{$sup}.vam)
    let cs_{$cand} = v(xpair_{$cand}_{$sup}.cs)
  end
  wrdata pairs_{$sup}.dat i_lvt_l0p5 i_lvt_l1 i_lvt_l2 i_lvt_l4 i_lvt_l4_w40 i_svt_l0p15 i_svt_l0p25 i_svt_l0p5 cs_lvt_l0p5 cs_lvt_l1 cs_lvt_l2 cs_lvt_l4 cs_lvt_l4_w40 cs_svt_l0p15 cs_svt_l0p25 cs_svt_l0p5 ref
end

* Interpolate x where a rising y first reaches level, to place the fine sweeps
define above(y, level) floor(mean(y lt level) * length(y) + 0.5)
define at_level(y, x, level) x[above(y, level) - 1] + (level - y[above(y, level) - 1]) * (x[above(y, level)] - x[above(y, level) - 1]) / (y[above(y, level)] - y[above(y, level) - 1])

* Take the gate ends of the W = 300 um pass device, at 2 mA and at I_min
setplot const
let gate_end = vector(4)
setplot $sweep
let heavy = (2e-3 + idiv[0]) / 0.99
let light = (1e-4 + idiv[0]) / 0.99
let gate_end[0] = at_level(i_pass_1v62, gate_1v62, heavy)
let gate_end[1] = at_level(i_pass_1v62, gate_1v62, light)
let gate_end[2] = at_level(i_pass_1v98, gate_1v98, heavy)
let gate_end[3] = at_level(i_pass_1v98, gate_1v98, light)

* Sweep INP coarsely across the first stage's range
dc vinp 0.58 0.62 100u
set coarse = $curplot
echo "windows: coarse first-stage sweep done"
wrdata first_stage.dat out_1v62 out_1v98

* Sweep finely around each gate end that OUT reaches
set n = 0
foreach sup 1v62 1v98
  let top = vecmax(v(out_{$sup}))
  let bottom = vecmin(v(out_{$sup}))
  foreach end low high
    let target = gate_end[$n]
    if target lt top - 0.01 and target gt bottom + 0.01
      let start = at_level(v(out_{$sup}), v(inp), target) - 100e-6
      let stop = start + 200e-6
      dc vinp $&start $&stop 5u
      let out = v(out_{$sup})
      wrdata fine_{$end}_{$sup}.dat out
      setplot $coarse
    end
    let next = $n + 1
    set n = "$&next"
  end
end
echo "windows: done"
.endc
.end
