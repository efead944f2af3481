# farrail design

farrail is a two-stage regulator. The first stage is a current-mirror transconductance amplifier:
a PMOS pair (lvt, n-well at VIN) on a PMOS tail mirror fed from IBIAS, whose drains go to two NMOS
diodes. The pass gate (GATE) is pulled down by three copies of the FB side's diode and pulled up
by three copies of a PMOS diode, which is fed from the VREF side's diode through an NMOS
turnaround. GATE therefore swings from about Vdsat_n to VIN - Vdsat_p. The pass device is a
pfet_01v8 common-source stage, the second stage. The Miller capacitor Cc runs from GATE to an
internal node MIL, and MIL reaches VOUT through M_z, a pfet_01v8_lvt in triode that is the
nulling resistor. A release clamp sinks current from VOUT while the output stands well above its
settled level after a load release. The chip's 200 pF MIM decoupling is the output load.

M_z's gate ZG sits one Vsg below VOUT. M10, a diode-connected pfet_01v8_lvt with its source at
VOUT, sets that Vsg while it carries I_p/N, a copy of the pass current made by the replica M11
(the pass device's width over N = 100, same gate) and an NMOS mirror. R_z therefore moves with
the pass current as 1/gm_p does. The technique follows "Lecture 23: MOS R and Slew Rate
(revisited)", sections "Nulling Resistor in Series w/ Cc" and "Actual Implementation".

The first cut of this design drove GATE from one side of the pair directly. Its output could not
rise above the pair's common source, so at fast and hot devices with a 1.98 V supply and light
load the pass device could not be turned down far enough (window 2 below). Revision 2 replaced
that stage with the current-mirror stage described here.

## Small-signal model

The first stage has transconductance gm1 = B gm_pair, with gm_pair that of one side of the pair
and B = 3 the gain of the output mirrors, and output resistance R1 = 1/(gds_n + gds_p) of the
output copies at GATE. C1 at GATE collects the pass device's gate capacitance, the output
copies' drains, the replica's gate and the wiring. The second stage has gm_p and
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
    PM  = 90 deg - atan(UGB/p2) - atan(UGB/p3) - atan(UGB/z) - phi_m

with z counted positive in the right half plane ("Two-stage CMOS op amp (lecture notes)",
section "Phase margin"). phi_m is the lag of the first stage's mirror nodes, given below. UGB
does not depend on the load, but p2 does, through gm_p, so the phase margin is least at 0.1 mA.

## The error amplifier

### Current and gain

The pair is kept from the first cut (two halves of W = 20, L = 4 um a side, common-centroid).
With a tail of I_t and output mirrors of gain B, the stage's gm1 is B times the gm of one side at
I_t / 2, and its largest output current, which slews Cc, is B I_t. The first cut's gm1 of about
90 uS at typical set the phase margin and the supply rejection, so B I_t was chosen to hold it.
The pair sits in moderate inversion, so the choice is read from its own gm/Id curve, not from the
weak-inversion rule. The windows testbench sweeps one side of the drawn pair at its gate:

| | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
|---|---|---|---|---|---|
| gm/Id of one side at 2 uA (1/V) | 14.8 | 18.3 | 12.8 | 17.3 | 12.3 |
| gm1 at B = 3, I_t = 4 uA (uS) | 89.1 | 109.9 | 77.1 | 103.7 | 73.7 |
| B I_t for gm1 = 96 uS at B = 3 (uA) | 13.2 | 10.2 | 15.9 | 10.9 | 17.0 |

B = 3 and I_t = 4 uA (B I_t = 12 uA) give 89 uS at typical. The stage then draws I_t, twice I_t/2
in the turnaround and B I_t / 2 at its output, 14 uA in all, against the 20 uA tail of the first
cut, and its slew current falls from 20 to 12 uA. The wake-up, re-wake and load-step rows were
run again at every corner (results below).

### Mirror nodes

Every signal path now runs through mirror nodes: the pull-down path through the FB side's diode
(DIP), and the pull-up path through the VREF side's diode (DIN) and the PMOS diode (PMIR). Each
node is a pole at the diode's gm over the node's capacitance. The windows testbench drives INP of
the drawn cell with OUT held and reads each node against the node that drives it, and the
capacitances are those of the kit's devices as placed (schematic, both supply ends):

| | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
|---|---|---|---|---|---|
| DIP pole (MHz), 1.62 / 1.98 V | 12.2 / 12.4 | 14.2 / 14.2 | 10.3 / 10.5 | 13.7 / 13.9 | 10.1 / 10.3 |
| DIN pole (MHz) | 13.2 / 14.5 | 16.0 / 18.2 | 10.5 / 11.2 | 16.1 / 18.1 | 10.5 / 11.2 |
| PMIR pole (MHz) | 25.3 / 26.2 | 27.6 / 28.9 | 22.2 / 22.9 | 28.3 / 29.6 | 22.8 / 23.4 |
| UGB = beta gm1 / (2 pi Cc) (MHz) | 0.97 / 1.04 | 1.01 / 1.11 | 0.76 / 0.81 | 1.25 / 1.38 | 0.95 / 1.01 |
| sum of UGB / p over the three nodes | 0.191 / 0.196 | 0.171 / 0.178 | 0.182 / 0.185 | 0.213 / 0.222 | 0.226 / 0.230 |

Half of the signal takes each path, so the chain lags the loop by about half of that sum, 5 to 7
deg. The plan's budget was a sum of 0.14 (about 4 deg). It is not met: mirror units short enough
to meet it (W = 3, L = 1.5 um) spread the output by more than 8 mV (one sigma) and raise the
noise above 190 uV, so the units were sized for matching and noise (W = 4, L = 3 um, see the
design notes) and the phase margin was checked on the whole loop instead. It is at least
55.5 deg on the extracted core at every corner. The two paths differ by one node of lag, which
leaves a pole-zero doublet: with the poles above, the sum of the two paths has its first zero at
10.4 MHz at ss_125_1v62 (DIP pole 10.3 MHz) and at 15.1 MHz at ff_-40_1v98 and 1.98 V (DIP pole
13.9 MHz), so the doublet nearly cancels itself, with its second zero at 45 to 71 MHz. The ac
testbench's loop gain at those two corners (extracted core, 0.1 mA, 1.62 V) falls smoothly
through 10 MHz, with no step in gain or phase (-44.3 dB and -256 deg at 10 MHz at ss_125_1v62).

### Balance point and offset

The turnaround copy's drain sits at the PMOS diode's gate, VIN - Vsg(PMIR), while its own diode
sits at Vgs_n, so the two do not match (0.37 to 0.99 V against 0.58 to 0.70 V). To first order in
the devices' output conductance, the stage then balances, with no input offset, when GATE stands
at VIN - Vsg(PMIR), where the pull-up copies see their diode's Vsd. Because the PMOS diode is a
pfet_01v8 like the pass device, that balance point follows VIN and the pass device's threshold,
so the systematic error stays small at both supply ends without a cascode. Elsewhere the input
offset is (V_gate - V_balance) / A1. The windows testbench holds OUT at each gate end of the pass
device and sweeps INP to find the offset there (schematic):

| | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
|---|---|---|---|---|---|
| offset at 2 mA / 0.1 mA, 1.62 V (mV) | 0.44 / 1.53 | 0.24 / 1.17 | 0.46 / 1.77 | 0.46 / 1.39 | 0.69 / 2.04 |
| offset at 2 mA / 0.1 mA, 1.98 V (mV) | 0.44 / 1.41 | 0.26 / 1.04 | 0.47 / 1.67 | 0.46 / 1.26 | 0.70 / 1.95 |
| A1 between the gate ends, 1.62 / 1.98 V | 183 / 207 | 181 / 215 | 187 / 205 | 178 / 207 | 178 / 193 |
| GATE at balance, 1.62 / 1.98 V (V) | 0.47 / 0.83 | 0.37 / 0.73 | 0.61 / 0.96 | 0.39 / 0.75 | 0.63 / 0.99 |

The systematic error at the output is twice the offset, at most 4.1 mV, against the budget's
12 mV. Random mismatch is carried by the mirrors more than by the pair: one sigma of the output
over 30 samples is 5.3 to 5.6 mV with the chosen units (schematic, tt_25_1v80 and ss_-40_1v62 at
1.62 V). Each mirror's error is referred to the input through the pair's gm/Id, so the units are
long (L = 3 um for the NMOS, 2 um for the PMOS), and the turnaround copies twice the VREF side's
current into a PMOS diode of two units, which lowers its share by a fifth.

## The release clamp

After a 1 to 0.1 mA release the pass device cannot sink, so only the load and the divider pull
VOUT back down from the release's overshoot. Meanwhile the stage keeps driving GATE up, and when
the next burst comes 0.3 to 1 us later the pass device must come back from nearly off. In the
first cut that burst fell 207 mV below the settled 0.1 mA output at ss_125_1v62 (the
specification's undershoot limit is 180 mV), and revision 2's full-swing stage alone made it
211 mV.

farrail_clamp senses the pair's steering. Two copies of the VREF side's diode sink 2 I_INN from a
node CK, and five tail units and a narrow sixth (w = 1 um) source about 5.3 uA into it. While I_INN
stays below about 0.66 I_t, CK sits near VIN and nothing conducts. Beyond that the excess flows out of a PMOS diode at CK and is amplified
200 times by a PMOS copy and an NMOS mirror whose output sinks from VOUT. The threshold and sense
devices are repeated units of the tail and diode devices, because the kit's models are binned by
width and a ratio of widths does not hold. The clamp is off in power-down (CK pulled to VIN).

The figures below are from the first cut, with five threshold units. Over 30 mismatch samples at
ff_-40_1v98 that onset lay only 22.4 mV above the settled output at mean - 3 sigma, inside the
range that the release needs free, so the narrow sixth unit was added. A full sixth unit doubles
the onset, because the pair's steering is then close to saturating. See "Clamp onset" under
"Start-up and power-down" for the present figures.

Measured with a load sourcing current into VOUT (schematic, first cut, onset at 1 uA of clamp current):

| | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
|---|---|---|---|---|---|
| onset at 1.62 V (V) | 1.2649 | 1.2621 | 1.2655 | 1.2589 | 1.2654 |
| onset at 1.98 V (V) | 1.2540 | 1.2490 | 1.2577 | 1.2456 | 1.2560 |

The onset lies 42 to 62 mV above the settled output and above the specification's band (1.236 V)
at every corner, so the clamp is idle in regulation. It draws 4 uA from VIN, the sense current,
and under 5 nA from VOUT. Its own loop, through the pair, the sense node and the clamp into the
200 pF, is checked with the load sourcing 0.1 and 0.4 mA into VOUT and the pass device off (clamp
testbench, own row clamp_pm): the margin is at least 52 deg on the extracted core.

The clamp brings the release's overshoot down to about 120 mV and holds the gate's rise to 22 mV
above its settled 0.1 mA level at ss_125_1v62. On transistors (extracted core, a 1 to 0.1 to 1 mA sequence with gaps of 0.3 to 1.5 us)
the burst after the release now falls at most 161.1 mV below the settled 0.1 mA output, at
ss_125_1v62 with a 0.7 us gap, against the 165 mV target.

## Start-up and power-down

### Undervoltage lock-out

farrail_uvlo holds the internal enable ENI low until VIN reaches V_on, so that with EN tied to VIN
the regulator wakes as from an EN edge, from VOUT near 0 V and GATE at VIN. Without it the
amplifier holds GATE low while VIN ramps, VOUT follows VIN, and the gate then has to slew through
Cc once VOUT passes 1.2 V, which overshot to 1.48 V with a 1 us ramp.

A divider of 15 equal res_high_po_0p35 units (120 kohm each) puts its tap at 0.4 VIN, which a PMOS
lvt pair compares with VREF. The pair's load is an NMOS mirror whose foot is an lvt NMOS driven by
VREF, so with VREF missing the mirror cannot pull the comparator's output CO down and the
regulator stays off. CO, NORed with ENB, gives OK, and its inverse UV shorts a 0.43-unit segment at
the foot of the divider while the lock-out holds, which sets the hysteresis. In farrail_pd, ENI is
the NOR of ENB and UV. The pair's tail is two long pfets in series with their gates on ENB, so the
lock-out draws nothing in power-down. CO is preset high while EN is low, so that every enable edge
starts from UV high and ENI cannot pulse before the comparator has decided.

With VREF held at 0 V (powerup testbench, reference = 0, 10 us ramp to 1.98 V, 0.1 mA, schematic)
VOUT stays below 16 mV at ff_125_1v98 and below 5 mV at ss_-40_1v62, and the regulator never
starts. The testbench's figure script then stops with VOUT out of regulation, as it must, so this
case has no row.

With VREF present, the power-up testbench (row powerup_peak, three extracted leaves, from the
last clean-clone sign-off run) gives a highest output of 1.291 V at ff_125_1v98, 0.1 mA, 10 us ramp
to 1.98 V, against the 1.32 V limit and above the 1.26 V design target. The overshoot comes from
the supply still ramping through the wake-up: with 100 us ramps the peak is 1.265 V or less and
with 2 mA 1.259 V or less. Before the release VOUT stays under 20 mV at every corner (schematic).

At low VIN the VREF side of the pair is cut off (VREF + Vsg is above VIN) while the tap side still
conducts, so CO follows VIN and UV stays high as soon as the logic works at all. On a 10 us ramp
at ff_125_1v98 GATE is held within 5 mV of VIN from VIN = 0.65 V to the release. On a 1 us ramp, and
at ss_-40_1v62 on a 10 us ramp too, GATE lags VIN by up to 0.8 V near VIN = 1 V, because the
pull-up's logic only works from about 0.9 V there, but the pass device is then too weak to lift
VOUT by more than 17 mV.

The lock-out's thresholds, from the uvlo testbench (VIN ramped at 2.5 mV/us, three extracted
leaves, nominal, `signoff sim` at each corner):

| | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
|---|---|---|---|---|---|
| V_on (V) | 1.510 | 1.516 | 1.507 | 1.513 | 1.504 |
| V_off (V) | 1.433 | 1.433 | 1.429 | 1.436 | 1.430 |
| hysteresis (mV) | 77 | 83 | 77 | 77 | 74 |

At 10 mV/us the extracted core reads V_on 15 to 19 mV higher and V_off as much lower, because the
comparator's 0.1 uA tail lags the ramp by about 2 us (design notes); the schematic does not show
that lag, so the testbench ramps four times slower.

Over 30 mismatch samples at every corner V_on stays within 1.458 V (mean - 3 sigma, ff_125_1v98)
and 1.562 V (mean + 3 sigma, ss_-40_1v62), inside the 1.40 to 1.58 V window (rows uvlo_on_low and
uvlo_on_high, last clean-clone sign-off run). Below V_off the regulator shuts down and restarts as
from an EN edge, so a supply dip under V_off drops the output.

Headroom of the lock-out's devices at VIN = 1.5 V, just below V_on (the cell alone at its
operating point, schematic, nominal, VREF = 0.6 V, run with ngspice's model check on):

| quantity | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
|---|---|---|---|---|---|
| tail, VIN - TAIL (V) | 0.399 | 0.238 | 0.480 | 0.361 | 0.603 |
| tail, Vdsat of XMT2 (V) | 0.361 | 0.321 | 0.445 | 0.287 | 0.471 |
| pair, TAIL - VREF (V) | 0.501 | 0.662 | 0.420 | 0.539 | 0.297 |
| pair, Vsd of XM2 against its Vdsat (V) | 0.565 / 0.057 | 0.668 / 0.040 | 0.543 / 0.071 | 0.567 / 0.048 | 0.438 / 0.082 |
| mirror foot XMS, Vds (mV) | 0.9 | 1.2 | 1.0 | 0.8 | 1.0 |
| tail current (nA) | 129 | 90 | 132 | 128 | 180 |

The tail leaves saturation at ss_-40_1v62, which only lowers its current to 90 nA, and the pair
and the mirror keep 0.36 V or more of Vsd over Vdsat at every corner. The lock-out adds 1.35 uA to the
quiescent current at tt_25_1v80 (iq testbench, 74.29 uA against 72.95 uA before).

### Parking the mirror gates

In power-down FOOT is open, and without a pull-down the NMOS mirror gates DIP and DIN float up
from IBIAS to 1.4 to 1.7 V. At the enable edge every copy then conducts at once: the clamp sank
131 uA with VOUT at 0 V, GATE was slammed to 0.5 V and MIL swung to -1 V. Two minimum nfets (XSDP,
XSDN in farrail_pd) now park DIP and DIN at VSS while the inverted internal enable ENIB is high.
With both gates at 0 V the diodes and copies are off whatever FOOT does, so the IBIAS pin still
carries no current in power-down.

The wake and rewake testbenches print MIL's lowest voltage in the 0.5 us after the enable edge
(rows mil_min and rewake_mil_min, at least -0.3 V) and the core's peak sink current from VOUT over
the same window, sensed in series with the core's VOUT pin. That current bounds the clamp's from
above, since the replica's diode and the MIL keeper also return to VOUT, and it works on the
extracted core. After parking MIL's lowest is -0.236 V (ss_-40_1v62) and the core's peak sink
current is 12 to 17 uA.

### Enable input

The EN input inverter uses l = 1 um on both devices, so that with EN 0.36 V below VIN its pfet
draws about 0.4 nA at ff_125_1v98 (row en_current, at most 1 uA; minimum-length devices drew
6.4 uA). An antenna diode (diode_pw2nd_05v5, the size of the kit's diode_2 cell) on EN protects
the inverter's gates against the chip's routing. The en testbench sweeps EN and prints VIL (VOUT
leaves 10 % of nominal) and VIH (VOUT reaches 1.164 V), as below.

| | ss_-40_1v62 | ss_125_1v62 | ff_125_1v98 |
|---|---|---|---|
| VIL, VIH at VIN = 1.62 V (V) | 0.604, 0.607 | 0.648, 0.652 | 0.640, 0.644 |
| VIL, VIH at VIN = 1.98 V (V) | 0.753, 0.757 | 0.778, 0.782 | 0.773, 0.777 |

The input has no hysteresis, so VIL and VIH lie within 5 mV of each other (en testbench, schematic,
nominal).

### Clamp onset

The onset testbench sources a rising current into VOUT at 0.1 mA load (DC sweep, 4 uA steps to 200 uA) and
reads VOUT when the core sinks 10 uA, less VOUT with nothing sourced. The row clamp_onset asks for
at least 30 mV at mean - 3 sigma of 30 mismatch samples at 1.98 V, the supply end that binds at
every corner (table below).

| onset (mV, schematic, nominal) | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
|---|---|---|---|---|---|
| VIN = 1.62 V | 106.1 | 100.8 | 108.9 | 100.9 | 110.9 |
| VIN = 1.98 V | 91.3 | 83.0 | 96.3 | 84.5 | 98.2 |

The higher supply binds, because the sense copies' drains sit at CK, near VIN, and their output
conductance raises their current with VIN. Over 30 mismatch samples at 1.98 V the onset is
53.0 mV or more at mean - 3 sigma, lowest at ff_-40_1v98 (row clamp_onset, three extracted leaves,
last clean-clone sign-off run). The clamp's own loop keeps at least 54.6 deg (row clamp_pm,
ff_125_1v98, 0.1 mA sourced, 1.98 V), and the model bench's rows still hold (gap_agreement at most
5.5 %, cdr_undershoot 167.1 mV at ss_125_1v62), from the same run. The sense copies' drains were
not matched to their diode in this revision, because the sixth threshold unit alone gives the
margin.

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

M10 (W/L = 14) and M_z (W/L = 1300) were sized in the first cut for a pass device of W/L = 600.
The pass device is now W/L = 2000 and works at lower current density, where its gm is close to
the weak-inversion value, so the second condition governs and the sizes were kept. The zero
testbench (schematic) reads R_z gm_p of 0.80 to 2.59 at 0.1 mA and 1.51 to 2.05 at 2 mA. It
spreads with temperature because M10 and M_z sit in moderate inversion at 1 uA. The
right-half-plane zero of the shorted case lies 50 times or more above the UGB, so the phase
margin with M_z in place is 0.7 to 2.1 deg above the shorted case at 0.1 mA and 0.2 deg above it
at 2 mA.

## Slew rate and load steps

When the pair is fully steered, the stage's output current B I_t charges Cc, and the output ramps
at

    SR = B I_t / Cc

("Two-stage CMOS op amp (lecture notes)", section "Slew-rate"). At wake-up GATE first falls
from VIN at about B I_t / (Cc + C1), because MIL is held at VOUT, until the pass device
conducts. VOUT then ramps at SR to its final value and settles at the UGB.

For a load step faster than the loop, Cc holds GATE to VOUT. The pass device must find the extra
current from Vsg alone, so the output falls by about

    dV = dVsg_p(0.1 -> 1 mA) (1 + C1/Cc)

less what the first stage moves GATE during the 100 ns edge. The first stage stays nearly linear
through the step, so its help is set by the UGB rather than by B I_t. The pass device's length
was therefore chosen for dVsg_p: at ss_125_1v62 the step fell 177 mV with W = 300, L = 0.5 um,
161 mV with L = 0.35 um, and 146 mV with W = 500, L = 0.25 um (schematic, measured from VOUT at a
tenth of the load's rise; 150.6 mV from the level before the edge, as the step testbench now
measures it). The wider, shorter
device has the same gate area as the first cut's, so C1/Cc stays near 0.13. It leaks 0.21 uA at
ff_125_1v98 in power-down, and supply rejection at 2 mA is 18.5 dB or more at ff_125_1v98.

Supply rejection at 100 kHz is about |1 + T|, since GATE follows VOUT through Cc there and the pass
device passes the supply ripple to VOUT with a gain near one. The PMOS output copies' conductance
to VIN is small against Cc's admittance at 100 kHz, so they add about 0.1 dB.

## Sizing

| Device | Size (um) | Reason |
|---|---|---|
| pass M_p, pfet_01v8 | W = 500, L = 0.25, 100 fingers of 5 | smallest Vsg step from 0.1 to 1 mA at the first cut's gate area |
| pair M1, M2, pfet_01v8_lvt | W = 40, L = 4 a side, two halves each | window 1 at ss_-40_1v62, gm/Id near 15 at 2 uA |
| tail, pfet_01v8 | four units W = 4, L = 2 from a five-unit diode | I_t = 4 uA, B I_t = 12 uA for gm1 near 90 uS |
| NMOS diodes and copies, nfet_01v8 | units W = 4, L = 3; B = 3 on DIP, 1:2 turnaround on DIN | matching and flicker noise against the mirror poles |
| PMOS mirror, pfet_01v8 | units W = 6, L = 2; two in the diode, three copies | balance point inside the pass gate's range |
| Cc, cap_mim_m3_1 | four 30 x 29.2 units, 7.0 pF | UGB of 0.76 MHz at ss_125_1v62 for supply rejection, C1/Cc near 0.13 |
| clamp sense and threshold | two DIN units, five tail units | onset at I_INN = 0.625 I_t |
| clamp gain | pfet_01v8 W = 2 and 20, L = 0.5; nfet_01v8 W = 2 and 40, L = 0.5 | current gain 200, own loop above 50 deg |
| M11 replica, pfet_01v8 | W = 5, L = 0.25 | W_p / N with N = 100 |
| M10, pfet_01v8_lvt | W = 5, L = 0.35 | R_z gm_p near 1 to 2 over the load range |
| M_z, pfet_01v8_lvt | W = 455, L = 0.35, 35 fingers | (W/L)_z = 1300 |
| divider, res_high_po | two strings of four 2.85 x 29 units | 36 to 52 uA, which lifts gm_p at light load; 330 um2 a string for matching |
| MIL keeper, res_high_po | 0.69 x 40 | at least 20 R_z at 0.1 mA |

The quiescent current is the stage (14 uA), the clamp's sense (4 uA), the divider (44 uA), the
reference leg (5 uA), the IBIAS input (5 uA) and the replica, 72.9 uA at typical on the extracted
core.

## Swing windows

The windows of revision 2 are margins that must not be negative at any corner or supply end
(VREF = 0.60 V, VOUT = 1.20 V, I_t / 2 = 2 uA a side):

| window | margin | binding case |
| --- | --- | --- |
| 1, tail | VIN - (VREF + Vsg_in) - Vdsat_tail | ss, -40 C, 1.62 V |
| 2, high swing | Vsg_p(I_min) - Vdsat_p(pull-up copy), target 0.3 V | 125 C, 1.98 V |
| 3, low swing | VIN - Vsg_p(2 mA) - Vdsat_n(pull-down copy) - 0.05 V | ss, -40 C, 1.62 V |
| 4, nulling bias | VOUT - Vsg10(I_p/N) - Vdsat(sink) | ss, -40 C, 2 mA |
| 5, pair drains | VREF + Vsg_in - Vsd_sat(pair) - Vgs_n(I_t/2) | fast, 125 C |

I_min is 0.1 mA + I_div + I_p/N. The windows testbench simulates each device alone as its cell
biases it, at both supply ends in one run, and the figures script computes every figure below.
Each Vdsat is the |Vds| at which the device's current falls 5 % below its saturation line, the
straight line through its currents at |Vds| = 0.9 V and 1.0 V with the gate held at the bias of
its own current. All figures are from the schematic, one `signoff sim signoff/farrail.toml windows
--corner CORNER --schematic` run at each corner. The margins in mV at VIN = 1.62 V / 1.98 V:

| window | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
|---|---|---|---|---|---|
| 1, tail | 263 / 564 | 114 / 413 | 315 / 613 | 249 / 552 | 450 / 752 |
| 2, high swing | 724 / 713 | 906 / 897 | 516 / 505 | 852 / 839 | 459 / 444 |
| 3, low swing | 370 / 741 | 250 / 619 | 481 / 852 | 309 / 681 | 545 / 919 |
| 4, nulling bias, 0.1 mA / 2 mA | 713 / 348 | 511 / 200 | 772 / 336 | 697 / 387 | 927 / 512 |
| 5, pair drains | 423 / 483 | 547 / 609 | 368 / 430 | 440 / 499 | 260 / 320 |

The pass gate's ends, in V at 2 mA / I_min:

| VIN | tt_25_1v80 | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 |
|---|---|---|---|---|---|
| 1.62 V | 0.550 / 0.750 | 0.412 / 0.581 | 0.690 / 0.936 | 0.470 / 0.636 | 0.752 / 0.994 |
| 1.98 V | 0.921 / 1.121 | 0.781 / 0.950 | 1.061 / 1.306 | 0.843 / 1.009 | 1.127 / 1.369 |

Every window is open, the least being window 1 at ss_-40_1v62 (114 mV). Window 2, which bound the
first cut at ff_125_1v98 and 1.98 V, now has 444 mV there. The crossing corners, run once by `make
crossings` (the crossing-corners record in doc/), keep every window open as well. Window 4 holds
at 1.20 V by 200 mV or more; during wake-up the nulling device is biased only once VOUT passes
0.27 to 0.69 V at light load and 0.69 to 1.00 V at 2 mA, which is why farrail_pd keeps MIL at VOUT
through the keeper.

### The first cut's bound on window 2

In the first cut the stage's output stopped at the pair's common source, VREF + Vsg_in. Every lvt
pair left window 2 negative at ff_125_1v98 and 1.98 V (by 183 to 385 mV), and every pfet_01v8
pair lost window 1 at ss_-40_1v62. Four attempts on that topology are kept as the window 2 attempt
records under doc/attempts. The rows that rested on window 2 (vout_high, undershoot, function and
rewake_peak at ff_125_1v98) are met by revision 2.

## The drawn core

farrail_core (the error amplifier, the clamp, the nulling device and its replica, the power-down
switches and the Miller capacitor) is drawn in Magic by layout/core.tcl from the kit's device
generators and goes back into the loop as its extracted netlist (capacitance only), as do the
pass device and the divider (next section).

The core is 113.27 x 158.50 um, 17,947 um2 by signoff's area figure. The bottom tier holds, in
one VIN well, the PBIAS-gated row (the clamp's threshold units, the PBIAS diode and the tail
units interdigitated between dummies, with the narrow sixth threshold unit XKT6 beside the right
dummy, its top gate bar in line with the row's), the PMOS mirror (copies on both sides of each
diode, between dummies) and the clamp's PMOS devices. The pair sits in its own VIN well as an ABBA
array between dummies. Beside it one VSS ring holds the nine NMOS loads and copies with the clamp's
sense units between dummies, their sources on FOOT, and the two parking switches XSDP and XSDN at
the right end of the DIP and DIN bands. The Miller capacitor, the keeper and a column of
power-down and nulling devices fill the middle; M_z, M10 and the ZG cut keep their own n-well at
VOUT.

The loads are ordered DN0 XM51 XKS1 XKS2 XM3 XM52 XM53 XM61 XM4 XM62 DN1, so each NMOS diode
sits on its copies' centroid (XM3 at slot 4 against copies at 1, 5 and 6, XM4 at slot 8 against
copies at 7 and 9). The met2 bands over the PBIAS row, the PMOS mirror and the loads run from
dummy to dummy, so every unit of a group has the same met2 over its gate, and every met3 riser
over the loads and the mirror runs between two units, clear of their gates.

The lock-out and the new enable path sit along the top edge. Above the Miller capacitor a VSS
ring holds the enable inverter, the ENI and ENIB gates, EN's antenna diode XDA and the
comparator's NMOS devices, and a VIN ring beside it holds their PMOS partners and the
comparator's lvt pair. A met3 channel with one lane for each net joins them, and above it the
comparator's two 20 um tail devices keep a VIN ring of their own. The divider runs across the
whole top edge as seventeen res_high_po_0p35 units of 107 um in one row, turned to lie along x,
with a dummy at each end. The two strings share a centroid at the middle row (rows D T B T T B T B
T B T B T T B T D from the bottom), and the chain is linked through met2 tracks over the end pads.
The 46 um hysteresis unit lies above it. EN, VREF, VIN, VSS, ENI and ENIB reach the top block on
met3 risers in the free column at the right of the core, more than 30 um from the capacitor's
plates.

The clamp's sink (up to about 0.5 mA) leaves the core through via2 arrays at both ends of a 1 um
met3 riser and at least 0.85 um of met2. Derated to 125 C (0.8 mA/um on met2, 1.9 mA/um on met3)
that holds the peak with margin.

About 31 fF of the 55.9 fF extracted between GATE and MIL is metal 4 over the MIM top plate.
Magic stacks the MIM layer above metal 4, so that overlap is extracted as coupling to the layer
below, which is not physical. The extracted Miller capacitance is therefore about 31 fF high,
and the phase margins quoted from the extracted core are about 0.1 deg low.

Two layout choices follow from the extraction of the first drawn core. The met2 bands over the
pair (TAIL, DIP, DIN, FB and VREF) run across all six pair units, dummies included, so every
unit has 7.20 um2 of met2 over its channel; in the first core the FB units had 9.7 um2 and the
VREF units 14.4 um2, a systematic offset that no simulation shows ("Effects of metal coverage on
MOSFET matching"). The MIM top plates are contacted through 3 um strips on each unit's inner
edge instead of full plates, because met4 over the plate extracted as 0.33 pF of extra Miller
capacitance; the strips bring that to 55.9 fF.

Magic's extraction (`make extract`, capacitance only) gives these loads, summed over every
coupling to the net:

| Net | Extracted |
|---|---|
| GATE, without the coupling to MIL | 40.5 fF |
| GATE to MIL, besides the four MIM units | 55.9 fF |
| MIL, without the coupling to GATE | 152.8 fF |
| TAIL | 34.4 fF |
| DIP, DIN, PMIR | 33.5, 36.0, 34.3 fF |
| PBIAS | 45.4 fF |
| CK, KD | 35.4, 20.9 fF |
| ZG | 49.6 fF |
| TAP (lock-out divider) | 16.0 fF |

The rows moved as follows from the schematic to the extracted core (worst case over the corners,
`signoff sim` on each view):

| Row | Schematic | Extracted core | Where |
|---|---|---|---|
| pm | 55.95 deg | 55.52 deg | ss_125_1v62, 0.1 mA, 1.98 V |
| psrr | 17.34 dB | 17.13 dB | ss_125_1v62, 2 mA, 1.62 V |
| undershoot | 150.6 mV | 152.2 mV | ss_125_1v62 |
| burst after a release | 160.0 mV | 161.1 mV | ss_125_1v62, 0.7 us gap |

The table above came from the core before the lock-out was added. With the redrawn core,
`signoff run signoff/core.toml` gives a worst phase margin of 55.84 deg on the extracted core (pass
device and divider from the schematic), and `signoff sim signoff/farrail.toml ac` at ss_125_1v62,
0.1 mA, 1.98 V gives 55.75 deg with every leaf extracted.

With full top plates the worst phase margin was 56.36 deg. The narrower strips give up 0.8 deg of
it for the smaller, better-defined Miller capacitance.

## The drawn pass device and divider

farrail_pass and farrail_div are drawn in Magic by layout/pass.tcl and layout/div.tcl from the
kit's generators, and `make layout` builds them with the core. Both go back into the loop as
their extracted netlists (capacitance only). signoff/pass.toml and signoff/div.toml judge each
one's DRC, LVS and extraction with its own row, the other blocks on the schematic.

### Pass device

The pass device is two rows of 54 fingers from one generated pfet_01v8 (w = 5, l = 0.25) in one
n-well at VIN, inside an n-tap ring on VIN and a p-tap ring on the substrate. The cell is
37.77 x 20.12 um, 760 um2 by signoff's area figure.

| Row | Fingers |
|---|---|
| lower | 2 dummies, 50 pass fingers, 2 dummies |
| upper | 1 dummy, 24 pass fingers, dummy, replica M11, 26 pass fingers, 1 dummy |

The replica is finger 26 of the upper row, close to the middle of the array, so that it sees the
same well, stress and gradients as the fingers around it and R_z keeps tracking 1/gm of the pass
device. Its source strip is shared with the pass fingers on its left, and its drain strip (RN)
with an off dummy, so that both its edges face a gate at the array's own pitch. That dummy's drain
is RN, so it is a real device in the schematic (XMD, gate and source on VIN). Its leakage is 1 %
of the pass device's, about 2 nA at ff_125_1v98, against a replica current of at least 1 uA.
Every other dummy has all four terminals on VIN and LVS drops it.

The generator's gate pads alternate between the top and the bottom of a row. Each side's pads
are strapped on met1 (0.5 um), with a gap wherever a dummy's pad is tied to its VIN strip. The
two outer straps are doubled on met2 (0.4 um) and joined with the two inner straps by a met2 bar
on the right.

Source and drain strips are met1, picked up by met2 bands (2.1 um) over each row and via2 arrays
along the whole band to met3. VOUT is one met3 sheet across the inner halves of both rows
(6.9 um). VIN is a met3 band over the outer half of each row and the ring (4.8 um each), and the
two are joined by a 2.2 um bar on the right.

The electromigration limits of the kit's tech LEF at 90 C are derated by 3.5 for 125 C (Black's
equation, 0.9 eV, current exponent 2), to 0.8 mA/um on met2, 1.9 mA/um on met3 and 80 uA a
via1. The drop is estimated by hand from 0.125 ohm/sq on met1 and met2 and 0.047 ohm/sq on met3,
with the current collected evenly along the array and taken out at the left edge.

| At 2 mA | Width | Current density | Margin to the 125 C limit | Drop inside the cell, 25 C |
|---|---|---|---|---|
| VOUT met3 sheet | 6.9 um | 0.29 mA/um | 6.5 | 0.26 mV |
| VIN met3 band, both VIN pins strapped | 4.8 um | 0.21 mA/um | 9 | 0.19 mV |
| VIN met3 band, one VIN pin strapped | 4.8 um | 0.42 mA/um | 4.5 | 1.0 mV |
| a drain strip's via1 array (two fingers) | 5 or 6 cuts | 40 uA a strip | 10 | under 0.03 mV |

Metal resistance rises by about 30 % from 25 to 125 C and falls by about 20 % at -40 C, so the
drop from VIN to VOUT inside the cell stays under 0.7 mV at every corner with both VIN pins
strapped:

| Corner | ss_-40_1v62 | ss_125_1v62 | ff_-40_1v98 | ff_125_1v98 | tt_25_1v80 |
|---|---|---|---|---|---|
| VIN to VOUT drop at 2 mA | 0.40 mV | 0.65 mV | 0.40 mV | 0.65 mV | 0.50 mV |

The ports are labelled metal on the left edge, which faces the core (cell coordinates in um).

| Port | Layer | Edge | Span | Use |
|---|---|---|---|---|
| VIN | met3 | x = 1.02 | y 1.00 to 5.80 and 13.50 to 18.30 | power |
| VOUT | met3 | x = 1.02 | y 6.20 to 13.10 | power |
| GATE | met2 | x = 1.02 | y 2.85 to 3.25 | signal |
| RN | met2 | x = 1.02 | y 9.50 to 9.80 | signal |

Strap both VIN shapes: with one only, the far row's current runs round the right-hand bar and
the drop inside the cell reaches about 1.3 mV. The
p-tap ring has no port, since the pass device's schematic has no ground, so it reaches VSS only
through the substrate.

### Divider

The divider is one generated row of ten res_high_po_2p85 units (l = 29) in the generator's
p-tap guard ring on VSS, 34.37 x 34.71 um, 1,193 um2 by signoff's area figure. The columns are
D U1 L1 L2 U2 U3 L3 L4 U4 D, so both strings have their centroid in the middle of the row and
the dummies give the end units the same neighbours as the others. The dummies' ends are tied to
the guard ring. Neighbouring units are joined on met1 and distant ones on met2. The two FB ends
(columns 2 and 8) are joined on met3 over the top pads. The top of the upper string has its own
met2 line from the VOUT pin, so no other current flows in it.

| Port | Layer | Edge | Span | Use |
|---|---|---|---|---|
| VOUT | met2 | y = 34.855 | x 5.345 to 6.345 | signal |
| FB | met3 | y = 34.855 | x 18.665 to 19.665 | signal |
| VSS | met2 | y = 34.855 | x 31.485 to 33.485 | ground |

### Extracted wiring

Magic's extraction, capacitance only (`signoff run signoff/pass.toml` and
`signoff run signoff/div.toml`):

| Cell | Total | Main couplings |
|---|---|---|
| farrail_pass | 257.3 fF | VIN to VOUT 106.4 fF, VIN to substrate 75.2 fF, GATE to VIN 47.3 fF, GATE to VOUT 19.3 fF, RN 7.0 fF in all |
| farrail_div | 27.8 fF | FB 7.0 fF in all (4.2 fF to VSS), VOUT 1.7 fF |

The schematic's estimated loads were 40 fF on GATE and 80 fF on VOUT, plus 10 fF each for the
route from the core, and 15 fF on FB. The extracted GATE load is 70 fF, and the load-step row
with the extracted pass device in the loop is 149.8 mV at ss_125_1v62 (limit 180 mV). The phase
margin with the extracted divider in the loop is 56.30 deg at ss_125_1v62, 0.1 mA, 1.98 V
(limit 50 deg). Both figures are from the configurations above, with the core and the other leaf
on the schematic.

## The macro

The top cell farrail is drawn by layout/farrail.tcl in the same Magic session that writes its
LEF. It reads the three leaves' GDS from build/layout/, takes each leaf's size and pin rectangles
from its labels, and places the leaves and straight wires from those figures, so the top follows
when a leaf grows. The core sits at the origin. The pass device and the divider sit to its right
beyond a 9 um channel, the pass device with its GATE pin in line with the core's so that GATE runs
straight across, and the divider under it with its pins on its top edge.

| Leaf | Lower left | Size |
|---|---|---|
| farrail_core | (0, 0) | 113.27 x 158.50 um |
| farrail_pass | (122.27, 52.54) | 37.83 x 20.23 um |
| farrail_div | (122.27, 12.42) | 34.48 x 34.82 um |

The macro is 163.54 x 158.46 um, 25,913 um2 by signoff's area figure. A 3 um column beyond the
pass device carries the bar that joins its two VIN sheets. The lock-out and the enable logic
sit along the core's top edge, which carries no pins.

### Core pins

Every port of the core is labelled metal that reaches its bounding box.

| Pin | Edge | Layer | Position in the core |
|---|---|---|---|
| VREF, IBIAS, EN | bottom | met3, 0.4 um | x = 17.6, 46.05, 100.5 um |
| FB, VIN, VSS | right | met2, 0.4 um | y = 38.5, 39.5, 40.5 um |
| VOUT | right | met2, 1.2 um | y = 45.5 um |
| GATE, RN | right | met2, 0.4 um | y = 56.0, 62.0 um |

The right edge is at x = 113.5 um in the core's own coordinates.

### Macro pins

| Pin | Edge | Layer | Position | LEF use |
|---|---|---|---|---|
| VIN | right | met3 | y = 54.49 to 70.71 um | power |
| VOUT | right | met4 | y = 59.15 to 66.05 um | power |
| VSS | bottom | met3 | x = 114.37 to 115.37 um | ground |
| VREF | bottom | met3 | x = 17.17 to 17.57 um | signal |
| IBIAS | bottom | met3 | x = 45.62 to 46.02 um | signal |
| EN | bottom | met3 | x = 100.07 to 100.47 um | signal |

The LEF (views/farrail.lef) is written with `lef write -hide`, so everything inside the macro is
one obstruction on each layer, and signoff's rebuilt check holds the committed file equal to the
one that `make layout` writes.

### Straps

The kit's limits at 90 C (6.8 mA/um on met3 and met4, 2.8 mA/um on met2) are derated to 125 C by
Black's equation with an activation energy of 0.9 eV and a current exponent of 2, a factor of
0.28. That gives 1.9 mA/um on met3 and met4 and 0.78 mA/um on met2, so the 3.5 mA strap needs
1.8 um of met3 or met4.

| Net | Strap | Width | Margin at 125 C | Drop at 3.5 mA |
|---|---|---|---|---|
| VIN | both of the pass device's VIN sheets, carried on met3 to a 3 um bar on the right edge, which is the pin | 4.26 um a sheet, 3 um bar | 2.3 times a sheet, 1.6 times the bar | under 0.1 mV |
| VOUT | met4 over the pass device's VOUT sheet, joined to it by 190 via3 cuts | 6.90 um | 3.6 times | about 0.2 mV |

The drop on VOUT assumes the load current leaves the sheet evenly along its 38.8 um (met3 and met4
in parallel, about 0.047 ohm a square each). The core's VOUT pin carries the clamp's sink of up to
0.5 mA on 1.2 um of met2, a via2 array and a 1 um met3 column, and the core's VIN and VSS carry under
0.1 mA of quiescent current on 0.4 um of met2. GATE and RN are met2 wires across the channel, and FB
and the divider's VOUT and VSS reach their channel columns on met2 tracks above the divider. The
top cell's met3 and met4 stay more than 40 um from the core's MIM capacitor.

The pass device has no ground port, so its p-tap ring is tied to VSS by the top cell: the VSS
column runs up to the ring's bottom side and a met2 strip drops via1 cuts onto the ring's met1
there. Without it the ring reached VSS only through the substrate.

### Extracted macro

`signoff run signoff/macro.toml` extracts the whole macro flat (capacitance only) with the
top-level wiring and runs the load step on it. The extracted wiring totals 1,545 fF over every net
of the macro, and the undershoot is 92.9 to 151.5 mV over the five corners, worst at ss_125_1v62.
With the same leaves joined by the schematic's top cell (signoff/farrail.toml, no top-level
wiring) the same row reads 151.5 mV there, and with only the pass device extracted (signoff/pass.toml)
149.8 mV.

## The model

model/farrail.va is a Verilog-A macromodel of the regulator, compiled by OpenVAF (`make model`).
Its nodes are VIN, VSS, VOUT and VREF outside, GATE and MIL brought out so that a run can start
from the power-down state, and FB, a lag node and the clamp's sense node inside. Every function
in it is smooth, because OpenVAF's event functions give wrong results.

The first stage is the pair's steering feeding two output mirrors. With x the FB overdrive
(FB - VREF) delayed by one pole of time constant t_stage and shifted by the stage's offset, the
share of the tail on the VREF side is

    u = (1 + tanh(s0 + s1 x + s2 x^2 + s3 x^3)) / 2

and the stage delivers into GATE

    i1 = I_src u tanh(Vsd_up / (k_p0 + k_p1 I_src u)) (1 + lambda_p (Vsd_up - VIN/2))
       - I_snk (1 - u) tanh(V_gate / (k_n0 + k_n1 I_snk (1 - u))) (1 + lambda_n (V_gate - VIN/2))

so each mirror leaves saturation over a knee near its rail that widens with its current, and its
current rises with its drain voltage. GATE's capacitance to VIN grows from c1 to c1 + c1_on as the
pass device's channel forms. Cc runs from GATE to MIL, and MIL reaches VOUT through R_z, which
follows the pass current as R_z = R_z,ref (I_p / I_p,ref)^(-z), in parallel with the keeper. The
pass device is an EKV transconductance with mobility reduction,

    I_p = I_spec f^2 / (1 + theta f) exp(lambda (V_sd - V_sd0)),   f = ln(1 + exp((V_sg - V_t) / (2 n U_t)))

which is never negative. The divider is a resistor with its ratio beta and the core's input
capacitance at FB, the decoupling is the fixture's MIM array as measured at the corner, and the
core draws I_q + k_in I_p from VIN and I_out0 + k_out I_p into its VOUT pin.

The release clamp's drive rises with the lagged overdrive past an onset, with a gain and a
saturation, and charges a sense node that must swing one unit from rest before the clamp sinks
from VOUT. At rest the node sits partly swung, just below the onset, as the transistors' CK does.
This reproduces the clamp's dead time, 110 to 130 ns for a step of FB 25 mV past the onset and
210 to 250 ns for one of 8 mV on the extracted core, which a static clamp term would miss.

### Parameters from the blocks

The model bench (`[[bench]] model`, benches/model/bench.tcl) characterises the extracted core, the
pass device and the divider at the same corner through signoff's header and netlist, then writes
the model card and runs the model.

| Parameter | Run | How |
|---|---|---|
| levels, I_q, k_in, I_out0, k_out, beta, R_div | closed loop at 0.1, 1 and 2 mA (op) | ammeters on the core's pins and the pass device's source; lines through the three points |
| steering s0 to s3, offset | FB ramped with GATE held at VIN/2 (slow transient) | fit of the stage's output current |
| I_src, I_snk, knees, lambda_p, lambda_n | GATE ramped at five overdrives | Gauss-Newton fit; the slew currents read at 0.5 V of overdrive and checked at 0.4 V |
| t_stage | stage driven at FB (ac) | gm1's phase at 1 MHz |
| c1, c1_on, Cc, C_gd, C_fb | GATE and FB driven (ac) | admittances at 10 kHz with the pass device on and off |
| R_z,ref, z, keeper | GATE driven at 0.1 and 2 mA, and with the pass device off | V(MIL) over the current through Cc at 100 kHz |
| I_spec, V_t, n, theta, lambda | the pass device's gate swept from 2 uA to 2.2 mA | least-squares fit in log current |
| clamp onset, gain, saturation | VOUT-pin current against FB overdrive with GATE held | hinge fit |
| clamp sense node | two FB steps past the onset | fit of the clamp current's step response |
| C_load | the fixture's MIM array (ac) | 178 to 224 pF over the cap corners |

Its extraction has its own tests (tests/model_test.tcl): known parts give their parameters back,
a swapped sign, a factor of two or a missing point fails, and each worst is found in both orders.

### Model against transistors

Each run of the model bench also simulates the transistors on the 0.1 to 1 mA step, on a 1 to
0.1 to 1 mA sequence at the gap after the release that the model finds worst (gaps of 0.2 to
20 us), and on the stretch of the CDR record around the model's lowest output. Figures from
`signoff sim signoff/farrail.toml model --corner CORNER` with the extracted core, each drop taken
from each side's own settled 0.1 mA output:

| Corner | Step, model | Step, transistors | Error | Worst gap | Gap, model | Gap, transistors | Error | CDR record, model |
|---|---|---|---|---|---|---|---|---|
| tt_25_1v80 | 122.6 mV | 121.9 mV | +0.7 mV (+0.5 %) | 0.5 us | 131.1 mV | 129.0 mV | +1.6 % | 134.0 mV |
| ss_-40_1v62 | 101.1 mV | 100.1 mV | +1.0 mV (+1.0 %) | 0.3 us | 112.1 mV | 110.7 mV | +1.3 % | 114.8 mV |
| ss_125_1v62 | 151.3 mV | 152.2 mV | -0.9 mV (-0.6 %) | 0.7 us | 161.4 mV | 161.1 mV | +0.1 % | 164.2 mV |
| ff_-40_1v98 | 96.0 mV | 95.6 mV | +0.4 mV (+0.4 %) | 0.3 us | 105.5 mV | 104.5 mV | +0.9 % | 106.7 mV |
| ff_125_1v98 | 148.3 mV | 150.1 mV | -1.8 mV (-1.2 %) | 0.5 us | 156.4 mV | 156.7 mV | -0.2 % | 156.4 mV |

The release overshoot agrees within 0.9 % and the record's worst stretch within 1.8 % at every
corner. The wake-up slew, read once VOUT passes half its final value, agrees within 4.5 %.

### Equations against simulation

The model bench compares the design's equations, evaluated from its own characterisation, with
simulation of the transistors at every corner and at both loads, with a tolerance of 15 %. The
simulated UGB is |T| f at 100 kHz, p2 is read from the loop gain, the zeros are measured with M_z
in place and with MIL shorted to VOUT, and SR is the wake-up slew. Extracted core:

| Corner | Load | UGB eq / sim (MHz) | p2 eq / sim (MHz) | zero, MIL shorted, eq / sim (MHz) | zero, M_z in place, eq / sim (MHz) | SR eq / sim (V/us) |
|---|---|---|---|---|---|---|
| tt_25_1v80 | 0.1 mA | 0.99 / 0.938 | 1.64 / 1.83 | 50 / 49.2 | -96.9 / -65.3 (missed) | 1.68 / 1.56 |
| tt_25_1v80 | 2 mA | 0.99 / 0.956 | 14.4 / 16.1 | 439 / 434 | -499 / -459 | 1.68 / 1.55 |
| ss_-40_1v62 | 0.1 mA | 0.985 / 0.943 | 1.83 / 2.19 (missed) | 54.9 / 54 | -35 / -30 (missed) | 1.44 / 1.31 |
| ss_-40_1v62 | 2 mA | 0.985 / 0.951 | 14.5 / 16.4 | 437 / 432 | -404 / -351 | 1.44 / 1.3 |
| ss_125_1v62 | 0.1 mA | 0.755 / 0.711 | 1.19 / 1.31 | 35.9 / 35.3 | -312 / -111 (missed) | 1.49 / 1.39 |
| ss_125_1v62 | 2 mA | 0.755 / 0.721 | 10.7 / 12.1 | 325 / 321 | -517 / -396 (missed) | 1.49 / 1.36 |
| ff_-40_1v98 | 0.1 mA | 1.34 / 1.28 | 2.31 / 2.67 | 71.3 / 70.1 | -61.2 / -51.6 (missed) | 1.91 / 1.79 |
| ff_-40_1v98 | 2 mA | 1.34 / 1.3 | 18.6 / 20.9 | 577 / 570 | -483 / -431 | 1.91 / 1.77 |
| ff_125_1v98 | 0.1 mA | 0.985 / 0.918 | 1.54 / 1.66 | 47.7 / 46.8 | 243 / 121 (missed) | 1.94 / 1.82 |
| ff_125_1v98 | 2 mA | 0.985 / 0.944 | 13.7 / 15 | 425 / 419 | -646 / -500 (missed) | 1.94 / 1.79 |

The UGB, p2 and slew equations hold within the tolerance except p2 at ss_-40_1v62 and 0.1 mA
(16 % low). The zero of the shorted case follows its equation within 2 %. With M_z in place the
first-order zero 1/(Cc (1/gm_p - R_z)) divides by a small difference, since R_z gm_p is 0.8 to 2.6,
and misses; what remains is a pair of zeros set by about 0.7 pF of direct capacitance from GATE to
VOUT, at 30 MHz or more. That comparison is printed and gates nothing.

## The CDR record

The load record (tests/cases/cdr_load.pwl, written by tests/cases/make_cdr_load.tcl with a fixed
seed) is 1.896 ms long: 240 bursts from 0.1 to 1 mA with 100 ns edges, holds and gaps of 0.2 to
20 us, and 60 gaps after a release placed between 0.2 and 1 us. The model runs it in about 4 s a
corner. cdr_undershoot is the lowest output over the record below the model's settled 0.1 mA
output. It reads 106.7 to 164.2 mV over the corners, the worst at ss_125_1v62, against the
specification's 180 mV. In the first cut it read 206.6 mV there on the repaired model (189.2 mV on
the model before its repair, which read about 9 % low after a release), because the burst after a
release found the pass device nearly off; the release clamp and the pass device's length closed
that (sections "The release clamp" and "Slew rate and load steps"). The three attempts on the
first cut's record are kept under doc/attempts/cdr.

The planted fault that writes FB's wire load as 15 pF makes the transistors ring after a release
while the model, which takes only the core's own input capacitance at FB, does not, and the gap
comparison fails.
