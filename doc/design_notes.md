# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic, run with `signoff sim` at the corner named.

## The pass device's threshold is near 1 V

The first probe of pfet_01v8 at L = 0.5 um showed Vsg of 1.10 V at 0.13 mA for W = 100 um at
typical, and 1.60 V at 2 mA at ss_-40. The plan had assumed a threshold near 0.5 V. With that
threshold, window 3 (the gate must stay 0.15 V above ground at 2 mA, ss_-40, 1.62 V) sets
W = 300 um, and window 2 turns negative at ff_125_1v98 (R1). The pair was chosen as
pfet_01v8_lvt from the window table. No fix within the five blocks closes window 2.

## First-stage gain of 55 to 80

With the pair at W = 20, L = 2 um a side the first stage gave A1 of 55 to 80 across the gate
range at typical, and the output moved 8 to 12 mV between the supply ends. The output
conductance of the nfet_01v8 mirror hardly falls with L (0.62, 0.50 and 0.38 uS at 10 uA for
L = 4, 8 and 16 um), so the gain was raised on the pair's side instead: W = 40, L = 4 um a side,
near weak inversion, gives A1 of 83 to 115 over the gate range at typical.

## Mirror doublet at 3 MHz

Taking the mirror to W = 80, L = 8 um to reduce its conductance put its pole near 3 MHz, and
the phase margin at 0.1 mA fell from 56 to 52 deg for 1.5 mV of accuracy. The mirror went back
to W = 20, L = 4 um, and the margin came back to 59 deg.

## Loop gain read high above 3 MHz

Voltage injection alone at the feedback input showed the loop gain rising again above 3 MHz,
to +18 dB at 1 GHz. The pair's input capacitance against the divider's 6.7 kohm carries the
injected signal straight to the return side. The ac and zero benches now inject voltage and
current in turn and combine them (T = (Tv Ti - 1) / (Tv + Ti + 2)), and the loop gain then falls
monotonically to -117 dB at 1 GHz.

## Undershoot of 185 mV at ss_125_1v62

A 10 uA tail with Cc = 5 pF gave 185 mV for the 0.1 to 1 mA step at ss_125_1v62. The first
stage slews GATE during the 100 ns edge, so its current counts. The tail went back to 20 uA with
Cc = 7 pF (the same UGB), which gives 175 mV there.

## Wrong state in power-down

In power-down, the pull-up raises GATE, which is also the first stage's output. The output-side
pair devices then conduct backwards into TAIL, M1 passes the current to the mirror and M4 pulls
GATE down against the pull-up. GATE latched near 1.58 V and 40 to 190 uA flowed from VIN. A foot
switch under the mirror, driven from the enable buffer, now opens the mirror's sources in
power-down, and the supply current is 0.21 uA at ff_125_1v98.

## Keeper too small for R_z at cold

At 20 um the MIL keeper (about 9 kohm) was only 12 times R_z at 0.1 mA at ss_-40, where R_z gm_p
is 2.4. It was lengthened to 40 um. Note that R_z gm_p spreads from 0.8 (125 C) to 2.4 (-40 C)
at 0.1 mA, and from 0.9 to 1.2 at 2 mA, because M10 and M_z sit in moderate inversion at light
load. The zero bench shows that this moves the phase margin by under 2 deg.

## Noise run aborted

The first noise deck stopped with "ac input not found", since the reference source had no AC
value. VREFS now carries `ac 1`, and the output noise is 93 uV rms at typical.

## Attempts on window 2 at ff_125_1v98

The output settles at 1.356 V at ff_125_1v98, 1.98 V and 0.1 mA (dc bench, no mismatch), 120 mV
over the limit, because the first stage cannot lift the pass gate high enough. Three attempts
were run with the dc, ac and step benches on scratch copies of the cells:

| Attempt | Output at ff_125, 1.98 V | Cost |
|---|---|---|
| pair flavour and length, the window table's eight candidates | best lvt candidate 24 mV better on window 2 than the drawn pair | the pfet_01v8 pairs open window 2 but lose window 1 by 138 to 225 mV at ss_-40_1v62 |
| pair at W = 80, L = 8 um a side | 1.339 V (18 mV better) | phase margin 49.9 deg at typical, 0.1 mA, 1.98 V, and 186 mV of undershoot at ss_125_1v62 |
| pass device at W = 240 um | 1.334 V (22 mV better) | 182 mV of undershoot at ss_125_1v62 |

None closes more than a fifth of the gap, and each breaks a row that holds today, so the drawn
sizes stay and the rows that rest on window 2 stay open.

## Stale layout after a script error

Magic in batch mode stops reading layout/core.tcl at the first Tcl error, prints "Error parsing"
and still exits with status 0, so a broken script would have left the previous GDS in place and
the sign-off would have judged the old core. `make layout` now deletes the GDS first, keeps
Magic's log in build/layout/magic.log, and fails when the log holds an error line or no GDS was
written.

## Two runs of one bench in one folder

Two `signoff sim` runs of the same configuration and bench, started at once at different
corners, wrote into the same run folder and one of them read the other's data. Runs that go
side by side now each get their own `--out` folder (the crossings script does this).

## Model settled low at ff_125_1v98

The first model read the GATE ceiling with FB 0.2 V above VREF, where the tail is fully steered,
and settled at 1.261 V at ff_125_1v98 and 0.1 mA against the transistors' 1.356 V. In the closed
loop FB sits only 78 mV above VREF there, and the ceiling was 150 mV lower. The ceiling is now
read at 0.1 and 0.2 V of overdrive and modelled as a line in the overdrive, and the model
settles at 1.363 V.

## CDR record missed at ss_125_1v62

The model's run of the CDR record gave 189.2 mV at ss_125_1v62, over the 180 mV limit, while the
single step gives 174.4 mV on the transistors. The worst bursts come 0.3 to 0.5 us after a
release. Three attempts (the attempt records on the CDR record) found no change that holds
every other row, so the row is open.

## Revision 2 alone made the burst after a release worse

With the current-mirror error amplifier in place of the first cut's stage and nothing else
changed, the burst 0.5 us after a 1 to 0.1 mA release dropped 210.9 mV below the settled 0.1 mA
output at ss_125_1v62 (schematic, pass device W = 300 um, L = 0.5 um), against 207 mV in the
first cut. The full-swing stage winds the pass gate further up during the release's overshoot.
The pass device went to W = 500 um, L = 0.25 um (step 146 mV there), and the release clamp was
added. The worst gap then reads 160 mV on the schematic.

## Release clamp idled at 113 uA at fast and hot

The first clamp used pfet_01v8_lvt for the diode and copy that amplify the excess current. In
regulation the comparison node CK sits 0.1 to 0.15 V below VIN, because the threshold units
carry the sense current in triode. At ff_125_1v98 the lvt diode conducts 0.26 uA there, and the
gain of 440 turned that into 113 uA sunk from VOUT at no load. The diode and copy are now
pfet_01v8, whose threshold is far above that drop (5 nA idle at ff_125_1v98).

## Clamp threshold set by a width ratio

A threshold device of W = 11.5 um against the tail's W = 4 um units gave 77 % of the expected
current, because the kit's models are binned by width. The clamp then started 6 to 25 mV above
the settled output, inside the regulation band. The threshold and sense devices are now repeated
units of the tail and INN-diode devices, and the clamp starts 44 to 66 mV above the settled output.

## Clamp loop unstable at a gain of 660

With a current gain of 10 x 66 after the comparison node, the loop through the clamp (pass device
off, load sourcing into VOUT) crossed 0 dB at 4 to 14 MHz with -22 to +27 deg of margin. The
gain is now 10 x 20, which leaves 65 deg or more; the worst gap after a release moved by 1 mV.

## Mirror units of W = 3, L = 2 um

With W = 3, L = 2 um mirror units the output spread was 8.3 to 9.0 mV (one sigma, 30 samples) and
the noise was 198 uV rms at tt_25_1v80, against 92 uV in the first cut. The NMOS diodes and their
copies dominate both. Mirror units of W = 4, L = 3 um with a 1:2 turnaround bring them to 5.4 mV
and 167 uV, at the cost of lower poles at the mirror nodes (10 to 16 MHz). Mirror units of
L = 4 um put the pull-up path's poles near 2 MHz, where the two paths' doublet flattened the
loop gain around its crossing (a phase margin reading of 117 deg with 13 dB of gain margin).

## A node named gt

In the windows testbench a node named gt broke a .control expression with a syntax error,
because gt is ngspice's comparison operator. The gm/Id sweep now drives the pair's gate through a
node named gsw.

## The model's first stage refused revision 2

The model bench stopped at ss_125_1v62 on revision 2 with "the stage's knee falls by 0.425 V a
volt of overdrive": the first cut's model held GATE under a ceiling that rose with the overdrive,
which a full-swing stage does not have. The first stage is now modelled as the pair's steering
feeding the two output mirrors, each with a knee near its rail, fitted to sweeps of FB and GATE.

## The model's clamp acted too early

With the clamp modelled as a static sink against the FB overdrive, the model cut the release's
overshoot that the transistors let through, because the transistor clamp conducts only after its
comparison node has swung, 110 to 250 ns after the overdrive passes the onset. The model's clamp
now charges a sense node fitted to two step responses, and the release overshoot agrees within
0.9 %.

## The divider's VOUT line missed its pad

In the first drawn divider LVS found the top of the upper string on a net of its own: the VOUT
line's met2 started at the pad's edge, 0.2 um above the met2 that covers the via1 array on the pad.
The line now starts inside that met2.

## The divider's pins stopped short of its edge

The divider's pins first ended at the guard ring's li, 0.125 um inside the cell's bounding box,
which the ring's implant sets. A top cell that reads the bounding box would have found no pin on
the edge. The pins now run to the implant's edge.

## A dummy beside the replica is a device

The replica M11 shares its drain strip with the next finger of the array, so that finger cannot be
a dummy with all its terminals on VIN. It is drawn as an off device (gate and source on VIN, drain
on RN) and carried in the schematic as XMD, since LVS keeps it.

## Two leaf labels on one point

The pass device labels RN (met2) and VOUT (met3) on the same point of its left edge, so the top
cell's pin reader found both labels and refused the pin. The reader now pairs each label with its
own layer and takes the metal of that layer under the point.

## Divider pin lifts too close to the first track

The divider's pins end on its top edge, 0.13 um below its bounding box. Each pin was carried up on
its own layer to a via2 0.4 um past the edge, and the met2 of that lift came within 0.10 um of the
first track above it (met2.2). The lift now stops 0.6 um past the edge and the tracks are 1.2 um
apart.

## Estimated wire loads refused by LVS of the macro

The pass device's and the divider's schematic cells still held their estimated wire loads (ideal
capacitors), which LVS of the whole macro refuses. Once both leaves are drawn, their loads come
from the extracted layout, so the capacitors were taken out of both cells.

## The lock-out's tail at l = 40

A single pfet_01v8 of l = 40 um for the lock-out's tail stopped the run with "could not find a
valid modelname": the kit's continuous models end at l = 20 um. The tail is now two l = 20 devices
in series.

## A missing reference looked like a good supply

A pair comparing the divider's tap with VREF cannot tell VREF at 0 V from a high supply, since
both steer the tail to the VREF side. The mirror under the pair now stands on an lvt nfet driven by
VREF, so with no reference the mirror is cut and the comparator's output stays high.

## The power-up figure read the release at 0.2 V of supply

GATE starts at 0 V with VIN, so the first reading of "GATE 0.2 V below VIN" fell at VIN = 0.22 V,
before anything was biased. The release is now read only from VIN = 1 V on, where GATE must already
be held at VIN; the first version of the threshold figure then refused the uvlo testbench, whose
ramp starts at 1.3 V, until the search was allowed to start at its first sample.

## A sixth clamp unit doubled the onset

With a sixth full threshold unit the clamp's onset went from 51 to 113 mV above the settled output
at ff_-40_1v98 and 1.98 V, because the pair's steering is close to saturating at that threshold. A
narrow sixth unit (w = 1 um) gives 84 mV, with mean - 3 sigma 52.8 mV over 30 samples.

## Nominal runs inherited the rows' samples

Once the clamp_onset row had samples = 30, a plain `signoff sim` of the onset testbench ran all 30
samples at about 30 s each. Pass --samples 0 for a nominal run while designing.

## The lock-out drew 20 uA in power-down

With CO preset to VIN in power-down and the divider unpowered (tap at 0 V), the tap-side pair
device conducted backwards from CO into the tail, and through the VREF side into the mirror, 20.3
uA at ff_125_1v98. An nfet on ENX now cuts the mirror's foot in power-down; the power-down current
is back to 0.157 uA there.

## GATE lags a fast supply ramp

The power-up figure first required GATE within 0.2 V of VIN at VIN = 1 V and refused every 1 us
ramp and the 10 us ramps at ss_-40_1v62, where GATE lagged by 0.5 to 0.8 V because the pull-up's
logic is not yet working. VOUT stayed under 20 mV there, so the figure now starts its search once
GATE has come within 0.1 V of VIN above 1 V, and prints VOUT's highest before the release.

### Redrawn core: VOUT shorted to VSS through the keeper's ground drop

Widening the core's VOUT track to 1.2 um from the clamp's riser put its met2 over the via pad of the
keeper's VSS drop at x = 68.9 um, and LVS found VOUT and VSS shorted through the substrate net. The
stretch from the clamp's riser to the corridor is 0.85 um wide and sits below the track's centre,
clear of that pad.

### Redrawn core: met3 riser beside the corridor

The PMIR riser moved off the loads' gates to x = 72.5 um ran up to channel A beside the corridor's
PBIAS riser at 72.0 um (met3.2). PMIR now rises to the loads only at 72.5 um and reaches channel A
from the right end of its band, at 80.9 um.

## The lock-out's thresholds moved on the extracted core

With the core extracted, the uvlo testbench at 10 mV/us read V_on 15 to 19 mV higher and V_off
19 to 26 mV lower than on the schematic (1.534 and 1.409 V at ss_-40_1v62). The divider's ratio was
the same in both netlists; the comparator, with its 0.1 uA tail and the extracted wiring on its
nodes, lagged the ramp by about 2 us. On a ramp four times slower the extracted core gave the
schematic's thresholds within 2 mV (tt_25_1v80), so the testbench now ramps at 2.5 mV/us. The lag
itself remains, and the power-up testbench covers its effect on fast ramps.

## Onset and lock-out runs set the sign-off's time

The first whole run with three extracted leaves took 24 minutes in the spec group alone, of which
the 150 onset runs took 12 (151 DC points each, with gmin stepping at every point) before the
lock-out's 150 runs had started. The onset sweep now stops at 200 uA in 4 uA steps (about 40 uA past
the onset at every corner), and the clamp's onset is judged at its binding supply end only.

## A model bin that only a run without model checks accepts

The lock-out's tail devices were drawn at w = 0.42, l = 20 um. At ss the kit's bin for that size
has a negative Pclm, and ngspice's model check stops the run (seen with a stand-alone operating
point of the cell). signoff's runs set ng_nomodcheck, so they went on and simulated the tail's
output conductance outside the model's valid range. The tail is now w = 0.5 um, a bin that
passes the check at every corner; the whole macro's operating point at ss_-40_1v62 and
ss_125_1v62 now runs with the model check on.
