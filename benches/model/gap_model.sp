farrail model bench, release and second step over the gap between them
.include corner.sp
.include model.sp

* supply and reference
VIN vin 0 {vdd}
VREF vref 0 0.6

* 1 mA, release to 0.1 mA at 2 us, back to 1 mA after the gap, 100 ns edges
.subckt sequence vin vref vout params: gap=1u
NREG vin 0 vout vref gate mil farrail
ILD vout 0 pwl(0 1m 2u 1m 2.1u 0.1m {2.1u + gap} 0.1m {2.2u + gap} 1m)
.ends

* the settled 0.1 mA level
NREF vin 0 level vref gate_level mil_level farrail
IREF level 0 0.1m

* gaps from 0.2 to 20 us
X1 vin vref g1 sequence gap=0.2u
X2 vin vref g2 sequence gap=0.3u
X3 vin vref g3 sequence gap=0.5u
X4 vin vref g4 sequence gap=0.7u
X5 vin vref g5 sequence gap=1u
X6 vin vref g6 sequence gap=1.5u
X7 vin vref g7 sequence gap=2u
X8 vin vref g8 sequence gap=3u
X9 vin vref g9 sequence gap=5u
X10 vin vref g10 sequence gap=7u
X11 vin vref g11 sequence gap=10u
X12 vin vref g12 sequence gap=15u
X13 vin vref g13 sequence gap=20u

.control
save v(level) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13)
tran 2n 27u
let level = v(level)
let g1 = v(g1)
let g2 = v(g2)
let g3 = v(g3)
let g4 = v(g4)
let g5 = v(g5)
let g6 = v(g6)
let g7 = v(g7)
let g8 = v(g8)
let g9 = v(g9)
let g10 = v(g10)
let g11 = v(g11)
let g12 = v(g12)
let g13 = v(g13)
set wr_singlescale
set wr_vecnames
wrdata gap_model.dat level g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13
.endc
.end
