farrail model characterisation, first stage and compensation
.include corner.sp
.include levels.sp
.include core_mil.sp

* core with GATE and VOUT held, the pass device's drain on a source of its own, MIL brought out
.subckt held vin vref vbr en fb gate vout drain mil
IB vbr ibias 5u
RB vbr ibias 10meg
Xcore vin 0 vref fb gate vout ibias en rn mil farrail_core_mil
Xpass vin gate drain rn farrail_pass
.ends

* supply, reference, bias rail and enable
VIN vin 0 {vdd}
VREFS vrefs 0 0.6
RREF vrefs vref 10k
VBR vbr 0 1.8
VEN en 0 1.8

* transconductance and FB input at the 1 mA gate voltage, FB driven
VFBG fbg 0 dc {fb2} ac 1
VGG gg 0 {gate2}
VOG og 0 {vout2}
VDG dg 0 {vout2}
XG vin vref vbr en fbg gg og dg mg held

* GATE admittance, Cc current and MIL at each load point
VFB1 fby1 0 {fb1}
VGY1 gy1 0 dc {gate1} ac 1
VOY1 oy1 0 {vout1}
VDY1 dy1 0 {vout1}
XY1 vin vref vbr en fby1 gy1 oy1 dy1 my1 held
VFB2 fby2 0 {fb2}
VGY2 gy2 0 dc {gate2} ac 1
VOY2 oy2 0 {vout2}
VDY2 dy2 0 {vout2}
XY2 vin vref vbr en fby2 gy2 oy2 dy2 my2 held
VFB3 fby3 0 {fb3}
VGY3 gy3 0 dc {gate3} ac 1
VOY3 oy3 0 {vout3}
VDY3 dy3 0 {vout3}
XY3 vin vref vbr en fby3 gy3 oy3 dy3 my3 held

* the same at 0.1 and 2 mA with MIL shorted to VOUT through a meter, for the zero
VFS1 fbs1 0 {fb1}
VGS1 gs1 0 dc {gate1} ac 1
VOS1 os1 0 {vout1}
VDS1 ds1 0 {vout1}
VMS1 ms1 os1 0
XS1 vin vref vbr en fbs1 gs1 os1 ds1 ms1 held
VFS3 fbs3 0 {fb3}
VGS3 gs3 0 dc {gate3} ac 1
VOS3 os3 0 {vout3}
VDS3 ds3 0 {vout3}
VMS3 ms3 os3 0
XS3 vin vref vbr en fbs3 gs3 os3 ds3 ms3 held

* pass device's output conductance at the 1 mA point
VGL gl 0 {gate2}
VDL dl 0 dc {vout2} ac 1
XL vin gl dl 0 farrail_pass

.control
ac dec 1 10 10meg
let gm_re = real(i(VGG))
let gm_im = imag(i(VGG))
let fb_re = real(-i(VFBG))
let fb_im = imag(-i(VFBG))
let y1_re = real(-i(VGY1))
let y1_im = imag(-i(VGY1))
let y2_re = real(-i(VGY2))
let y2_im = imag(-i(VGY2))
let y3_re = real(-i(VGY3))
let y3_im = imag(-i(VGY3))
let icc1_re = real(i(VOY1))
let icc1_im = imag(i(VOY1))
let icc2_re = real(i(VOY2))
let icc2_im = imag(i(VOY2))
let icc3_re = real(i(VOY3))
let icc3_im = imag(i(VOY3))
let mil1_re = real(v(my1))
let mil1_im = imag(v(my1))
let mil2_re = real(v(my2))
let mil2_im = imag(v(my2))
let mil3_re = real(v(my3))
let mil3_im = imag(v(my3))
let id1_re = real(-i(VDY1))
let id1_im = imag(-i(VDY1))
let id2_re = real(-i(VDY2))
let id2_im = imag(-i(VDY2))
let id3_re = real(-i(VDY3))
let id3_im = imag(-i(VDY3))
let gds_re = real(i(VDL))
set wr_singlescale
set wr_vecnames
wrdata ac.dat gm_re gm_im fb_re fb_im y1_re y1_im y2_re y2_im y3_re y3_im icc1_re icc1_im icc2_re icc2_im icc3_re icc3_im mil1_re mil1_im mil2_re mil2_im mil3_re mil3_im id1_re id1_im id2_re id2_im id3_re id3_im gds_re

* Current that GATE takes away from VOUT, core pin and pass drain together, with the
* nulling device in place and with MIL shorted; the MIL meter returns into VOUT's source
ac dec 5 1e6 1e9
let y1_re = real(-i(VOY1) - i(VDY1))
let y1_im = imag(-i(VOY1) - i(VDY1))
let y3_re = real(-i(VOY3) - i(VDY3))
let y3_im = imag(-i(VOY3) - i(VDY3))
let s1_re = real(-i(VOS1) - i(VDS1))
let s1_im = imag(-i(VOS1) - i(VDS1))
let s3_re = real(-i(VOS3) - i(VDS3))
let s3_im = imag(-i(VOS3) - i(VDS3))
wrdata zero.dat y1_re y1_im y3_re y3_im s1_re s1_im s3_re s3_im
.endc
.end
