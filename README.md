# farrail

farrail is a capless low-dropout regulator hard macro for SKY130. It turns a 1.62 to 1.98 V
supply into a 1.20 V rail at 0.1 to 2 mA for the CDR and VCO of an optical-link transceiver,
with the chip's 200 pF MIM decoupling as its only load capacitance. It powers down on a pin,
wakes within 5 us, and starts safely with EN tied to the supply, because an undervoltage
lock-out holds it off until VIN has risen past about 1.5 V.

![farrail layout](doc/macro_layout.png)

The macro is 163.54 x 158.46 um (25,913 um2 by signoff's area figure), drawn from the kit's device
generators in Magic and built from source by `make layout`, which also writes its LEF. The
core (left) holds the error amplifier, the undervoltage lock-out along its top edge, the release
clamp, the nulling device, the power-down switches and the Miller capacitor. The pass device with
its replica finger sits on the right, above the feedback divider. Every pin is on the cell's edge:
VIN and VOUT on the right, VSS, VREF, IBIAS and EN on the bottom.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V, met3 on the right edge |
| VSS | ground | met3 on the bottom edge |
| VOUT | output | 1.20 V, 0.1 to 2 mA, 200 pF MIM decoupling outside the macro; met4 on the right edge |
| VREF | input | 0.60 V reference from the bandgap through 10 kohm; drives gates only. With VREF missing the regulator stays off |
| IBIAS | input | 5 uA sourced into the pin, the bias with which every row is judged; a lower bias lowers the supply rejection, whose worst figure in the results below is 1.1 dB above its limit, at ss_125_1v62. Opened in power-down, so the source stops at its own rail |
| EN | input | CMOS enable on VIN's rail, high = on, ANDed with the undervoltage lock-out; an antenna diode sits on it inside the macro |

## Design

The regulator is a two-stage Miller-compensated amplifier. A current-mirror transconductance
stage (a PMOS pair whose drains feed NMOS diodes, with mirror copies pulling the output down and up)
drives the gate of a wide pfet_01v8 pass device over nearly the whole supply, and a MIM capacitor
from the output side back to the pass gate sets the dominant pole. The capacitor's output-side
plate reaches VOUT through a nulling resistor made by a triode PMOS (M_z). Its gate is biased by a
diode (M10) that carries the current of a replica finger in the pass device's own array, 1/100 of
the pass current, so the resistance follows 1/gm of the pass device over load, supply and
temperature, and the right-half-plane zero stays removed. A release clamp sinks current from VOUT
while the output stands well above its settled level after a load release, so that the next burst
finds the pass device still conducting.

The undervoltage lock-out compares a VIN divider with VREF and holds the internal enable low
until VIN reaches V_on (about 1.51 V, with about 75 mV of hysteresis). It is biased only while EN
is high. In power-down the gates of the NMOS mirrors are parked at VSS, so nothing fires at the
enable edge. Below V_off the regulator shuts down and restarts as from an EN edge, so a supply dip
under V_off drops the output.

```
 VIN ──┬────────────────────┬───────────────┬──────────────┬────────────────────────┐
       │ tail mirror        │ nulling bias  │ power-down   │ pass device with its   │
 IBIAS─┤ PMOS pair          │ (farrail_nul) │ (farrail_pd) │ replica M11 (RN)       │
 VREF ─┤ NMOS diodes        │       ▲ RN    │              │ (farrail_pass)         │
 FB ───┤ copies x3 up, down ├─── GATE ──────┴──────────────┴────────────────────────┤ gate
       │ (farrail_ea)       │                                                       │
       │                    Cc (farrail_cc)                                         │
       │                    │                                                       │
       │                   MIL ── M_z (triode, gate ZG) ──────────────────────── VOUT ──┬── 200 pF
       │                          M10 diode: ZG one Vsg below VOUT                      │
       ├─ VREF-side current ─► release clamp, sinks from VOUT (farrail_clamp) ──────────┤
       └──────────────── FB ◄── divider, FB = VOUT / 2 (farrail_div) ◄──────────────────┘
 EN ─┬─ enable buffer and antenna diode: cuts the tail, the mirrors, the clamp and ZG, parks the
     │  mirror gates, opens IBIAS, pulls GATE to VIN
     └─ undervoltage lock-out (farrail_uvlo): VIN divider against VREF, ENI low until VIN >= V_on
```

## Results

Figures from the last `signoff run signoff/farrail.toml`, with 30 mismatch samples for the output
and lock-out rows and the clamp's onset. `make datasheet` writes the table below from that run,
and the datasheet (doc/datasheet.md) with its curves. Every bench simulates the extracted layouts
of the core, the pass device and the divider (capacitance only), joined by the schematic's top
cell, so the top cell's own wiring is left out there. signoff/macro.toml extracts the whole macro
with that wiring and runs the load step on it: 151.53 mV at ss_125_1v62 against 151.51 mV in the
table. Each figure is the worst over the five corners (tt_25_1v80, ss_-40_1v62, ss_125_1v62,
ff_-40_1v98, ff_125_1v98) and over the conditions named.

<!-- results table: generated by make datasheet from build/signoff/farrail; edits are lost -->
| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| vout_low (mean - 3 sigma of 30 samples) | >= 1.164 V | 1.1896 V | ss_-40_1v62, 1.62 V | extracted layout | met |
| vout_high (mean + 3 sigma of 30 samples) | <= 1.236 V | 1.2178 V | ff_125_1v98, 1.62 V | extracted layout | met |
| pm (0.1 and 2 mA) | >= 50 deg | 55.751 deg | ss_125_1v62, 0.1 mA, 1.98 V | extracted layout | met |
| pm_60 (0.1 and 2 mA, stretch) | >= 60 deg | 55.751 deg | ss_125_1v62, 0.1 mA, 1.98 V | extracted layout | missed, stretch (pending) |
| psrr (2 mA) | >= 16 dB | 17.109 dB | ss_125_1v62, 2 mA, 1.62 V | extracted layout | met |
| undershoot | <= 180 mV | 151.51 mV | ss_125_1v62 | extracted layout | met |
| wake_time | <= 5 us | 2.4421 us | ss_-40_1v62 | extracted layout | met |
| wake_peak | <= 1.32 V | 1.2486 V | ff_-40_1v98 | extracted layout | met |
| ipd | <= 2 uA | 0.15925 uA | ff_125_1v98 | extracted layout | met |
| iq (tt_25_1v80 only) | <= 80 uA | 74.336 uA | tt_25_1v80 | extracted layout | met |
| noise (tt_25_1v80 only, stretch) | <= 200 uV | 166.78 uV | tt_25_1v80 | extracted layout | met, stretch |
| function_tt (tt_25_1v80 only) | <= 3 % | 0.23289 % | tt_25_1v80 | extracted layout | met |
| function | <= 3 % | 0.36634 % | ff_125_1v98 | extracted layout | met |
| model_agreement | <= 20 % | 3.4261 % | ss_125_1v62 | model | met |
| cdr_undershoot | <= 180 mV | 167.05 mV | ss_125_1v62 | model | met |
| rewake_time (0.1 and 2 mA) | <= 5 us | 2.474 us | ss_-40_1v62, 2 mA | extracted layout | met |
| mil_min (0.1 and 2 mA) | >= -0.3 V | -0.2229 V | tt_25_1v80, 0.1 mA | extracted layout | met |
| rewake_mil_min (0.1 and 2 mA) | >= -0.3 V | -0.21889 V | tt_25_1v80, 2 mA | extracted layout | met |
| rewake_peak (0.1 and 2 mA) | <= 1.32 V | 1.2616 V | ff_-40_1v98, 0.1 mA | extracted layout | met |
| clamp_pm (-0.1 and -0.4 mA) | >= 45 deg | 54.575 deg | ff_125_1v98, iload=-0.1m, 1.98 V | extracted layout | met |
| gap_agreement | <= 20 % | 5.5207 % | ss_125_1v62 | model | met |
| powerup_peak (0.1 and 2 mA) | <= 1.32 V | 1.2907 V | ff_125_1v98, 0.1 mA, ramp=10u, 1.98 V | extracted layout | met |
| uvlo_on_low (mean - 3 sigma of 30 samples) | >= 1.40 V | 1.4581 V | ff_125_1v98 | extracted layout | met |
| uvlo_on_high (mean + 3 sigma of 30 samples) | <= 1.58 V | 1.5618 V | ss_-40_1v62 | extracted layout | met |
| uvlo_hysteresis | >= 30 mV | 73.537 mV | ff_125_1v98 | extracted layout | met |
| clamp_onset (mean - 3 sigma of 30 samples) | >= 30 mV | 52.998 mV | ff_-40_1v98, 1.98 V | extracted layout | met |
| en_current | <= 1 uA | 0.00036042 uA | ff_125_1v98, 1.98 V | extracted layout | met |
<!-- end of results table -->

Every row of the specification is met at every corner with every leaf extracted. The stretch row
pm_60 is missed at 0.1 mA (best 55.75 deg) and stays on the pending list; stretch rows gate
nothing. The project's own rows are rewake_time and rewake_peak (re-enable before VOUT has
decayed), clamp_pm (the release clamp's own loop), gap_agreement (the model against the
transistors at the worst gap after a release), powerup_peak (VIN ramped with EN tied to it),
uvlo_on_low, uvlo_on_high and uvlo_hysteresis (the lock-out's thresholds), clamp_onset, mil_min
and rewake_mil_min (the Miller node at the enable edge) and en_current (EN driven 0.36 V below
VIN). The power-up peak, 1.291 V at ff_125_1v98 with a 10 us ramp and 0.1 mA, meets its 1.32 V
limit but not the design's 1.26 V target, because VIN is still rising while the regulator wakes.
The crossing corners (`make crossings`, doc/crossings.md, outside CI, every leaf extracted) miss
nothing but pm_60.

## The layout

Every block is drawn by a Magic script from the kit's device generators, and `make layout` builds
them in order, then the top cell and its LEF from one Magic session. The GDS is built from source
and never committed. The LEF is committed as views/farrail.lef, and signoff holds it equal to the
one that `make layout` writes.

| Cell | Script | Size | What it holds |
|---|---|---|---|
| farrail_core | layout/core.tcl | 113.27 x 158.50 um | the error amplifier (an ABBA pair of lvt units between dummies, each NMOS diode on its copies' centroid), the lock-out's divider along the top edge with its comparator and the enable logic below it, the release clamp, the nulling device with M10 in their own VOUT well, the power-down switches and the four-unit Miller capacitor |
| farrail_pass | layout/pass.tcl | 37.83 x 20.23 um | two rows of w = 5 um fingers in one VIN well, the replica M11 as finger 26 of the upper row, gates strapped on both sides, n-tap and p-tap rings |
| farrail_div | layout/div.tcl | 34.48 x 34.82 um | ten res_high_po_2p85 units in one row, the two strings on a common centroid between dummies, the upper string fed by its own VOUT line |
| farrail | layout/farrail.tcl | 163.54 x 158.46 um | the three leaves, the VIN and VOUT straps (met3 and met4, sized for 3.5 mA at 125 C with under 1 mV of drop), the pins |

The design document gives the floorplan, the pin positions, the strap widths and the extracted
wiring of each cell. `make layout-png` draws doc/macro_layout.png and doc/core_layout.png.

## The model

model/farrail.va is a Verilog-A macromodel of the regulator: the pair's steering feeding the two
output mirrors with their knees and slew limits, Cc in series with R_z, an EKV pass device whose
current is never negative, the release clamp with its dead time, the divider with the core's
input capacitance, the measured MIM load and the quiescent current. The model bench
(benches/model/bench.tcl) takes its parameters from the extracted core, pass device and divider
at the same corner, then compares the model with the transistors on the 0.1 to 1 mA step
(row model_agreement), on a 1 to 0.1 to 1 mA sequence at the gap after the release that the
model finds worst (row gap_agreement), on the release's overshoot, on the wake-up slew and on the
record's worst stretch, and compares the design's equations with simulation. It then runs the CDR
load record on the model alone (row cdr_undershoot). The record is 1.896 ms long, with 240 bursts
between 0.1 and 1 mA. The model has no lock-out and no enable pin yet, so it stands for the
regulator once it is enabled. The design document's section on the model gives the equations and
the figures.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Magic,
netgen, KLayout, OpenVAF and the sky130A PDK under `PDK_ROOT`. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list (signoff/pending, printed at the end of `make test`). Each configuration includes its locked
limits through a copy that is never edited (signoff/NAME.limits.toml).

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/farrail.toml | models | every row, on the three extracted leaves joined by the schematic's top cell |
| signoff/core.toml | analog | the core's DRC, LVS and extraction, and pm with the extracted core |
| signoff/pass.toml | analog | the pass device's DRC, LVS and extraction, and the load step with it extracted |
| signoff/div.toml | analog | the divider's DRC, LVS and extraction, and pm with it extracted |
| signoff/macro.toml | analog | the whole macro's DRC, LVS, extraction and LEF, and the load step on the fully extracted macro, the only run that includes the top-level wiring |

The last clean-clone run of `.ci/run` (2026-12-26, with an empty HOME and nothing beside the
clone) gives SIGNOFF PASS for all five configurations, and every planted fault is caught. The
stretch row pm_60 is printed there as missed and gates nothing. No `--release` run was made of
this revision.

Four planted faults are patches that signoff applies to a copy, each starting with the words
deliberate test bug: the pass device's n-well on VOUT in its schematic and layout (caught by the
ipd row), the divider's foot tied to the wrong end of its last unit in its schematic and layout
(caught by function_tt), the fourth tail unit's drain left off TAIL in the core's schematic and
layout, which moves the model's gm1 and slew currents (caught by the psrr row), and the drains of
the pair units XM1B and XM2B swapped in the layout script (caught by LVS). The feed-forward mode,
with its logic and the logic's fault, is not built yet.

## Use

| Command | What it does |
|---|---|
| `make test` | the test command: the figure scripts' tests, the layout from source, then `signoff run` on every configuration in signoff/, then the pending list |
| `make sim CORNER=ss_-40_1v62 LOAD=2m` | every testbench at one corner, each figure labelled with its netlist: the extracted leaves, the schematic (zero and windows) or the model; LOAD (0.1m to 2m) applies to ac, zero, wake and noise; SIMFLAGS passes options to signoff sim (for example `SIMFLAGS="-j 2"`) |
| `make layout` | draws the core, the pass device, the divider and the top cell in Magic, and writes the LEF (build/layout/) |
| `make extract` | `signoff extract`: the core's LVS match and its extracted netlist (build/extracted/farrail_core.spice) |
| `make layout-png` | the layout plots, doc/core_layout.png and doc/macro_layout.png |
| `make crossings` | each block's shortest bench, the clamp's loop, the lock-out and the windows at the six crossing corners, written to doc/crossings.md; outside CI |
| `make model` | compiles the Verilog-A model with OpenVAF into build/farrail.osdi |
| `make cdr` | writes the CDR load record, tests/cases/cdr_load.pwl, from its generator with a fixed seed |
| `make datasheet` | the datasheet, doc/datasheet.md with its plots, and the results table above from the last `signoff run signoff/farrail.toml` and its own runs at tt_25_1v80 (build/datasheet); outside CI |

`.ci/run` installs what is missing and runs `make test`. Its last clean-clone run (2026-12-26,
with an empty HOME and nothing beside the clone) took 1181 s of wall time on 8 cores, most of it
in the rows of signoff/farrail.toml. It printed the same figures as the run that the results table
above was generated from.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with each size's reason beside the device |
| layout/ | the Magic scripts of the core, the pass device, the divider and the top cell |
| views/ | the macro's LEF, written by `make layout` and committed |
| model/ | the Verilog-A model |
| scripts/ | the crossings run, the datasheet, the layout plot, the load check and the netlist labels of `make sim`, and the command runner that the first two share |
| benches/ | ngspice testbenches; benches/post/figures.tcl turns their data into figures; benches/model holds the model bench; benches/datasheet.toml adds the datasheet's own testbenches |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the figures script (measure_test.tcl, startup_test.tcl) and of the model's extraction, the CDR record and its generator (tests/cases), and the planted faults (tests/faults) |
| doc/ | design document, review table, design notes, datasheet and its plots (generated), crossing-corners record (generated), layout plots (generated), the attempt records on window 2 and on the CDR record |
