# lane_mc restarts that lost their first frame edge with doubled wire loads

## Cause

Every lane_mc run restarts the frame divider from one row of the nominal run's state, the last row of count 3, so that the comparators decide on the first frame edge of the run. The state is written one row a period. With doubled wire loads (bench/run.sh lane_mc ss wire=2 at 55a1c36) the rows fall on the count's changes, so the only row of count 3 was taken mid-change with frame0 and frame1 at 0.46 V. Every seed's first restart then had no frame edge in its first period, and kpmeas decided stopped on every seed ("dec02: no sample").

## Fix

The restart row must now hold all three count bits within a tenth of the supply of their rails. At wire 1 this picks the same rows as before at tt, ss and ff, which was checked on the nominal states of CI's run, so the sign-off figures are unchanged. With doubled wire loads no such row exists, and the bench now stops at the nominal run with that reason. Writing the state a row every half period does not mend it on its own: the divider's state from half a period after a change then meets the other nodes' state at the period's start, and in a run by hand every seed's first restart again had no frame edge. Every run now starts half a period later when the nominal run has no settled row of the count: the bench taps start with taps 0 to 3 high and about to fall, the nominal run is made again that way, and its rows, still one a period, fall between the count's changes. The bench prints start_half_period (0 or 1). Runs at wire 1 keep their start, so their decks are unchanged.

bench/run.sh lane_mc ss wire=2 at ac29752 (schematic with doubled wire loads) ran every seed: duty_min_pct 39.67 and duty_max_pct 60.71 over 8 seeds, against 48 and 52. Even trims dither within 48.8 to 51.4 %. The misses come from odd trims beside a tap change, where the half-code bit is set: seeds 1 and 7 at trim −1 of pair 0/2 (shifter 2 at code 63) give out0 41.42 and 40.84 %, seeds 4 and 6 at trim −1 of pair 1/3 (shifter 3 at code 95) give out1 55.62 and 54.59 %, and seed 7 at trim +1 of pair 1/3 (shifter 3 at code 96) gives out3 54.11 %, against 49.1 to 50.5 % at the even trim beside each. This is not traced further. The first edges at a tap change with doubled wire loads are the subject of rotator_first_edge, and the lane's next design changes that path.
