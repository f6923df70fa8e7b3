# Delay line: band tuning inside the lock window

## Cause

The first line bench run with stage 0 and the equal stage loads (tt, spans counted inside the lock window of 0.3 to 0.7 of vdd) gave band 0 from 122 to 177 ps and band 1 from 160 to 238 ps, a tuning of 1.45 and 1.49 against the 1.5 required. Band 0's fast end of 122 ps at tt also put the ss fast end near 160 ps, against the 125 ps that 4.0 GHz needs, because ss spans run about 1.3 times the tt spans at the fast end. A DC sweep of the replica showed why: the floor current alone sets about 130 uA of the stage current up to 0.2 of vdd, the vctrl input adds only 7 uA by the slow threshold, and the stage current rises only 1.74 times across the lock window. The stage delay also holds a part of about 20 ps that does not scale with the current, which the extra detector-slot buffer and the sampler copies on every stage output made larger.

## Fix

The replica's vctrl input device has two fins instead of one, and the stage's base load (two 6-fin gate capacitors between the outputs) is removed. A first attempt that also cut the floor current (floor device at l = 200n) gave band 0 a tuning of 2.65, with the line gain at the slow threshold about five times that at the fast one, and was dropped. With the floor as before, the line bench gives the figures below inside the lock window.

| Corner | Band tuning | Band 0 at the fast threshold, ps | Overlap, lowest, % | Gain ratio across band 0 |
|---|---|---|---|---|
| tt | 1.84 to 1.85 | 86.7 | 57.5 | 3.7 |
| ss | 1.69 to 1.71 | 112.6 | 34.2 | 3.5 |
| ff | 1.88 to 1.91 | 70.3 | 72.2 | 2.7 |

The line gain falls 3 to 4 times from the slow lock threshold to the fast one, against about 2.5 times over the old control window, so the loop's beta now spreads further across a band.
