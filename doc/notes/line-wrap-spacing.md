# Delay line: wrap spacing and its spread

## 1. Cause

The line bench's held 3.2 GHz deck was rerun on its own (tt, band 1, vctrl held, 4.5 ns at a 1 ps step) with the crossing of every stage output written out, so that each stage's two delays could be read separately. Each tap spacing is the rising delay of its stage plus the skew left by the stage before it (the complement output's fall less the true output's rise). The wrap spacings take stage 1's rising delay and stage 0's skew.

The table gives the delays of the dll level as it stood, at 1.2 ps of detector error.

| Stage | Rising output, ps | Falling output, ps | Skew, ps |
|---|---|---|---|
| 0 | | | −2.55 |
| 1 | 38.19 | 34.05 | −1.59 |
| 2 | 41.54 | 37.56 | −2.39 |
| 3 | 43.67 | 38.24 | −3.04 |
| 4 | 42.54 | 36.19 | −3.31 |

Three things set the error:

1. Stage 1 is about 3.5 ps faster than stages 2 to 4 on both edges. With a replica of its own for every stage, stages 1 to 3 agreed within 0.7 ps, so the cause is the shared bias. At every half-period boundary stage 4, stage 0 and the dummy switch together, and their kicks on vbn and vbp fall on stage 1's edge.
2. The rising delay is 4 to 6 ps longer than the falling one. A skew that differs from half of that difference does not die out along the line. It alternates from stage to stage, so any skew of stage 0 (which is driven by the input buffer, with its own edges and bias) turns into an alternating error of the spacings.
3. The dummy's outputs carried only their wire, so the dummy switched faster than a line stage and slowed stage 4 by 1 to 2.5 ps through its switches' gate-drain capacitance.

## 2. Fix

Stage 0 and the dummy now run from a second replica (Xreplica0), so the shared bias of stages 1 to 4 sees four evenly spaced edges a half period. The dummy outputs carry about the gate load of a stage output. The pmos starving device has 80 fins instead of 72, which brings the rising and falling delays within about 1 ps of each other at tt and takes the skew of every stage to under 1 ps.

The dummy load was first made of four gates tied to the rails (14 transistors added, 215 in dll_line). One mismatch seed then failed its operating point (design note "Mismatch seed without an operating point"), so the load is now four tap buffers on each dummy output (243 transistors in dll_line).

The held deck (tt, band 1) gave the following for each step. Spacing errors are read at the line's own detector error, so the wrap figures here are only a guide and the line bench figures below are the judged ones.

| Variant | Stage rising delays 1 to 4, ps | Stage 0 skew, ps | CPU, s |
|---|---|---|---|
| as it stood | 38.19, 41.54, 43.67, 42.54 | −2.55 | 20 |
| second replica for stage 0 and the dummy | 41.40, 42.25, 42.97, 44.45 | −3.66 | 21 |
| and loaded dummy outputs | 41.70, 42.40, 42.81, 43.23 | −4.44 | 28 |
| and pmos starving device at 80 fins | 38.78, 39.83, 40.00, 40.47 | −0.44 | 27 |
| and tap buffers as the dummy load | 38.84, 39.93, 39.99, 40.12 | −0.39 | 35 |
| a replica for every stage (diagnostic only) | 48.24, 48.20, 47.54, 50.79 | −3.24 | 26 |
| 80 fins on the shared bias, no second replica | 36.76, 40.26, 42.31, 41.00 | +1.26 | 25 |
| keepers at two fins, minimum length | 45.26, 45.73, 47.22, 46.72 | −5.22 | 29 |
| starving devices and replica diodes at twice the fins and length | 31.44, 33.56, 32.16, 31.39 | +2.67 | 25 |

A replica for every stage is not a design option, because the replica's own mismatch would then go into each stage's delay on its own. Stronger keepers held the chains together but slowed the line by about 8 %, which band 0 at ss cannot spare. Longer starving devices at the same current density made the line about 15 % faster at the same vctrl (the larger drain capacitance of vp and vn feeds the edge), turned the rise and fall balance over and had not settled the bias after 2.5 ns, so they were not pursued.

## 3. Figures

The line bench gives the spacings below at the vctrl where line_fb and line_ref rise together, without mismatch. Before the fix the worst errors were 3.3 ps at tt, 2.5 ps at ss and 3.4 ps at ff.

| Corner | Lock band | Spacings 0 to 3 (tap 0 to 1 first), ps | Worst error, ps | Line power, mW | CPU, s |
|---|---|---|---|---|---|
| tt | 1 | 38.52, 38.98, 39.12, 39.64 | 0.58 | 1.63 | 324 |
| ss | 0 | 39.32, 38.03, 39.24, 39.68 | 1.11 | 1.32 | 402 |
| ff | 3 | 38.02, 39.37, 39.16, 39.71 | 1.04 | 2.23 | 304 |

Band coverage inside the lock window is kept at every corner, as the table shows.

| Corner | Band 0 fast end, ps | Band 3 slow end, ps | Tuning | Lowest overlap, % |
|---|---|---|---|---|
| tt | 80.9 | 309.4 | 1.80 to 1.83 | 54.8 |
| ss | 105.0 | 429.1 | 1.67 to 1.70 | 31.3 |
| ff | 66.4 | 210.3 | 1.85 to 1.88 | 71.9 |

## 4. Spread

The line_mc bench was run at ss with 16 seeds (`bench/run.sh line_mc ss mc_seeds=16 mc_jobs=2`) on the level with the rail-tied dummy load. Seed 14 failed its operating point, so the bench itself ended without a figure. The same spread computation (kpmeas spread) over the other 15 seeds' tap figures gives the table below. The run took 1523 CPU seconds (68 nominal, 651 in the pull runs and 804 in the judged runs).

| Spacing | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Mean, ps | 0.92 | −1.48 | 0.42 | 0.61 | 0.31 | −1.66 | 0.19 | 0.73 |
| Sigma, ps | 2.40 | 1.86 | 1.97 | 0.67 | 2.76 | 1.93 | 2.01 | 1.02 |

spacing_3sigma_ps is 8.60 ps (spacing 4) against the specification's 4 ps, down from 26.14 ps over four seeds before stage 0 and the equal loads. Two patterns make up the spread:

1. Both wraps move together, by a sigma of 2.44 ps over the 15 seeds, while the other six spacings take up the difference. This is a static phase error of the detector and pump, as in the design note "Tap spacing at the slow corner".
2. Spacings 1 and 2 (and 5 and 6) move in opposite directions by the same amount in both halves, with a sigma of 1.6 to 1.8 ps once the common wrap shift is removed. This is what a rise and fall imbalance of stage 2 alone does, because both halves of a stage share one pair of starving devices.

The difference between the two wraps, which a skew between the two chains would cause, has a sigma of only 0.86 ps.

Note that the bench draws threshold mismatch with a sigma of 15 mV over the square root of the fin count, whatever the channel length. Longer devices therefore gain nothing in this bench, and a sizing for sigma has to add fins.

## 5. Status

@@
