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
2. The rising delay is 4 to 6 ps longer than the falling one. A skew that differs from half of that difference dies out only slowly along the line, by about half a stage. It alternates from stage to stage, so any skew of stage 0 (which is driven by the input buffer, with its own edges and bias) turns into an alternating error of the spacings.
3. The dummy's outputs carried only their wire, so the dummy switched faster than a line stage and slowed stage 4 by 1 to 2.5 ps through its switches' gate-drain capacitance.

## 2. Fix

Stage 0 and the dummy now run from a second replica (Xreplica0), so the shared bias of stages 1 to 4 sees four evenly spaced edges a half period. The dummy outputs carry about the gate load of a stage output. The pmos starving device has 80 fins instead of 72, which brings the rising and falling delays within about 1 ps of each other at tt and takes the skew of every stage to under 1 ps.

The dummy load was first made of four gates tied to the rails (14 transistors added, 215 in dll_line). One mismatch seed then failed its operating point (design note "Mismatch seed without an operating point"), so the load is now four tap buffers on each dummy output (243 transistors in dll_line).

The held deck (tt, band 1) gave the following for each step. Each variant was held at 0.43 to 0.47 of vdd, near its own lock point except for the last row, so the delays compare within a row better than across rows. The line bench figures below are the judged ones.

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

The line bench gives the spacings below at the vctrl where line_fb and line_ref rise together, without mismatch. Before the fix the worst errors were 3.3 ps at tt, 2.5 ps at ss and 3.4 ps at ff. Attempt 1 is the level with the rail-tied dummy load, attempt 2 the level with tap buffers as the dummy load, and attempt 3 adds keepers of two fins at 40 nm to attempt 2 (tt only).

| Attempt | Corner | Lock band | Spacings 0 to 3 (tap 0 to 1 first), ps | Worst error, ps | Line power, mW | CPU, s |
|---|---|---|---|---|---|---|
| 1 | tt | 1 | 38.52, 38.98, 39.12, 39.64 | 0.58 | 1.63 | 325 |
| 1 | ss | 0 | 39.32, 38.03, 39.24, 39.68 | 1.11 | 1.32 | 402 |
| 1 | ff | 3 | 38.02, 39.37, 39.16, 39.71 | 1.04 | 2.23 | 304 |
| 2 | tt | 1 | 38.60, 39.13, 39.16, 39.37 | 0.46 | 1.82 | 332 |
| 2 | ss | 0 | 39.66, 38.13, 39.56, 38.91 | 1.00 | 1.50 | 467 |
| 2 | ff | 3 | 38.08, 39.48, 39.14, 39.55 | 0.98 | 2.50 | 384 |
| 3 | tt | 1 | 38.06, 39.25, 39.19, 39.76 | 1.00 | 1.65 | 291 |

Line power is the line bench's supply current at lock, which takes in the line and its buffers. The bench's selector devices sit on their own supply. The eight buffers of the dummy load cost about 0.2 mW at tt.

Band coverage inside the lock window is kept at every corner, as the table for attempt 2 shows.

| Corner | Band 0 fast end, ps | Band 3 slow end, ps | Tuning | Lowest overlap, % |
|---|---|---|---|---|
| tt | 80.7 | 309.1 | 1.80 to 1.83 | 54.6 |
| ss | 104.9 | 428.7 | 1.66 to 1.70 | 30.5 |
| ff | 66.2 | 210.1 | 1.85 to 1.87 | 71.8 |

The keepers of attempt 3 (twice the fins, so the bench gives them 0.71 of the threshold sigma) made the line about 4 % slower and doubled the worst systematic error at tt, so they were not adopted.

## 4. Spread

The line_mc bench was run at ss with 16 seeds on both attempts (`bench/run.sh line_mc ss mc_seeds=16 mc_jobs=2`). On attempt 1 seed 14 failed its operating point and the bench ended without a figure, so the same spread computation (kpmeas spread) was run by hand over the other 15 seeds' tap figures. Attempt 2 ran all 16 seeds, with a worst vctrl drift of 0.43 mV over the judged cycles and every judged run at the 3 ps step.

| Attempt | Seeds | spacing_3sigma_ps | Worst pair | CPU, s (nominal, pull, judged) |
|---|---|---|---|---|
| before stage 0 | 4 | 26.14 | 7 | 475 |
| 1 | 15 | 8.60 | 4 | 68, 651, 804 |
| 2 | 16 | 8.60 | 4 | 56, 742, 1065 |

The table gives the mean and sigma of each spacing error for attempt 2.

| Spacing | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Mean, ps | 1.24 | −1.42 | 0.70 | −0.05 | 0.61 | −1.60 | 0.38 | 0.18 |
| Sigma, ps | 2.35 | 1.86 | 1.98 | 0.82 | 2.67 | 1.91 | 2.05 | 1.40 |

The limit is 4 ps, so the row is still missed by more than a factor of two, and the random part is now nearly all of it. Two patterns make up the spread:

1. Both wraps move together, with a sigma of 2.36 ps over the 16 seeds, while the other six spacings take up the difference. This is what a static phase error of the detector and pump does, as in the design note "Tap spacing at the slow corner".
2. The errors of spacings 1 and 5 correlate at 0.86, and those of 2 and 6 at 0.83. Both halves of a stage share one pair of starving devices, so this spread comes from the delay of stages 2 and 3 themselves and not from the tap buffers. With the common wrap shift removed, spacings 1, 2, 5 and 6 keep a sigma of 1.6 to 1.9 ps.

The difference between the two wraps, which a skew between the two chains would cause, has a sigma of only 0.86 ps.

The same bench was run on attempt 2 with mismatch on one group of devices at a time (four seeds each, the nominal vctrl of the 16-seed run given, about 460 CPU seconds each). Four seeds rank the groups but are good only to about ±40 %.

| Mismatch on | Wrap sigma, 0 and 4, ps | Largest other sigma, ps | spacing_3sigma_ps |
|---|---|---|---|
| detector, pump, bias, ref and fb buffers | 1.90, 1.97 | 0.89 (spacing 2) | 7.51 |
| line stages and both replicas | 1.74, 2.16 | 1.62 (spacing 5) | 7.82 |

The two groups set about the same share of the wrap spread, so neither change alone can meet the limit.

Note that the bench draws threshold mismatch with a sigma of 15 mV over the square root of the fin count, whatever the channel length. Longer devices therefore gain nothing in this bench, and a sizing for sigma has to add fins.

## 5. Status

The mechanism of the systematic error is found and removed at its cause. The worst spacing error without mismatch is now 0.46 ps at tt, inside the 0.5 ps of the budget, and 1.00 ps at ss and 0.98 ps at ff. What remains at ss is the corner dependence of the rise and fall balance. The 80-fin pmos starving device balances the two delays at tt, while at ss the rising delay runs about 2 ps shorter than the falling one (held deck, band 0), and stage 0's skew then no longer matches that of stages 1 to 4. The ff remainder was not split into stage delays.

The row tap_spacing stays open after three recorded attempts, with its best figure at 8.60 ps over 16 seeds at ss (attempt 2). Its limit of 4 ps needs a 3 sigma of about 3 ps on the worst spacing, and the wraps now carry a sigma of 2.35 to 2.67 ps. The sizing for sigma_wrap was not done. The keepers were the only group resized, and they were dropped for the systematic error they added. Two changes are left for the next step, and they carry about equal shares:

1. The static phase error's spread from the detector, the pump and their buffers, which moves both wraps together.
2. The delay spread of each line stage, which needs more fins on the starving devices. More fins at the same length also add drain capacitance on vp and vn, which speeds up the line and narrows its tuning, so the replica ratio and the band coverage have to be reworked with them.

The loop bench was run on attempt 2 at tt and ss, with the figures given in the table. Before the pump's match fix its lock run gave static errors of 1.0 ps at tt and 2.0 ps at ss. Power is the hold run's figure for the DLL and one lane, against the 3 mW allowed at tt.

| Corner | Static error, lock run, ps | Static error, hold run, ps | Power, mW | CPU, lock, probe and hold runs, s |
|---|---|---|---|---|
| tt | 0.74 | 0.75 | 2.34 | 527, 124, 341 |
| ss | 1.74 | 1.76 | 1.94 | 496, 100, 300 |

The dll level now has 513 transistors (243 in dll_line), against 471 before, and the judged line_mc deck has 562.
