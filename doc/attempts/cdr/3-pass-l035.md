# CDR record, attempt 3: pass device at L = 0.35 um

This attempt was made on the first cut, before revision 2, and judged on the first cut's model, which
read about 9 % low after a release; the repaired model put the drawn design at 206.6 mV at
ss_125_1v62. Revision 2 meets the record with the release clamp and a shorter, wider pass device.

## Change

The pass device's length went from 0.5 to 0.35 um at the same width, W = 300 um in 60 fingers
(cells/pass.spice). The shorter device needs less Vsg change from 0.1 to 1 mA and has less gate
capacitance, so both the step and the step after a release fall less.

## Command

On a scratch copy of the project with the change, after `make layout model`:

    signoff sim signoff/farrail.toml model --corner ss_125_1v62
    signoff run signoff/farrail.toml

## Figures

| Figure | Drawn design | This attempt |
|---|---|---|
| cdr_undershoot_mv, model, ss_125_1v62 | 189.2 | 170.3 |
| cdr_undershoot_mv, model, worst corner | 189.2 (ss_125_1v62) | 177.4 (ff_125_1v98) |
| gap_transistor_undershoot_mv (0.5 us gap), ss_125_1v62 | 207.1 | 183.8 |
| transistor_undershoot_mv, ss_125_1v62 | 174.4 | 158.7 |
| psrr at 100 kHz, 2 mA, ff_125_1v98 at 1.98 V | 18.7 dB | 14.4 dB (limit 16) |
| vout_high, ss_125_1v62 run at 1.98 V, 3 sigma | 1.2347 V | 1.2616 V (limit 1.236) |
| vout_high, ff_125_1v98 run at 1.98 V, 3 sigma | 1.3635 V | 1.4574 V |

## Why it was not kept

It meets the CDR record at every corner but breaks two rows that hold today. The shorter device
conducts more at the gate voltage that the first stage can reach, so window 2 closes further and
vout_high fails at ss_125_1v62 run at 1.98 V. Its output conductance is also higher, which costs
4.3 dB of supply rejection at ff_125_1v98.
