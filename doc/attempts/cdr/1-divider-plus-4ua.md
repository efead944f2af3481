# CDR record, attempt 1: divider current raised by 4 uA

This attempt was made on the first cut, before revision 2, and judged on the first cut's model, which
read about 9 % low after a release; the repaired model put the drawn design at 206.6 mV at
ss_125_1v62. Revision 2 meets the record with the release clamp and a shorter, wider pass device.

## Change

The eight divider units were shortened from l = 29 to l = 26.5 um (cells/div.spice), which raises
the divider current from 43.6 to 47.7 uA at tt_25_1v80. That is the largest step that the
quiescent-current limit allows (80 uA at the typical corner). A larger standing load pulls VOUT
back faster after a release, so the pass device is less far off when the next burst comes.

## Command

On a scratch copy of the project with the change, after `make layout model`:

    signoff sim signoff/farrail.toml model --corner ss_125_1v62
    signoff sim signoff/farrail.toml iq --corner tt_25_1v80

## Figures

| Figure | Drawn design | This attempt |
|---|---|---|
| cdr_undershoot_mv, model, ss_125_1v62 | 189.2 | 186.8 |
| gap_transistor_undershoot_mv (0.5 us gap), ss_125_1v62 | 207.1 | 204.0 |
| transistor_undershoot_mv, ss_125_1v62 | 174.4 | 173.0 |
| iq_ua, tt_25_1v80 | 74.9 | 78.9 |

## Why it was not kept

It closes 2.4 mV of the 9.2 mV that the CDR record misses by, and leaves 1.1 uA of the
quiescent-current limit.
