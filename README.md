# farrail

farrail is a capless low-dropout regulator hard macro for SKY130. It turns a 1.62 to 1.98 V
supply into a 1.20 V rail at 0.1 to 2 mA for the CDR and VCO of an optical-link transceiver,
with the chip's 200 pF MIM decoupling as its only load capacitance. It powers down on a pin and
wakes within 5 us.

The regulator is a two-stage Miller-compensated amplifier. A PMOS pair with an NMOS mirror load
drives the gate of a wide pfet_01v8 pass device, and a MIM capacitor from the output side back to
the pass gate sets the dominant pole. The capacitor's output-side plate reaches VOUT through a
nulling resistor made by a triode PMOS (M_z). Its gate is biased by a diode (M10) that carries a
1/100 replica of the pass current, so the resistance follows 1/gm of the pass device over load,
supply and temperature, and the right-half-plane zero stays removed.

```
 VIN ──┬──────────────┬───────────────┬──────────────────┬────────────────┐
       │ tail mirror  │ replica M11   │ power-down       │                │
 IBIAS─┤ (farrail_ea) │ (farrail_nul) │ (farrail_pd)     │   pass device  │
       │              │               │                  │ (farrail_pass) │
 VREF ─┤ PMOS pair ───┴─── GATE ──────┴──────────────────┴────────────────┤ gate
 FB ───┤ NMOS mirror          │                                           │
       │                      Cc (farrail_cc)                             │
       │                      │                                           │
       │                     MIL ── M_z (triode, gate ZG) ──────────── VOUT ──┬── 200 pF
       │                            M10 diode: ZG one Vsg below VOUT          │
       └──────────────── FB ◄── divider, FB = VOUT / 2 (farrail_div) ◄────────┘
 EN ── enable buffer: cuts the tail and the mirror foot, pulls GATE to VIN, cuts ZG
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V |
| VSS | ground | |
| VOUT | output | 1.20 V, 0.1 to 2 mA, 200 pF MIM decoupling outside the macro |
| VREF | input | 0.60 V reference from the bandgap through 10 kohm; drives a gate only |
| IBIAS | input | 5 uA sourced into the pin; keeps flowing in power-down, never drawn from VIN |
| EN | input | 1.8 V CMOS enable, high = on |

## Results

Figures from `signoff run signoff/farrail.toml` in the last clean-clone run of `.ci/run`
(2026-12-25), all on the schematic since no layout is drawn yet, with 30 mismatch samples for the
output rows. Each is the worst over the five corners (tt_25_1v80,
ss_-40_1v62, ss_125_1v62, ff_-40_1v98, ff_125_1v98) and over the conditions named.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vout_low (mean - 3 sigma) | >= 1.164 V | 1.182 V | ss_-40_1v62, 1.62 V | met |
| vout_high (mean + 3 sigma) | <= 1.236 V | 1.366 V | ff_125_1v98, 1.98 V | missed (pending) |
| pm, 0.1 and 2 mA | >= 50 deg | 56.9 deg | ss_125_1v62, 0.1 mA, 1.62 V | met |
| psrr at 100 kHz, 2 mA | >= 16 dB | 17.4 dB | ss_125_1v62, 1.62 V | met |
| undershoot, 0.1 to 1 mA | <= 180 mV | 204 mV | ff_125_1v98 | missed (pending) |
| wake_time, 1 mA | <= 5 us | 1.30 us | ss_-40_1v62 | met |
| wake_peak, 1 mA | <= 1.32 V | 1.218 V | ff_125_1v98 | met |
| ipd | <= 2 uA | 0.21 uA | ff_125_1v98 | met |
| iq (typical only) | <= 80 uA | 74.9 uA | tt_25_1v80 | met |
| function_tt | <= 3 % | 0.22 % | tt_25_1v80 | met |
| function | <= 3 % | 12.8 % | ff_125_1v98 | missed (pending) |
| model_agreement | <= 20 % | not built | | pending |
| cdr_undershoot | <= 180 mV | not built | | pending |
| pm_60 (stretch) | >= 60 deg | 56.9 deg | ss_125_1v62, 0.1 mA, 1.62 V | missed |
| noise (stretch, typical) | <= 200 uV | 92.6 uV | tt_25_1v80 | met |
| rewake_time (own row) | <= 5 us | 1.31 us | ss_125_1v62, 2 mA | met |
| rewake_peak (own row) | <= 1.32 V | 1.353 V | ff_125_1v98, 0.1 mA | missed (pending) |

Every missed row comes from one cause. At ff_125_1v98 with 1.98 V and 0.1 mA, the first stage
cannot lift the pass gate high enough (window 2 of the design document), so VOUT settles near
1.35 V. The other corners hold every row. The open items, with their reasons, are in
signoff/pending.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, with ngspice and the
sky130A PDK under `PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list. The run reads the
locked limits through signoff/farrail.limits.toml, a copy that is never edited.

## Use

| Command | What it does |
|---|---|
| `make test` | the test command: the figures script's tests, then `signoff run` on every configuration in signoff/, then the pending list |
| `make sim CORNER=ss_-40_1v62 LOAD=2m` | every testbench at one corner; LOAD (0.1m to 2m) applies to ac, zero, wake and noise |
| `make layout`, `make extract`, `make model`, `make datasheet` | not built yet; each fails and names its pending row |

`.ci/run` installs what is missing and runs `make test`. Its last clean-clone run took 53 s of
wall time on 8 cores.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with each size's reason beside the device |
| benches/ | ngspice testbenches; benches/post/figures.tcl turns their data into figures |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the figures script; tests/cases holds their inputs |
| doc/ | design document, review table and design notes |
