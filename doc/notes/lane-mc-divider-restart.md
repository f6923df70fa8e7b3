# lane_mc restarts that lost their first frame edge with doubled wire loads

## Cause

Every lane_mc run restarts the frame divider from one row of the nominal run's state, the last row of count 3, so that the comparators decide on the first frame edge of the run. The state is written one row a period. With doubled wire loads (bench/run.sh lane_mc ss wire=2 at 55a1c36) the rows fall on the count's changes, so the only row of count 3 was taken mid-change with frame0 and frame1 at 0.46 V. Every seed's first restart then had no frame edge in its first period, and kpmeas decided stopped on every seed ("dec02: no sample").

## Fix

The restart row must now hold all three count bits within a tenth of the supply of their rails. At wire 1 this picks the same rows as before at tt, ss and ff, which was checked on the nominal states of CI's run, so the sign-off figures are unchanged. With doubled wire loads no such row exists, and the bench now stops at the nominal run with that reason. The run is not mended yet. Writing the nominal state between the divider's changes, rather than one row a period, would mend it. wire2x_duty stays pending with the figure from before the half-code trim.
