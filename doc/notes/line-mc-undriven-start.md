# Undriven nodes at the start of the mismatch runs

`make mc200` stopped at seeds 65, 167 and 176 at their first time point, and line_mc at ff with doubled wire loads stopped at seed 10. Both were run again by hand on the schematic as it stands, with the divider clocked from its own receiver, through the bench's seed list (`bench/run.sh line_mc ss mc_list=65,167,176 mc_jobs=3` and `bench/run.sh line_mc ff wire=2 mc_list=9,10 mc_jobs=2`). At ss, seed 65 stopped in its judged run at the 3 ps step and again at 2 ps, and seeds 167 and 176 ran. At ff with wire = 2, seed 10 stopped in its judged run at both steps. The bench keeps the log of the last try only, and seed 10's 2 ps log and both logs of seed 65 show the same failure of the operating point.

## 1. Cause

The decks carry no uic. ngspice finds the operating point of a run with vctrl held by .ic, first by Newton from every node at 0 V, then by dynamic gmin stepping, true gmin stepping, source stepping and last by the transient op, which starts from uic. Newton from 0 V failed on every line_mc deck whose log was read here, the nominal runs included, so every operating point came from stepping. In the stopped runs all four methods failed ("Transient op failed, timestep too small"). The transient then started from the last iterate, whose node voltages had reached 1e41 V, and stopped at its first time point.

ngspice names the first node in its list that has not converged, and xinbuf.mid_p is the first node of this deck, so it is named whenever the whole solution diverges. The nominal run at ff with wire = 2 also named it when it aborted at 0.547 ns, while ck_p and mid_p were steady. The input buffer is therefore not the cause, as the design note "Tap spacing over 200 seeds" had assumed.

Six latches and one dynamic node are left undecided at the start.

- The sampler's q2 and q6 latches and the window's four flag latches (high, low, lock_high, lock_low) have not been clocked, and both sense amplifiers are precharged. Each latch has a metastable DC solution near vdd/2 besides its two states, and the nominal operating point at ss put five of the six on that point, with both sides at 0.326 V. The sampler's early latch is decided at the start, because in_n is high.
- In the detector's arming flop, arm_b lies between two off devices while arm is low and ref is high, so leakage sets its level. It is 0.63 V without mismatch and 0.03 to 0.06 V at seeds 18, 28, 43 and 90.

Whether stepping gets through depends on the draws and on vctrl. Seed 65's judged deck failed at 0.2695 V, and at 0.2628 V and 0.2800 V it reached its operating point by source stepping. The step at which the stepping fails was not traced inside the solver.

The singular-matrix warnings at internal nodes of the rail-tied load copies appear during stepping in every deck, including those that run. With the 23 copies taken out of seed 65's judged deck, Newton from 0 V still failed and the operating point came from source stepping, so the copies are not the cause. The design note "Mismatch seed without an operating point" put an earlier stop at seed 14 down to such warnings on the dummy's load, and that deck was not run again here.

## 2. Fix

The bench changed and no circuit did. Every run now holds the 13 nodes of the six latches and arm_b by .ic for its operating point, with the latch outputs low and arm_b high, which is its level after the first low phase of ref. They are released at the first time point. The first sample clock, window clock and ref low phase then set them as in operation, well before the detector is armed in cycle 3.

Every other node takes a node set from the operating point of the same deck without mismatch. The bench solves it once per deck at the nominal vctrl, with vctrl and the held nodes tied to sources, for the nominal start, the pull deck and the judged deck. From those node sets Newton converged at once in every run below. The operating point and first 10 ps of a deck took 0.14 to 0.44 CPU s, against about 5 to 15 s by stepping.

A first version with node sets alone, with the latch outputs set low and arm_b free, sent 7 of 200 seeds back to stepping (18, 28, 43, 45, 55, 90 and 185). Each of them reached an operating point that way. In the four that were read, arm_b had settled 0.57 to 0.60 V below its node set, so arm_b is held as well.

The bench prints stepped_start_runs, the number of runs whose operating point still fell back to stepping.

## 3. Runs

The table gives each run before and after the fix, at ss unless stated otherwise.

| Run | Before | After |
|---|---|---|
| seeds 65, 167, 176 | seed 65's judged run stopped at its first point at 3 and 2 ps | all three ran at 3 ps, none stepped |
| ff, wire = 2, seeds 9, 10 | seed 10's judged run stopped at 3 and 2 ps, the 2 ps log at its first point | both judged runs ran at 3 ps, none stepped |
| operating point and first 10 ps of seeds 1 to 200, pull deck at the nominal vctrl, judged deck at it and ±50 mV | not run | 800 of 800 decks from their node sets, 224 CPU s of ngspice in all |
| 16 seeds (`bench/run.sh line_mc ss mc_seeds=16`) | spacing_3sigma_ps = 8.54 in CI | spacing_3sigma_ps = 8.53 |

The 16-seed run gave 8.529 ps with worst pair 4, against 8.537 ps in CI's run of the same schematic (fresh clone of cd5f53b). Spacing 0 has a mean of 1.15 ps and a sigma of 2.43 ps, and spacing 4 a mean of 0.57 ps and a sigma of 2.65 ps. Every run took the 3 ps step, and the worst vctrl drift over the judged cycles was 0.83 mV (seed 10). The bench took 1,183 CPU s (nominal 41, pull runs 473, judged runs 657, start points 12) against the 1,354 CPU s of the design note "Tap spacing after the divider's clock moved".

The three seeds of make mc200 gave spacing_3sigma_ps = 15.30 ps between them, worst on spacing 0. The first version with node sets alone gave 15.31 ps, and no spacing mean moved by more than 0.003 ps, so the held start leaves the judged edges where they were.

All figures come from the schematic, and the ff runs from the schematic with doubled wire loads.

## 4. Left open

At ff with wire = 2 the nominal run aborts at the 3 ps step with "timestep too small" at a step of about 4e-24 s and runs at 2 ps. It did so at 0.547 ns before the fix and at 2.52 ns with node sets alone. With the fix, seed 10's pull run aborted the same way at 1.90 ns at 3 ps (rerun by hand from its deck) and ran at 2 ps. These aborts come well after a converged start. They are the Newton failure of the design note "DLL decks: time step too small", and they were not mended here.
