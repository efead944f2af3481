# Window 2, attempt 1: pair flavour and length

## Change
The input pair was taken through eight candidates in the windows testbench, each simulated alone
with its tail, mirror load and the W = 300 um pass device: pfet_01v8_lvt at L = 0.5, 1, 2 and
4 um (W = 20 um a side) and at L = 4 um with W = 40 um a side (the drawn pair), and pfet_01v8 at
L = 0.15, 0.25 and 0.5 um. The n-well of every candidate sits at VIN.

## Run
On the schematic, once at each of the five corners, both supply ends in one run:

    signoff sim signoff/farrail.toml windows --corner CORNER --out build/win_CORNER

## Figures
Worst window 1 (tail) and worst window 2 (high swing) over the five corners and both supply
ends, in mV. Window 1 is worst at ss_-40_1v62 and 1.62 V, window 2 at ff_125_1v98 and 1.98 V.

| Pair | Window 1 | Window 2 | Sum |
|---|---|---|---|
| lvt, L = 0.5 | 160 | -385 | -225 |
| lvt, L = 1 | 84 | -279 | -195 |
| lvt, L = 2 | 26 | -223 | -197 |
| lvt, L = 4 | -27 | -183 | -210 |
| lvt, L = 4, W = 40 (drawn) | 32 | -207 | -175 |
| pfet_01v8, L = 0.15 | -21 | -538 | -559 |
| pfet_01v8, L = 0.25 | -138 | 112 | -26 |
| pfet_01v8, L = 0.5 | -225 | 226 | 1 |

## Why it was not kept
No candidate leaves both windows open. Every lvt pair loses window 2 at ff_125_1v98 and 1.98 V,
and the pfet_01v8 pairs that keep window 2 lose window 1 by 138 and 225 mV at ss_-40_1v62 and
1.62 V. Because a common shift of Vsg_in moves the two windows in opposite directions, only the
sum matters, and the best lvt sum is -175 mV. The drawn pair, with the best lvt sum, was kept.
