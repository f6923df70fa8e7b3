# Margin-test burst on the transistor lane

make margin-run (bench/run.sh margin tt, bench/margin.sh on the framed lane deck of bench/rotator_frame.sh, schematic) runs the whole lane from exact bench taps at 3.2 GHz with the lane controller through d_cosim, which is asked for a burst of four periods two codes short at its first update. The run took 682 CPU s for 10,390 time points and 43 judged periods.

No output lost or gained an edge (extra_edges 0, missing_edges 0), and every interval stayed within 3.92 ps of a quarter of its period's change. The table gives the periods of out0 that moved, in codes of the input period (2.44 ps), all others reading within 0.13 of a code.

| Period | Frame | Change, codes | Expected, codes |
|---|---|---|---|
| 8 | burst 1 | −3.01 | −2 |
| 9 | burst 1 | +0.92 | 0 |
| 16 | burst 2 | −2.01 | −2 |
| 24 | burst 3 | −1.98 | −2 |
| 32 | burst 4 | −2.10 | −2 |
| 40 | stretch | +8.15 | +8 |

The first burst period comes a code short more than asked and the next period returns it. In that frame every shifter steps down across a tap from its reset code (0, 32, 64 and 96), so the first edge after the load is the late or early first edge of pending row rotator_first_edge (design note "Code loads that land while the next edge's taps rise"). The stretch of eight codes, outside the tracking limiter's two, loaded without a lost edge at tt. The run was made at tt alone; ss, where the step down across a tap loses edges at 4.0 GHz, was not run.
