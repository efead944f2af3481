# Window 2, attempt 2: a longer, wider pair

## Change
The four pair halves in the error amplifier went from W = 20, L = 4 um to W = 40, L = 8 um
(W = 80, L = 8 um a side), on a scratch copy of the cells. Nothing else changed.

## Run
On the schematic, without mismatch:

    signoff sim signoff/farrail.toml dc --corner ff_125_1v98 --samples 0
    signoff sim signoff/farrail.toml dc --corner ss_125_1v62 --samples 0
    signoff sim signoff/farrail.toml step --corner ss_125_1v62
    signoff sim signoff/farrail.toml ac --corner tt_25_1v80 --at iload=0.1m
    signoff sim signoff/farrail.toml ac --corner ss_125_1v62 --at iload=2m

## Figures
| Figure | Drawn pair | This attempt |
|---|---|---|
| highest VOUT, ff_125_1v98, 1.98 V | 1.3564 V | 1.3386 V |
| lowest VOUT, ss_125_1v62, 1.62 V | 1.1961 V | 1.1968 V |
| undershoot, ss_125_1v62 | 173.5 mV | 186.2 mV |
| phase margin, tt_25_1v80, 0.1 mA, 1.98 V | 57.1 deg | 49.9 deg |
| supply rejection at 100 kHz, ss_125_1v62, 2 mA, 1.62 V | 17.4 dB | 17.2 dB |

## Why it was not kept
The output at ff_125_1v98 came down by 18 mV, a seventh of the 120 mV by which it misses the
specification's 1.236 V. The larger pair's capacitance at the mirror and the tail cost the
phase margin its limit at typical and pushed the undershoot past 180 mV at ss_125_1v62.
