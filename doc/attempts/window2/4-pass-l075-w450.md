# Window 2, attempt 4: a longer pass device

## Change
The pass device went from W = 300, L = 0.5 um (60 fingers) to W = 450, L = 0.75 um (90 fingers),
and the replica M11 to W = 4.5, L = 0.75 um to keep N = 100, on a scratch copy of the cells. The
longer device has a higher threshold at the same W/L, which lowers the gate that the first stage
must reach at light load.

## Run
On the schematic, without mismatch:

    signoff sim signoff/farrail.toml dc --corner ff_125_1v98 --samples 0
    signoff sim signoff/farrail.toml dc --corner ss_125_1v62 --samples 0
    signoff sim signoff/farrail.toml step --corner ss_125_1v62
    signoff sim signoff/farrail.toml ac --corner tt_25_1v80 --at iload=0.1m
    signoff sim signoff/farrail.toml ac --corner ss_125_1v62 --at iload=2m

## Figures
| Figure | W = 300, L = 0.5 um | This attempt |
|---|---|---|
| highest VOUT, ff_125_1v98, 1.98 V | 1.3564 V | 1.3111 V |
| lowest VOUT, ss_125_1v62, 1.62 V | 1.1961 V | 1.1954 V |
| undershoot, ss_125_1v62 | 173.5 mV | 188.7 mV |
| phase margin, tt_25_1v80, 0.1 mA, 1.98 V | 57.1 deg | 55.2 deg |
| supply rejection at 100 kHz, ss_125_1v62, 2 mA, 1.62 V | 17.4 dB | 17.3 dB |

## Why it was not kept
This is the strongest single lever. It brought the output at ff_125_1v98 down by 45 mV, still
75 mV over the specification's 1.236 V, and the larger gate capacitance raised C1/Cc, which took
the undershoot at ss_125_1v62 to 189 mV, past the 180 mV limit.
