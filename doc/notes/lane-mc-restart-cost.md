# lane_mc runs spending most of their CPU on the restart

A hand run of the 8-seed lane_mc bench at ss (bench/run.sh, schematic, before this change) took 1,048 CPU s (39 seed runs of 1,009 s and the nominal run of 39 s) against a budget of about 600 s a corner, and CI had read 1,187, 1,384 and 1,152 s at tt, ss and ff. A seed run of 401 time points took 13 to 37 CPU s, where its transient alone, about 1,320 Newton iterations, takes about 10.

## Cause

A seed run started from the end state of the run before it through 678 .ic lines, and ngspice solved the operating point with those nodes held. A 4 ps run of seed 1's first restart at ss, which is almost only the operating point, took 23 CPU s for 255 iterations. That is about 90 ms an iteration, against 7 to 8 ms in the transient. On every matrix load of the operating point, ngspice clears the row of each .ic node, and it finds that row's entries by looking it up against every node of the circuit (about 3,000 with the devices' internal nodes). The cost of an iteration therefore grows with the number of .ic nodes times the number of nodes.

The operating point also takes many iterations. The direct Newton attempt (100 iterations) never converges while the comparators' amplifier nodes are free, and dynamic gmin stepping then takes another 55 to 155. With the amplifier nodes held as well, the same operating point converged in 4 iterations, so the difficulty lies in those nodes.

## Fix

Each restart holds its nodes with pin sources in place of .ic lines. A pin is a behavioural current source of 1 MS towards the node's value while time is 0 and zero afterwards, so it holds the node within nanovolts through the operating point and lets go at the first time step. Nodes driven by a bench source (vdd, rst_n, the select and weight levels, the tap sources, 106 of the 678) get no pin. The decks also set noopiter, because the direct attempt always fails and dynamic gmin stepping starts again from zero either way. The .ic files stay in each seed folder as the record of the start state.

Rerun from the same state, seed 1's second run at ss gave every saved wave within 0.03 µV of the .ic run, with and without noopiter. Cut to 4 ps, the same restart took 2.4 CPU s in place of 19.4.

The table gives hand runs of the bench (bench/run.sh, schematic) after the change, with 8 seeds at once. The CPU figures were read on a shared machine and move with its load (the nominal run, which is the same before and after, read 39 s and 59 s at ss).

| Corner | Runs | Runs a seed (seeds 1 to 8) | CPU s, seed runs | CPU s, nominal run | CPU s, bench | Before, CPU s |
|---|---|---|---|---|---|---|
| ss | 39 | 3, 6, 6, 7, 3, 6, 4, 4 | 450 | 59 | 509 | 1,048 (CI 1,384) |
| tt | 36 | 4, 6, 5, 6, 3, 5, 4, 3 | 463 | 37 | 500 | CI 1,187 |
| ff | 32 | 4, 6, 4, 5, 3, 4, 3, 3 | 529 | 55 | 584 | CI 1,152 |

At ss every figure that the bench prints other than CPU is unchanged: each seed's walk tables (codes, levels and decisions), its dither codes and duties to four decimals, duty_min_pct 48.2723 and duty_max_pct 51.7843. At tt duty_min_pct is 48.39 and duty_max_pct 51.72, both on out0, with 36 runs, trim02 from −4 to 4 and trim13 from −3 to 1, as in the design note "Duty decisions that lagged one code behind". At ff they are 48.39 (out1) and 51.48 (out0), as in the results table of kinphase, section 1. ff takes more CPU a run because its transient takes about 1,550 Newton iterations against 1,320 at ss.

A .nodeset on the amplifier nodes, from the start of the run before, cut the operating point to 6 or 7 iterations. It moved the filter nodes by up to 1.2 µV and dec by 2.7 µV over the run, so a decision whose trip point lies that close to a code's levels could turn. The decks do not use it.
