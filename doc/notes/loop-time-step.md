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

## Newton tolerances

Device evaluation is nine tenths of every run, and up to 12 % of the time points of the default runs were rejected, so the Newton tolerances were studied next. Each judged bench was run whole at its corners at ngspice's defaults (reltol = 1e-3, vntol = 1e-6, abstol = 1e-12) and at two relaxed settings, A (reltol = 2e-3, vntol = 1e-5) and B (reltol = 3e-3, vntol = 3e-5, abstol = 1e-11), with `bench/tolerances.sh`, which writes the table below with `bench/tolerances_table.py`. A setting is kept for a bench only where every figure moves by less than 0.1 ps at every corner (for the line, every span of its lag-corrected table), and for lane_mc only where every seed's trim walk and dither codes stay the same. A run that aborted on a time step and was repeated at a finer step is counted with its repeat, and its elapsed time stands for its CPU. The runs were made on the schematic while other runs held every slot of the machine, so their CPU seconds carry that load. The counts of points and iterations do not.

| Bench | Corner | Setting | Runs (aborted) | Accepted | Rejected | Iterations | CPU s | Figures (move against default) |
|---|---|---|---|---|---|---|---|---|
| lane_mc | ss | default | 40 (0) | 17,251 | 0 | 57,072 | 650 | duty_min_pct 48.27; duty_max_pct 51.78 |
| lane_mc | ss | A | 40 (0) | 17,251 | 0 | 55,038 | 613 | duty_min_pct 48.27 (-0.0001); duty_max_pct 51.78 (+0.0001); trim walks and dithers equal to default: yes |
| lane_mc | ss | B | 40 (0) | 17,251 | 0 | 53,871 | 614 | duty_min_pct 48.27 (+0); duty_max_pct 51.78 (-0.0007); trim walks and dithers equal to default: yes |
| line | tt | default | 9 (0) | 44,924 | 2,949 | 175,217 | 320 | f_min_ghz 1.627; f_max_ghz 6.186; overlap_pct 54.13 |
| line | tt | A | 9 (0) | 42,804 | 364 | 147,624 | 254 | f_min_ghz 1.627 (+0); f_max_ghz 6.186 (+0.0001); overlap_pct 54.09 (-0.0334); largest span move 0.052 ps |
| line | tt | B | 9 (0) | 42,567 | 48 | 141,756 | 250 | f_min_ghz 1.627 (+0); f_max_ghz 6.186 (+0); overlap_pct 54.08 (-0.0423); largest span move 0.035 ps |
| line | ss | default | 9 (0) | 49,742 | 1,667 | 181,687 | 279 | f_min_ghz 1.169; f_max_ghz 4.753; overlap_pct 29.5 |
| line | ss | A | 9 (0) | 48,831 | 100 | 164,350 | 269 | f_min_ghz 1.169 (+0); f_max_ghz 4.753 (-0.0001); overlap_pct 29.48 (-0.0214); largest span move 0.031 ps |
| line | ss | B | 9 (0) | 48,714 | 45 | 158,010 | 271 | f_min_ghz 1.169 (+0); f_max_ghz 4.752 (-0.0006); overlap_pct 29.48 (-0.021); largest span move 0.029 ps |
| line | ff | default | 9 (0) | 44,225 | 5,956 | 193,450 | 315 | f_min_ghz 2.408; f_max_ghz 7.508; overlap_pct 71.11 |
| line | ff | A | 12 (3) | 62,716 | 584 | 268,024 | 384 | f_min_ghz 2.408 (+0.0001); f_max_ghz 7.517 (+0.0082); overlap_pct 71.15 (+0.0326); largest span move 0.076 ps |
| line | ff | B | 12 (3) | 62,423 | 263 | 254,126 | 355 | f_min_ghz 2.408 (+0.0001); f_max_ghz 7.516 (+0.0072); overlap_pct 71.15 (+0.0355); largest span move 0.064 ps |
| loop | tt | default | 7 (0) | 49,206 | 4,103 | 191,256 | 924 | lock_error_ps 0.9199; static_error_ps 0.9131; start_error_ps 59.4; power_mw 2.327; model_error_pct 7.109 |
| loop | tt | A | 7 (0) | 46,305 | 510 | 165,905 | 740 | lock_error_ps 1.019 (+0.0988); static_error_ps 1.014 (+0.1013); start_error_ps 59.4 (-0.0006); power_mw 2.328 (+0.0008); model_error_pct 7.445 (+0.336) |
| loop | tt | B | 7 (0) | 45,989 | 45 | 160,737 | 696 | lock_error_ps 1.119 (+0.1988); static_error_ps 1.161 (+0.2476); start_error_ps 59.4 (-0.0056); power_mw 2.326 (-0.0006); model_error_pct 7.37 (+0.261) |
| loop | ss | default | 5 (0) | 43,988 | 2,486 | 158,993 | 383 | lock_error_ps 1.683; static_error_ps 1.742; start_error_ps 60.87; model_error_pct 5.827 |
| loop | ss | A | 5 (0) | 42,411 | 100 | 144,716 | 351 | lock_error_ps 1.646 (-0.0367); static_error_ps 1.707 (-0.0349); start_error_ps 60.85 (-0.0165); model_error_pct 5.844 (+0.017) |
| loop | ss | B | 5 (0) | 42,319 | 12 | 141,518 | 321 | lock_error_ps 1.648 (-0.0346); static_error_ps 1.708 (-0.0338); start_error_ps 60.84 (-0.0273); model_error_pct 5.862 (+0.035) |
| loop | ff | default | 7 (2) | 72,704 | 4,301 | 316,574 | 698 | lock_error_ps 0.6608; static_error_ps 0.636; start_error_ps 70.97; model_error_pct 10.95 |
| loop | ff | A | 7 (2) | 70,097 | 636 | 291,703 | 576 | lock_error_ps 0.5052 (-0.1556); static_error_ps 0.4807 (-0.1553); start_error_ps 70.94 (-0.026); model_error_pct 11.15 (+0.202) |
| loop | ff | B | 7 (2) | 70,054 | 226 | 287,148 | 518 | lock_error_ps 0.5704 (-0.0904); static_error_ps 0.5457 (-0.0903); start_error_ps 70.97 (+0.0002); model_error_pct 11.14 (+0.188) |

The runs were made at 1879621 (line), 7ca2695 (loop at the defaults), 0615162 (loop at A and B) and bf115a8 (lane_mc), which differ only in bench scripts that the other runs do not read. A loop run's count includes the runs of the DLL tables characterised beside it, each at its own block bench's setting, which was B for the line's tables in these runs. lane_mc at ss ran 8 seeds.

Both relaxed settings removed most rejected points, but at ff they made three of the line bench's four sweeps stop at their 2 ps step with "timestep too small" on ck_p, and the repeats at 1 ps cost more than the settings saved. Summed over the three corners the line bench took 550,000 Newton iterations at the defaults, 580,000 at A and 554,000 at B, so it keeps the defaults although its spans moved by 0.08 ps at most. The line's tables mode, run with B while the study went on, also stopped on every ff sweep in the model bench's characterisation. In the loop bench B moved the static error by 0.25 ps at tt and A by 0.10 ps, and at ff A moved it by 0.16 ps. The static error is a mean over 32 cycles that follow about 80 cycles of settling, and neither setting holds it within 0.1 ps, so the loop bench keeps the defaults. lane_mc reached the same trim walks and dithers for all 8 seeds at ss under both settings, with duty figures within 0.001 %. It has no rejected points to remove and its iterations fell by 6 % under B, which it takes.

The rotator bench was run whole (pre-run and both sweep runs, `sweep=1` at tt and ff) at the defaults and at B, at a588fe1. At B the ff pre-run stopped on a time step at both its 3 ps and 2 ps steps, so B was rejected and its tt and ss runs were stopped before they ended. A was not run on the rotator. The table gives the default runs, which also give the CPU of the sweep at tt and ff for the forecast of the design review.

| Bench | Corner | Setting | Runs (aborted) | Accepted | Rejected | Iterations | CPU s | Figures |
|---|---|---|---|---|---|---|---|---|
| rotator | tt | default | 3 (0) | 14,257 | 3,821 | 69,463 | 1459 | min_step_ps 1.811; inl_ps 0.8914; extra_edges 0 |
| rotator | ss | default | 3 (0) | 12,801 | 2,532 | 56,632 | 1213 | min_step_ps 1.744; inl_ps 1.428; extra_edges 0 |
| rotator | ff | default | 4 (0) | 17,500 | 5,170 | 90,538 | 1956 | min_step_ps 1.322; inl_ps 2.242; extra_edges 0 |

The rotator rejects 17 to 23 % of its time points at the defaults, the most of any bench, so a setting that keeps its ff pre-run running would save the most there. It keeps the defaults.

Each bench's setting is the one `tolerances` line near its top (bench/simulate.sh adds it to every deck of the bench as an .options line), and `bench/run.sh BENCH CORNER tolerances=reltol=2e-3,vntol=1e-5` overrides it for a study. The block benches that characterise the model's tables keep their own settings when a study sets the bench above them.
