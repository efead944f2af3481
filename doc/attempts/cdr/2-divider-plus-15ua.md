# CDR record, attempt 2: divider current raised by 15 uA

This attempt was made on the first cut, before revision 2, and judged on the first cut's model, which
read about 9 % low after a release; the repaired model put the drawn design at 206.6 mV at
ss_125_1v62. Revision 2 meets the record with the release clamp and a shorter, wider pass device.

## Change

The eight divider units were shortened from l = 29 to l = 21.6 um (cells/div.spice), which raises
the divider current from 43.6 to about 58.5 uA at tt_25_1v80, to find how much standing load the
CDR record needs.

## Command

On a scratch copy of the project with the change, after `make layout model`:

    signoff sim signoff/farrail.toml model --corner ss_125_1v62
    signoff sim signoff/farrail.toml iq --corner tt_25_1v80

## Figures

| Figure | Drawn design | This attempt |
|---|---|---|
| cdr_undershoot_mv, model, ss_125_1v62 | 189.2 | 181.2 |
| gap_transistor_undershoot_mv (0.5 us gap), ss_125_1v62 | 207.1 | 196.7 |
| transistor_undershoot_mv, ss_125_1v62 | 174.4 | 169.7 |
| iq_ua, tt_25_1v80 | 74.9 | 89.4 |

## Why it was not kept

The record still misses by 1.2 mV, and the quiescent current exceeds its 80 uA limit by 9.4 uA.
About 0.6 mV of CDR undershoot is bought with each microampere of divider current at
ss_125_1v62.
