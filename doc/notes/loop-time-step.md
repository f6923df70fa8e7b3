# Time step of the loop bench

In the first loop bench every run sat at its 2 ps maximum step (median step 2.00 ps), so the maximum step and not the circuit set the CPU time. The loop figures were therefore measured at typical with maximum steps of 1, 2 and 4 ps, and the largest step that moved the static error and every lane spacing by less than 0.1 ps against the 1 ps run was to be kept.

A whole lock run at 1 ps would need about 90 cycles of 330 points on 900 transistors, or 1,070 CPU seconds at 40 us a transistor and point, which is over the 15 minutes allowed for one run. The study therefore used the hold run alone. Each run was the whole deck (2,726 transistors) started from the last node voltages of the tt lock run at 2 ps, with the detector armed throughout, for 19 cycles. Static error is the hold run's own figure over its last 10 cycles, and the lane spacings are taken over the 9 whole cycles from cycle 8. The estimate before the runs was 650 CPU seconds at 1 ps (5,940 points at least) and 160 at 4 ps.

The table lists the runs.

| Maximum step | Time points | CPU s | Static error | Spacing 0-1 | Spacing 1-2 | Spacing 2-3 | Spacing 3-0 | Drift |
|---|---|---|---|---|---|---|---|---|
| 1 ps | 6,173 | 574 | 3.140 ps | 72.785 ps | 83.436 ps | 72.783 ps | 83.494 ps | 0.27 ps |
| 2 ps | 3,211 | 373 | 3.143 ps | 72.764 ps | 83.448 ps | 72.766 ps | 83.513 ps | 0.18 ps |
| 4 ps | aborted | 42 | | | | | | |

Against 1 ps, the 2 ps run moved the static error by 0.003 ps and the spacings by 0.012 to 0.021 ps. The 4 ps run aborted 43 ps into the run with "timestep too small" on ck_p, the same failure that a 3 ps step met once on a clock edge at ck_p in an earlier deck.

The whole bench was then run at tt with a 4 ps step. Its lock run completed in 8,124 time points and 284 CPU seconds (15,143 points and 471 seconds at 2 ps), but its static error was 3.291 ps against 3.104 ps at 2 ps, a move of 0.19 ps. Its hold run aborted on ck_p in the same way, 199 ps into the probe run before arming.

The first 1 ps run failed while the deck was read, because corner.py wrote the folder setting of the study as a deck parameter. corner.py now writes only numeric settings as parameters.

Fix: the loop bench keeps a 2 ps maximum step, which is the default of its step setting (`bench/run.sh loop tt step=1` runs it at 1 ps). The lock run itself was not run at 1 ps, so the 0.1 ps margin rests on the hold run, which holds the same line, detector and trunk load.

A 3 ps step was tried again on the current lock run at tt (`bash bench/run.sh loop tt step=3`, the deck with stage 0 and the divider's own receiver). It stopped with "timestep too small" at 7.52 ns, near cycle 24, after 4,771 time points, and the bench's repeat at 1.5 ps was stopped by hand because it would cost more than the 2 ps run. The loop bench stays at 2 ps. Its CPU can't be cut by the step until the cause of these aborts on the clock edges is found.
