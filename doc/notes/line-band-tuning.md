# Delay line: band tuning inside the lock window

## Cause

The first line bench run with stage 0 and the equal stage loads (tt, spans counted inside the lock window of 0.3 to 0.7 of vdd) gave band 0 from 122 to 177 ps and band 1 from 160 to 238 ps, a tuning of 1.45 and 1.49 against the 1.5 required. Band 0's fast end of 122 ps at tt also put the ss fast end near 160 ps, against the 125 ps that 4.0 GHz needs, because ss spans run about 1.3 times the tt spans at the fast end. A DC sweep of the replica showed why: the floor current alone sets about 130 uA of the stage current up to 0.2 of vdd, the vctrl input adds only 7 uA by the slow threshold, and the stage current rises only 1.74 times across the lock window. The stage delay also holds a part of about 20 ps that does not scale with the current, which the extra detector-slot buffer and the sampler copies on every stage output made larger.

## Fix

The replica's vctrl input device has two fins instead of one, and the stage's base load (two 6-fin gate capacitors between the outputs) is removed. A first attempt that also cut the floor current (floor device at l = 200n) gave band 0 a tuning of 2.65, with the line gain at the slow threshold about five times that at the fast one, and was dropped. With the floor as before, the four bands tune 1.83 to 1.85 at ff and about 1.85 at tt, and band 0's fast threshold is 83 ps at tt and 107 ps at ss. The line gain across a band now changes by about 5:1 between the two lock thresholds, against 2.5:1 over the old control window, so the pump setting must be chosen with the lock point in view.
