# Window 2, attempt 3: a narrower pass device

## Change
The pass device went from W = 300 um (60 fingers) to W = 240 um (48 fingers) at L = 0.5 um, and
the replica M11 from W = 3 to 2.4 um to keep N = 100, on a scratch copy of the cells. A narrower
device needs a larger Vsg at light load, which lowers the gate that the first stage must reach.

## Run
On the schematic, without mismatch:

    signoff sim signoff/farrail.toml dc --corner ff_125_1v98 --samples 0
    signoff sim signoff/farrail.toml dc --corner ss_125_1v62 --samples 0
    signoff sim signoff/farrail.toml step --corner ss_125_1v62
    signoff sim signoff/farrail.toml ac --corner tt_25_1v80 --at iload=0.1m
    signoff sim signoff/farrail.toml ac --corner ss_125_1v62 --at iload=2m

## Figures
| Figure | W = 300 um | This attempt |
|---|---|---|
| highest VOUT, ff_125_1v98, 1.98 V | 1.3564 V | 1.3345 V |
| lowest VOUT, ss_125_1v62, 1.62 V | 1.1961 V | 1.1950 V |
| undershoot, ss_125_1v62 | 173.5 mV | 181.7 mV |
| phase margin, tt_25_1v80, 0.1 mA, 1.98 V | 57.1 deg | 56.5 deg |
| supply rejection at 100 kHz, ss_125_1v62, 2 mA, 1.62 V | 17.4 dB | 17.1 dB |

## Why it was not kept
The output at ff_125_1v98 came down by 22 mV, under a fifth of the gap, while the undershoot at
ss_125_1v62 went past the specification's 180 mV. Window 3 also shrinks, and W = 200 um already
loses it at ss_-40_1v62.
