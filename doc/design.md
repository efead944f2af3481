# farrail design

farrail is a two-stage regulator. The first stage is a PMOS pair (lvt, n-well at VIN) with an
NMOS mirror load and a PMOS tail mirror fed from IBIAS. It compares FB = VOUT/2 with VREF and
drives the gate of the pass device, a pfet_01v8 common-source stage that is the second stage.
The Miller capacitor Cc runs from the pass gate (GATE) to an internal node MIL, and MIL reaches
VOUT through M_z, a pfet_01v8_lvt in triode that is the nulling resistor. The chip's 200 pF MIM
decoupling is the output load.

M_z's gate ZG sits one Vsg below VOUT. M10, a diode-connected pfet_01v8_lvt with its source at
VOUT, sets that Vsg while it carries I_p/N, a copy of the pass current made by the replica M11
(the pass device's width over N = 100, same gate) and an NMOS mirror. R_z therefore moves with
the pass current as 1/gm_p does. The technique follows "Lecture 23: MOS R and Slew Rate
(revisited)", sections "Nulling Resistor in Series w/ Cc" and "Actual Implementation".

## Small-signal model

The first stage has transconductance gm1 (one side of the pair) and output resistance
R1 = 1/(gds2 + gds4) at GATE, where C1 collects the pass device's gate capacitance, the
drains of M2 and M4, the replica's gate and the wiring. The second stage has gm_p and
R2 = 1/(gds_p + 1/R_L + 1/R_div) at VOUT, loaded by C2, the 200 pF decoupling. Cc in series
with R_z ties GATE to VOUT. The divider gives beta = 0.5.

Writing the node equations at GATE and VOUT, as in "Two-stage CMOS op amp (lecture notes)",
section "Freq response", with R_z added in series with Cc, the loop gain is

    T(s) = beta gm1 R1 gm_p R2 (1 - s Cc (1/gm_p - R_z)) / ((1 + s/p1)(1 + s/p2)(1 + s/p3))

with, in rad/s,

    p1 = 1 / (gm_p R2 R1 Cc)
    p2 = gm_p Cc / (C1 C2 + Cc (C1 + C2))  ~  gm_p / (C2 (1 + C1/Cc))
    p3 = 1 / (R_z C1)
    z  = 1 / (Cc (1/gm_p - R_z))

For R_z = 1/gm_p the zero moves to infinity. For R_z above 1/gm_p it becomes a left-half-plane
zero, which adds phase. The unity-gain frequency lies above p1 and below p2, where
|T| = beta gm1 / (s Cc), so

    UGB = beta gm1 / (2 pi Cc)
    PM  = 90 deg - atan(UGB/p2) - atan(UGB/p3) - atan(UGB/z)

with z counted positive in the right half plane ("Two-stage CMOS op amp (lecture notes)",
section "Phase margin"). UGB does not depend on the load, but p2 does, through gm_p, so the
phase margin is least at 0.1 mA.

## The nulling device

M_z works at Vds = 0, so its resistance is

    R_z = 1 / (mu Cox (W/L)_z (Vsg_z - |Vt|))

and Vsg_z = Vsg10 because both sources sit at VOUT. In square law, M10 at I_p/N gives
Vsg10 - |Vt| = sqrt(2 I_p / (N mu Cox (W/L)_10)) while gm_p = sqrt(2 mu Cox (W/L)_p I_p). Setting
R_z gm_p = 1 gives

    (W/L)_z = sqrt(N (W/L)_p (W/L)_10)

the result of "Lecture 23", section "Actual Implementation", for the zero moved to infinity.
The pass device works near weak inversion at light load, where gm_p = I_p / (n_p kT/q) and a
triode device at Vds = 0 conducts I_sat/(kT/q), with I_sat the current of a saturated device at
the same Vsg. The same condition then reads

    (W/L)_z = N (W/L)_10 / n_p

Both sizings agree when (W/L)_10 = n_p^2 (W/L)_p / N. With (W/L)_p = 600, N = 100 and
n_p = 2.2 (the pass device's measured slope of 133 mV a decade at 25 C) this gives
(W/L)_10 = 29 and (W/L)_z = 1300. In simulation R_z gm_p came out near 2.6 at 0.1 mA with
(W/L)_10 = 29, so M10 was halved to W/L = 14, which gives 1.5 at 0.1 mA and 1.1 at 2 mA at
typical. Over temperature it spreads from 0.8 (125 C) to 2.4 (-40 C) at 0.1 mA, because M10 and
M_z sit in moderate inversion at 1 uA. The zero then stays between 50 and 100 MHz or beyond, and
the margin moves by under 2 deg, as the table at the end shows.

## Slew rate and load steps

When the pair is fully steered, the tail current charges Cc, and the output ramps at

    SR = I_tail / Cc

("Two-stage CMOS op amp (lecture notes)", section "Slew-rate"). At wake-up GATE first falls
from VIN at about I_tail / (Cc + C1), because MIL is held at VOUT, until the pass device
conducts. VOUT then ramps at SR to its final value and settles at the UGB.

For a load step faster than the loop, Cc holds GATE to VOUT. The pass device must find the extra
current from Vsg alone, so the output falls by about

    dV = dVsg_p(0.1 -> 1 mA) (1 + C1/Cc)

less what the first stage slews GATE during the 100 ns edge. Supply rejection at 100 kHz is
about |1 + T|, since GATE is referred to ground through the mirror and the pass device passes
the supply ripple to VOUT with a gain near one.

## First-cut sizing

| Device | Size (um) | Reason |
|---|---|---|
| pass M_p, pfet_01v8 | W = 300, L = 0.5, 60 fingers | narrowest width that keeps window 3 open at ss_-40_1v62; L = 0.5 for leakage |
| pair M1, M2, pfet_01v8_lvt | W = 40, L = 4 a side, two halves each | best windows 1 and 2 of the lvt candidates with the highest gain |
| mirror M3, M4, nfet_01v8 | W = 20, L = 4 | Vdsat near 0.1 V for window 3; a larger mirror puts a doublet near 3 MHz |
| tail, pfet_01v8 | four units W = 16, L = 1 from a W = 16 diode | 20 uA with a small Vdsat for window 1 |
| Cc, cap_mim_m3_1 | four 30 x 29.2 units, 7.0 pF | UGB near 1 MHz at typical and 0.75 MHz at ss_125_1v62 (2 mA); C1/Cc = 0.13 |
| M11 replica, pfet_01v8 | W = 3, L = 0.5 | W_p / N with N = 100 |
| M10, pfet_01v8_lvt | W = 5, L = 0.35 | R_z gm_p near 1 over the load range at typical |
| M_z, pfet_01v8_lvt | W = 455, L = 0.35, 35 fingers | (W/L)_z = 1300 |
| divider, res_high_po | two strings of four 2.85 x 29 units | 45 uA, which lifts gm_p at light load; 330 um2 a string for matching |
| MIL keeper, res_high_po | 0.69 x 40 | at least 24 R_z at 0.1 mA |

UGB was set from the floor of 0.7 MHz that supply rejection needs at ss_125_1v62 (16 dB needs
|1 + T(100 kHz)| of 6.3), then checked against p2 at 0.1 mA at every corner. The quiescent
current is the tail (20 uA), the divider (45 uA), the reference leg (5 uA) and the IBIAS input
(5 uA), 74.9 uA at typical.

## Swing windows

The first stage drives the pass gate, and its output cannot rise above the pair's common source,
VREF + Vsg_in. At light load the gate must still reach VIN - Vsg_p(I_min), so the pair, the tail,
the mirror load and the pass device together must leave four windows open at every corner and at
both supply ends (VREF = 0.60 V, VOUT = 1.20 V, 10 uA a side of the 20 uA tail). Each window is a
margin that must not be negative.

| window | margin | binding case |
| --- | --- | --- |
| 1, tail | VIN - (VREF + Vsg_in) - Vdsat_tail | ss, -40 C, 1.62 V |
| 2, high swing | (VREF + Vsg_in - Vdsat2) - (VIN - Vsg_p(I_min)) | 125 C, 1.98 V |
| 3, low swing | (VIN - Vsg_p(2 mA)) - Vdsat4 - 0.05 V | ss, 1.62 V |
| 4, nulling bias | VOUT - Vsg10(I_p/N) - Vdsat(sink) | ss, -40 C, 2 mA |

I_min is 0.1 mA + I_div + I_p/N, with I_p/N = I_min / 100. Vsg_in is taken at 10 uA with the gate
at 0.60 V and the n-well at VIN, so its body effect follows the supply. Vsg_p is taken with the
drain at 1.20 V and the source and n-well at VIN.

### How the table is made

The windows testbench simulates the devices alone, at both supply ends in one run, and the
figures script computes every figure below from its data. All figures are from the schematic, one `signoff sim` run of the windows
bench at each of the five corners, with DC analyses only. You can repeat a corner with
`signoff sim signoff/farrail.toml windows --corner ss_-40_1v62`. Each device carries its own
current and is biased the way its cell biases it.

| device | size | current | bias |
| --- | --- | --- | --- |
| pair candidate, one side | two halves of W/2, W = 20 um | 10 uA from an ideal source | gate at 0.60 V, n-well at VIN, drain on a diode-connected mirror load |
| tail unit | pfet_01v8, W = 16 um, L = 1 um | 5 uA, a quarter of the tail | gate from its own diode |
| mirror load M4 | nfet_01v8, W = 20 um, L = 4 um | 10 uA | gate from its diode |
| M10 | pfet_01v8_lvt, W = 5 um, L = 0.35 um | I_p/N at 0.1 mA and 2 mA of load | diode-connected, source and n-well at 1.20 V |
| sink | nfet_01v8, W = 2 um, L = 1 um | I_p/N at 0.1 mA and 2 mA of load | gate from its diode |
| pass device | farrail_pass cell, W = 300 um, L = 0.5 um | 2 mA + I_div + I_p/N, and I_min | drain at 1.20 V, gate swept |
| divider | farrail_div cell | I_div at 1.20 V | |

The pair as drawn (lvt, W = 40 um, L = 4 um a side) is included for reference. The other pass
widths are read from the W = 300 um cell at 300/W times the current. I_div is taken from the
divider cell at each corner, so I_min follows the divider's own resistance (23 to 33 kohm). Over
the corners I_div is 36 to 52 uA and I_min is 138 to 154 uA.

Each Vdsat is the |Vds| at which the device's current falls 5 % below its saturation line, the
straight line through its currents at |Vds| = 0.9 V and 1.0 V, with the gate held at the bias of
its own current. The line is used because drain-induced barrier lowering keeps raising the current
of the short devices well past saturation, so a single reference current would report Vdsat
values near 0.9 V for them.

A1 is read on the farrail_ea cell itself, with 5 uA into IBIAS, INN at 0.60 V, FOOT on VSS and OUT
unloaded. INP is swept in 100 uV steps to find where OUT equals each gate end, then in 5 uV steps
around that point, and A1 is the slope of OUT against INP there.

### Windows 1 and 2

The columns give each corner's process and temperature, and each cell the margin in mV at
VIN = 1.62 V / 1.98 V.

Window 1:

| pair (W = 20 a side) | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
| --- | --- | --- | --- | --- | --- |
| lvt, L = 0.5 | 326 / 637 | 160 / 468 | 374 / 682 | 316 / 629 | 528 / 839 |
| lvt, L = 1 | 229 / 533 | 84 / 385 | 269 / 572 | 224 / 530 | 411 / 717 |
| lvt, L = 2 | 163 / 466 | 26 / 327 | 202 / 503 | 158 / 465 | 336 / 640 |
| lvt, L = 4 | 91 / 398 | -27 / 278 | 119 / 422 | 95 / 406 | 243 / 551 |
| lvt, L = 4, W = 40 (drawn) | 163 / 467 | 32 / 334 | 201 / 502 | 159 / 466 | 329 / 633 |
| pfet_01v8, L = 0.15 | 150 / 470 | -21 / 294 | 251 / 562 | 104 / 433 | 400 / 725 |
| pfet_01v8, L = 0.25 | -26 / 269 | -138 / 157 | 95 / 386 | -103 / 194 | 134 / 427 |
| pfet_01v8, L = 0.5 | -131 / 159 | -225 / 64 | -22 / 267 | -200 / 91 | 5 / 295 |

Window 2, with the pass device at W = 300 um:

| pair (W = 20 a side) | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
| --- | --- | --- | --- | --- | --- |
| lvt, L = 0.5 | 371 / 61 | 697 / 390 | 115 / -193 | 510 / 198 | -74 / -385 |
| lvt, L = 1 | 456 / 152 | 764 / 463 | 208 / -96 | 589 / 284 | 29 / -279 |
| lvt, L = 2 | 507 / 205 | 814 / 514 | 255 / -46 | 643 / 339 | 80 / -223 |
| lvt, L = 4 | 541 / 237 | 840 / 538 | 293 / -9 | 673 / 366 | 123 / -183 |
| lvt, L = 4, W = 40 (drawn) | 518 / 215 | 820 / 519 | 268 / -34 | 653 / 347 | 97 / -207 |
| pfet_01v8, L = 0.15 | n/a | n/a | n/a | n/a | n/a |
| pfet_01v8, L = 0.25 | 809 / 513 | 1085 / 789 | 489 / 195 | 1010 / 712 | 409 / 112 |
| pfet_01v8, L = 0.5 | 889 / 595 | 1133 / 840 | 575 / 282 | 1082 / 789 | 520 / 226 |

The pfet_01v8 pair at L = 0.15 um never saturates. Its current rises about eightfold from
|Vds| = 0.1 V to 1.0 V at tt_25_1v80, its saturation line crosses zero, and its Vdsat2 has no
meaning. Even with Vdsat2 taken as zero its window 2 is -50 mV at ff_125_1v98 and 1.98 V.

Worst case over the five corners and both supplies:

| pair | worst window 1 (mV) | at | worst window 2 (mV) | at | worst of both (mV) |
| --- | --- | --- | --- | --- | --- |
| lvt, L = 0.5 | 160 | ss_-40_1v62, 1.62 V | -385 | ff_125_1v98, 1.98 V | -385 |
| lvt, L = 1 | 84 | ss_-40_1v62, 1.62 V | -279 | ff_125_1v98, 1.98 V | -279 |
| lvt, L = 2 | 26 | ss_-40_1v62, 1.62 V | -223 | ff_125_1v98, 1.98 V | -223 |
| lvt, L = 4 | -27 | ss_-40_1v62, 1.62 V | -183 | ff_125_1v98, 1.98 V | -183 |
| lvt, L = 4, W = 40 (drawn) | 32 | ss_-40_1v62, 1.62 V | -207 | ff_125_1v98, 1.98 V | -207 |
| pfet_01v8, L = 0.15 | -21 | ss_-40_1v62, 1.62 V | below -50 | ff_125_1v98, 1.98 V | below -50 |
| pfet_01v8, L = 0.25 | -138 | ss_-40_1v62, 1.62 V | 112 | ff_125_1v98, 1.98 V | -138 |
| pfet_01v8, L = 0.5 | -225 | ss_-40_1v62, 1.62 V | 226 | ff_125_1v98, 1.98 V | -225 |

By margin alone the pfet_01v8 pair at L = 0.25 um is the best candidate, at -138 mV, set by
window 1 at ss_-40_1v62 and 1.62 V. Its current rises 25 % from |Vds| = 0.5 V to 1.0 V at
tt_25_1v80, against under 2 % for lvt at L = 4 um, so it gives far less gain than the A1 target
of 120. Among the lvt candidates L = 4 um is best, at -183 mV, and the drawn pair is at -207 mV.
No candidate leaves both windows open everywhere.

Window 2 is negative for every lvt candidate at 125 C and 1.98 V. At ff_125_1v98 it is -183 mV
(L = 4), -223 mV (L = 2), -279 mV (L = 1) and -385 mV (L = 0.5), and -207 mV for the drawn pair.
At ss_125_1v62 run at 1.98 V it is -9, -46, -96 and -193 mV, and -34 mV for the drawn pair. The
lvt pair at L = 0.5 um also loses 74 mV at ff_125_1v98 and 1.62 V. The pfet_01v8 pairs at
L = 0.25 and 0.5 um keep window 2 at 112 mV or more, but lose window 1 by 138 and 225 mV at
ss_-40_1v62 and 1.62 V.

Note that a shift of Vsg_in by the same amount at every corner moves windows 1 and 2 in opposite
directions, so the sum of a candidate's worst windows 1 and 2 depends only on how Vsg_in and
Vdsat2 move with process and temperature. The pfet_01v8 pairs track the pass device, and their
sums are -25 mV (L = 0.25) and about 0 mV (L = 0.5). The lvt pairs sum to -175 to -225 mV, so no
shift of their Vsg_in can open both windows.

### The bound on window 2

The window table bounds what the five blocks can reach. Every lvt pair leaves window 2 negative
at ff_125_1v98 and 1.98 V, and the sums of its worst windows 1 and 2 run from -175 mV (the drawn
pair) to -225 mV. The pfet_01v8 pairs reach sums of -26 mV (L = 0.25 um) and +1 mV (L = 0.5 um),
but they lose window 1 by 138 and 225 mV at ss_-40_1v62 and 1.62 V. A pfet_01v8_hvt pair was not
simulated. Its threshold lies above pfet_01v8's, so it can only lose more of window 1.

The levers left within the five blocks, stacked on the drawn pair:

| Lever | Effect | Source |
|---|---|---|
| wider tail | about +34 mV on window 1 (smaller Vdsat_tail) | hand estimate |
| output-side pair device allowed into triode | about +39 mV on window 2, for about 20 mV of output error | hand estimate |
| longer pass device, W = 450, L = 0.75 um | 45 mV lower output at ff_125_1v98 and 1.98 V, undershoot 189 mV at ss_125_1v62 | attempt 4, simulated |

Together they bring the drawn pair's sum from -175 mV to about -57 mV, still negative, and the
longer pass device alone already breaks the undershoot limit. The rows that rest on window 2
(vout_high, undershoot and function, and the re-enable peak) therefore stay unmet at
ff_125_1v98 and 1.98 V with 0.1 mA, where the output settles near 1.356 V. The four attempts are
recorded, each with its change, the commands that ran and its figures, in the window 2 attempt
records under doc/attempts.

### Window 3 and the pass device

Vsg_p at 2 mA / I_min, in V, at VIN = 1.62 V (the values at 1.98 V are 3 to 17 mV lower):

| W (um) | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
| --- | --- | --- | --- | --- | --- |
| 200 | 1.372 / 1.048 | 1.463 / 1.174 | 1.275 / 0.886 | 1.425 / 1.147 | 1.229 / 0.857 |
| 300 | 1.292 / 1.020 | 1.392 / 1.151 | 1.180 / 0.853 | 1.356 / 1.124 | 1.137 / 0.823 |
| 400 | 1.246 / 1.002 | 1.350 / 1.136 | 1.125 / 0.830 | 1.315 / 1.108 | 1.084 / 0.801 |
| 600 | 1.191 / 0.977 | 1.301 / 1.115 | 1.061 / 0.800 | 1.267 / 1.088 | 1.022 / 0.770 |

Window 3 in mV at VIN = 1.62 V / 1.98 V:

| W (um) | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
| --- | --- | --- | --- | --- | --- |
| 200 | 59 / 430 | -12 / 357 | 123 / 500 | 26 / 396 | 170 / 546 |
| 300 | 139 / 507 | 59 / 426 | 218 / 588 | 96 / 463 | 261 / 631 |
| 400 | 185 / 552 | 101 / 467 | 273 / 641 | 137 / 503 | 314 / 682 |
| 600 | 240 / 605 | 151 / 515 | 337 / 703 | 185 / 550 | 377 / 743 |

W = 300 um is the narrowest of the four widths that keeps window 3 open everywhere, by 59 mV at
ss_-40_1v62. W = 200 um misses by 12 mV there. A wider device costs window 2 the fall in
Vsg_p(I_min), 22 mV at W = 400 um and 53 mV at W = 600 um at 125 C, while W = 200 um would gain
33 mV.

### Window 4

Window 4 at VOUT = 1.20 V, and the VOUT above which it holds (M_z conducts only above it):

| load | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
| --- | --- | --- | --- | --- | --- |
| 0.1 mA, Vsg10 (V) | 0.326 | 0.542 | 0.250 | 0.352 | 0.091 |
| 0.1 mA, window 4 (mV) | 713 | 511 | 772 | 697 | 927 |
| 0.1 mA, holds above VOUT (V) | 0.487 | 0.689 | 0.428 | 0.503 | 0.273 |
| 2 mA, Vsg10 (V) | 0.547 | 0.729 | 0.505 | 0.542 | 0.334 |
| 2 mA, window 4 (mV) | 348 | 200 | 336 | 387 | 512 |
| 2 mA, holds above VOUT (V) | 0.852 | 1.000 | 0.864 | 0.813 | 0.688 |

Window 4 holds at 1.20 V at every corner, by 200 mV or more. During wake-up the nulling device
is biased only once VOUT passes 0.27 to 0.69 V at light load, and 0.69 to 1.00 V at 2 mA.

### First-stage gain at the gate ends

A1 of the drawn first stage, given as gate voltage (V) / A1, at the gate ends for the W = 300 um
pass device. The rows marked 20 mV give OUT with INP 20 mV above INN, near the top of the stage's
range.

| VIN, gate end | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
| --- | --- | --- | --- | --- | --- |
| 1.62 V, 2 mA | 0.33 / 83 | 0.23 / 63 | 0.44 / 93 | 0.26 / 73 | 0.48 / 89 |
| 1.62 V, I_min | 0.60 / 110 | 0.47 / 110 | 0.77 / 90 | 0.50 / 106 | 0.80 / 34 |
| 1.62 V, OUT at INP - INN = 20 mV | 1.19 | 1.36 | 1.10 | 1.22 | 0.96 |
| 1.98 V, 2 mA | 0.70 / 115 | 0.60 / 120 | 0.81 / 97 | 0.63 / 115 | 0.85 / 36 |
| 1.98 V, I_min | 0.96 / 86 | 0.83 / 123 | 1.13 / 7 | 0.86 / 110 | 1.16 / not reached |
| 1.98 V, OUT at INP - INN = 20 mV | 1.25 | 1.42 | 1.16 | 1.28 | 1.02 |

A1 reaches 120 only at ss_-40_1v62 run at 1.98 V. At tt_25_1v80 and at -40 C it is 63 to 115,
and at ss_125_1v62 it is 90 to 97 except at the light-load end at 1.98 V. At ff_125_1v98 it is 89
at the heavy-load end for 1.62 V, but 34 at the light-load end for 1.62 V and 36 at the heavy-load
end for 1.98 V, because those gate voltages (0.80 and 0.85 V) already sit near the top of the
stage's range. At 125 C and 1.98 V the light-load gate end lies where the stage has run out of
swing (A1 = 7 at ss_125_1v62) or beyond its reach (ff_125_1v98, where OUT tops out near 1.02 V
against the 1.16 V needed), which is window 2 seen on the real cell.

## Equations against simulation

The table compares the equations above with the schematic at tt_25_1v80 and 1.8 V. The
simulated figures come from `signoff sim signoff/farrail.toml zero --corner tt_25_1v80 --at
iload=0.1m` (and 2m) and from the wake bench at the same corner and loads. The equations take
gm_p, gm1 and the pass device's gate capacitance from the operating point printed by the zero
bench, Cc = 7.01 pF (four 30 x 29.2 um units at 2 fF/um2), C2 = 200 pF, and C1 as the pass gate
capacitance plus 0.12 pF of drains, replica gate and wiring.

| Quantity | 0.1 mA, equation | 0.1 mA, simulated | 2 mA, equation | 2 mA, simulated |
|---|---|---|---|---|
| operating point | gm_p 2.23 mS, gm1 96 uS, C1 0.80 pF, R_z gm_p 1.52 | | gm_p 12.3 mS, gm1 96 uS, C1 0.97 pF, R_z gm_p 1.09 | |
| UGB | 1.09 MHz | 0.90 MHz | 1.09 MHz | 1.03 MHz |
| p2 | 1.58 MHz | 1.37 MHz | 8.5 MHz | 4.5 MHz |
| zero, M_z shorted | 50.5 MHz, right half plane | | 278 MHz, right half plane | |
| zero, M_z in place | 98 MHz, left half plane | | 3.1 GHz, left half plane | |
| loop phase at 10 MHz, in place less shorted | +15.0 deg | +15.0 deg | +1.9 deg | +2.2 deg |
| PM, in place less shorted | +1.7 deg | +1.5 deg | +0.2 deg | +0.2 deg |
| PM | 56 deg | 57.7 deg | 83 deg | 79.2 deg |
| SR at wake-up | 2.85 V/us | 2.59 V/us | 2.85 V/us | 2.56 V/us |

Notes on reading the table:
- The simulated p2 is the frequency at which the loop phase passes -135 deg. That is p2 only
  while every other pole lies far above it. At 2 mA the mirror's pole-zero pair and the
  feedback-node pole add about 20 deg near 4.5 MHz, so the reading falls well below the
  equation.
- The simulated UGB at 0.1 mA sits below beta gm1 / (2 pi Cc), because p2 lies only 1.6 times
  above it and already lowers |T| there.
- The phase difference at 10 MHz is the zero's move. The equation counts the right-half-plane
  zero of the shorted case (-11.2 deg), the left-half-plane zero with M_z in place (+5.8 deg)
  and p3 = 1/(2 pi R_z C1) at 292 MHz (-2.0 deg).
- PM from the equation uses the equation's UGB and p2 and the zero and p3 above. It ignores
  the higher poles, which the simulation includes.
- The simulated SR is the steepest rise of VOUT over 50 ns during wake-up. It falls below
  I_tail / Cc because part of the tail current charges C1 and the keeper's share of MIL.

The zero bench also shows why the nulling resistor matters little here. The right-half-plane
zero of the uncompensated stage lies 50 times above the UGB at light load, so removing it gains
1.5 deg of margin. The technique holds the zero out of the way as gm_p moves over a factor of 5.5
with load.

## The drawn core

farrail_core is drawn in Magic from the kit's device generators and goes back into the loop as
its extracted netlist (capacitance only). The pass device and the divider stay schematic with
estimated wire loads, plus about 100 um of met2 from the core's GATE and VOUT ports to the pass
device (10 fF each).

### Margins before drawing

Extraction was expected to move the rows through four effects. The MIM array adds about 0.3 pF
of wiring between its plates (the kit's layout notes), so Cc grows by 4 %, which lowers UGB and
the loop gain at 100 kHz by 4 %. The wiring at GATE may exceed the 35 fF that the schematic
carried by up to 0.1 pF, which raises C1/Cc from 0.13 to about 0.14. The mirror's gates already
carry about 1.3 pF, so wiring at DIO and TAIL moves the mirror's pole-zero pair by under 5 %.
Each finger also gets its own mismatch draw, which keeps sigma for the same gate area but draws
a new set of samples.

| Row | Schematic worst (limit) | Where | Expected move | Expected after extraction |
|---|---|---|---|---|
| undershoot | 173.5 mV (180) | ss_125_1v62 | -1 mV from Cc, +1.5 mV from C1 | about 174 mV |
| psrr | 17.4 dB (16) | ss_125_1v62, 2 mA, 1.62 V | -0.37 dB from Cc | about 17.0 dB |
| pm | 56.9 deg (50) | ss_125_1v62, 0.1 mA, 1.62 V | +1 deg from Cc, -0.3 deg from C1 | about 57.5 deg |
| vout_high | 1.2354 V (1.236) | ss_125_1v62 run at 1.98 V | none systematic, about 1 mV from the new draws | either side of the limit |
| wake_time | 1.30 us (5) | ss_-40_1v62 | +4 % from Cc | about 1.35 us |
| iq | 74.9 uA (80) | tt_25_1v80 | none | 74.9 uA |

The schematic figures are from the first-cut sign-off run, and the undershoot from
`signoff sim signoff/farrail.toml step --corner ss_125_1v62`. No row was expected to fail on its
own, so no size was re-centred before drawing. The one margin under 1 mV, vout_high at
ss_125_1v62 run at 1.98 V, rests on window 2 and belongs to the bound above.

### After extraction

The core as drawn (layout/core.tcl) is 109.7 x 97.45 um, 10,684 um2 by signoff's area figure.
Magic's extraction (`make extract`, capacitance only) gives these loads, summed over every
coupling to the net, against the wire loads that the schematic carried:

| Net | Extracted | Schematic estimate | Main part |
|---|---|---|---|
| GATE, without the plates' coupling | 41.6 fF | 35 fF | 15 fF to VSS, the rest to the pair's and the mirror's nets |
| GATE to MIL, besides the four MIM units | 327.6 fF | none in the cell (0.3 pF in the estimate) | the MIM array's wiring between its plates |
| MIL, without the GATE coupling | 147.7 fF | 150 fF | 66 fF to VSS, 66 fF to VOUT |
| TAIL | 34.8 fF | 10 fF | the met2 band across the pair and the tail mirror |
| DIO | 25.7 fF | 10 fF | the met2 band from the pair to the mirror's diode |
| ZG | 50.7 fF | 20 fF | 25 fF to VOUT over M_z's gate bars |

Cc grows by 4.7 %, a little over the 4 % of the estimate, and C1/Cc stays near 0.13. The rows
moved as follows, from `signoff run signoff/farrail.toml` on the extracted core, with the pass
device and the divider on the schematic:

| Row | Schematic before drawing | Estimate | Extracted core | Where |
|---|---|---|---|---|
| undershoot | 173.5 mV | about 174 mV | 174.4 mV | ss_125_1v62 |
| psrr | 17.4 dB | about 17.0 dB | 17.02 dB | ss_125_1v62, 2 mA, 1.62 V |
| pm | 56.9 deg | about 57.5 deg | 57.8 deg | ss_125_1v62, 0.1 mA, 1.62 V |
| vout_high | 1.2354 V | either side of 1.236 V | 1.2347 V | ss_125_1v62 run at 1.98 V, 3 sigma |
| wake_time | 1.30 us | about 1.35 us | 1.36 us | ss_-40_1v62 |
| iq | 74.9 uA | 74.9 uA | 74.9 uA | tt_25_1v80 |

Every move is within about 1 mV, 0.4 dB or 1 deg of the estimate, and no margin was lost, so no
size was re-centred after drawing. The same cells simulated on the schematic with no wire loads
(`signoff sim signoff/farrail.toml step --corner ss_125_1v62 --schematic`) give 173.0 mV, so the
drawn wiring costs 1.4 mV of undershoot there. The rows that rest on window 2 at ff_125_1v98 are
unchanged to within 10 mV.

## The model

model/farrail.va is a Verilog-A macromodel of the regulator, compiled by OpenVAF (`make model`).
Its nodes are VIN, VSS, VOUT and VREF outside, and GATE and MIL inside. Every function in it is
smooth, because OpenVAF's event functions give wrong results.

The first stage is a transconductance into R1 and C1 at GATE. With vd = beta V(VOUT) - VREF,
it delivers

    i1 = I_src tanh(gm1 vd / I_src)   for vd > 0,   I_sink tanh(gm1 vd / I_sink)   for vd < 0

blended by a tanh of width 0.01 I_src, so slew is a continuous limit on the current into Cc. R1
returns to V_mid, the GATE voltage at which the stage balances at 1 mA, and C1 goes to VIN.
GATE is held between a floor and a ceiling by a soft clamp of 5 mV knee (an exponential
softplus at a conductance of (I_src + I_sink) / 5 mV). The ceiling rises with the overdrive,

    V_ceiling = V_ghi + k_ghi vd

because the output-side pair device enters triode and the mirror's sink current falls as FB
rises. Cc runs from GATE to MIL and R_z from MIL to VOUT. R_z follows the pass current as
R_z = R_z,ref (I_p / I_p,ref)^(-z), fitted at 0.1 and 2 mA. The pass device is an EKV
transconductance,

    I_p = I_spec ln(1 + exp((V_sg - V_t) / (2 n U_t)))^2 exp(lambda (V_sd - V_sd0))

which is never negative, with its gate-drain capacitance to VOUT. The divider is a resistor with
its ratio beta, the decoupling is 200 pF, and the core draws I_q + k_in I_p from VIN and
I_out0 + k_out I_p into its VOUT pin (the replica and M10).

### Parameters from the blocks

The model bench (`[[bench]] model`, benches/model/bench.tcl) characterises the extracted core, the
pass device and the divider at the same corner through signoff's header and netlist, then writes
the model card and runs the model.

| Parameter | Run | How |
|---|---|---|
| gate, VOUT and FB levels, I_q, k_in, I_out0, k_out, beta, R_div | closed loop at 0.1, 1 and 2 mA (op) | ammeters on the core's VIN and VOUT pins and the pass device's source; lines through the three points |
| gm1 | GATE and VOUT held at the 1 mA levels, FB driven (ac) | current into the GATE source at 10 Hz |
| R1, C1, Cc, C_gd | GATE driven at the 1 mA level, VOUT and the pass drain held (ac) | GATE admittance at 10 Hz and 10 kHz, current into VOUT and into the pass drain at 10 kHz |
| R_z, z | GATE driven at the 0.1 and 2 mA levels | V(MIL) over the current through Cc at 100 kHz |
| I_spec, V_t, n, lambda, V_sd0 | the three closed-loop points, and the pass drain driven (ac) | EKV curve through the three points, brought to one V_sd by lambda; the fit's gm is printed against the measured gm_p |
| I_src, I_sink, floor, V_ghi, k_ghi | FB at VREF + 0.1, + 0.2 and - 0.2 V with GATE free or held (op) | |

The fit's gm_p lies within 4 to 6 % of the measured one at 0.1 and 2 mA at every corner.

### Model against transistors

Each run of the model bench also simulates the transistors (extracted core, pass device and
divider schematic) on the 0.1 to 1 mA step and, at the gap that the model finds worst, on a 1 to
0.1 to 1 mA sequence. Figures from `signoff sim signoff/farrail.toml model`:

| Corner | Step, model | Step, transistors | Error | Worst gap | Gap, model | Gap, transistors | Error | CDR record, model |
|---|---|---|---|---|---|---|---|---|
| tt_25_1v80 | 136.8 mV | 141.2 mV | 3.1 % | 0.5 us | 150.6 mV | 160.3 mV | 6.0 % | 153.2 mV |
| ss_-40_1v62 | 120.3 mV | 123.4 mV | 2.5 % | 0.5 us | 127.8 mV | 137.5 mV | 7.0 % | 129.5 mV |
| ss_125_1v62 | 170.9 mV | 174.4 mV | 2.0 % | 0.5 us | 188.2 mV | 207.1 mV | 9.1 % | 189.2 mV |
| ff_-40_1v98 | 109.7 mV | 113.9 mV | 3.7 % | 0.3 us | 124.2 mV | 131.6 mV | 5.6 % | 124.2 mV |
| ff_125_1v98 | 210.6 mV | 203.6 mV | 3.4 % | 0.5 us | 212.8 mV | 206.1 mV | 3.3 % | 212.9 mV |

The gap figures are drops below each side's own settled 0.1 mA output. At ff_125_1v98 the
transistors' 0.1 mA start is out of regulation (window 2), and the model reproduces it through
its ceiling: it settles at 1.3627 V against the transistors' 1.3564 V. With a ceiling read with
the stage fully steered, it settled at 1.261 V, and its step agreed only to 16.7 %.

The model sees only the divider's DC ratio, so it knows nothing of a pole at FB. The planted
fault that writes FB's wire load as 15 pF makes the transistors ring after a release (gap drops
of 210 to 290 mV) while the model stays put, and the gap comparison fails at every corner.

### The CDR record

The load record (tests/cases/cdr_load.pwl, written by tests/cases/make_cdr_load.tcl with a fixed
seed) is 1.896 ms long: 240 bursts from 0.1 to 1 mA with 100 ns edges, holds and gaps of 0.2 to
20 us, and 60 gaps after a release placed between 0.2 and 1 us. The model runs it in about 2.5 s
a corner. cdr_undershoot is the lowest output over the record below the model's settled 0.1 mA
output.

The record misses its limit at ss_125_1v62 (189.2 mV against 180). A release overshoots by
about 150 mV, the loop then turns the pass device nearly off, and VOUT falls back only at the
divider and load current over 200 pF. A burst that comes 0.3 to 0.5 us later finds the pass gate
22 mV above its 0.1 mA level and VOUT still falling, so it drops 15 to 20 mV more than a step
from rest. The transistors agree (207 mV at a 0.5 us gap). Three attempts are recorded in
doc/attempts/cdr. More divider current helps by about 0.6 mV a microampere, but the quiescent
current leaves 5 uA. A shorter pass device meets the record at every corner but closes window 2
further and fails vout_high at ss_125_1v62 run at 1.98 V, and psrr at ff_125_1v98. The miss at
ff_125_1v98 (212.9 mV) comes from the out-of-regulation 0.1 mA start of window 2. On the model,
with its ss_125_1v62 card edited by hand, doubling either slew current moved the 0.5 us gap by
under 1.1 mV and raising gm1 by half saved 3.5 mV, because the first stage stays linear
through these drops. A pull-down at VOUT that conducts only while the pass device is nearly
off would act on both this miss and window 2, but it is a sixth block and was not built.
