# Framed step down across a tap loses edges at 4.0 GHz and ss

## Cause

The rotator bench's framed run at 4.0 GHz moves every shifter down by two codes in one update from the reset codes 0, 32, 64 and 96, so every shifter crosses a tap (shifter 0 through the wrap). At ss (bench/rotator_frame.sh through a hand run at 30d39c9, schematic) the transitional loads of shifters 2 and 3 (64 to 63, 96 to 95) and the final loads after them lost five output edges and misplaced two more: extra_edges 7, missing_edges 5, with out2's rise of cycle 5 of the frame and out3's of cycles 5 and 7 gone. The same run at tt lost none (extra_edges 0) but put two intervals 6.4 ps off the quarter-period rule, against 1.0 ps for the half-code rounding, and the 3.2 GHz run that steps up reads at most 1.4 ps at ss.

This is the hazard of the design note "Code loads that land while the next edge's taps rise", at a shorter period. Shifter k loads on out_k+1 rising, a quarter period after its own edge, and its next edge's taps rise one selector and interpolator delay (129 ps at ss) before that edge. At 4.0 GHz that leaves 250 - 62.5 - 129 = 58 ps from the load to the taps' rise, and a step down selects a tap that rises an eighth of a period (31 ps) earlier still, so register, decoder and selector get about 27 ps, which they do not meet at ss.

## Fix

None in this work. The three attempts recorded for the first edge after a load (rotator_first_edge) moved the load instant and the decoder speed, and none served steps in both directions. A mend needs the architecture change named there: alternating selectors, so that each edge's selector is set a whole period ahead, or an interpolator much faster than a quarter period at ss. rotator_glitch stays pending at ss with this run's figure.

## Attempt: registers loaded on their own shifter's output

Each code register was clocked on out_k, when its own edge is made, in place of out_k+1, with the present decoders, and shifter 0's transitional code bus was tied to its final bus as in attempt 1 of the design note "Code loads that land while the next edge's taps rise". The framed runs of bench/rotator_frame.sh were run by hand on that lane at d7ab04d (schematic, 305 to 425 CPU s a run). The same runs on the present lane are given beside them, the 4.0 GHz figures from CI's fresh clone of 4096b3d and the 3.2 GHz step down by hand at d7ab04d.

| Corner, frequency, step | Own output: extra, lost | Worst interval error, ps | Present: extra, lost | Worst interval error, ps |
|---|---|---|---|---|
| ss, 4.0 GHz, down | 0, 0 | 7.97 | 7, 5 | not judged |
| ss, 4.0 GHz, up | 0, 0 | 1.13 | not run | not run |
| ss, 3.2 GHz, down | 4, 2 | not judged | 0, 0 | 17.88 |
| ss, 3.2 GHz, up | 0, 0 | 1.36 | 0, 0 | 1.38 |
| ss, 2.5 GHz, down | 0, 0 | 3.83 | not run | not run |
| tt, 4.0 GHz, down | 0, 0 | 4.06 | 0, 0 | 6.39 |
| tt, 3.2 GHz, down | 0, 0 | 1.62 | 0, 0 | 3.96 |
| ff, 4.0 GHz, down | 0, 0 | 1.22 | 0, 0 | 2.08 |

The earlier load serves 4.0 and 2.5 GHz at ss and loses edges at 3.2 GHz, and the present load serves 3.2 GHz, with a step down 17.9 ps off the quarter-period rule at ss, and loses edges at 4.0 GHz. It was not kept.

The reason is that both edges that bound the load are a fixed delay before the shifter's next edge, the selector and interpolator delay (129 ps at ss), while the load instant is a fixed fraction of the period after its last edge plus the register and decoder delay (about 53 ps at ss). The safe span between the old pair's second tap falling and the new first tap rising is a quarter period wide, so it moves across the load instant by more than its own width over 2.5 to 4.0 GHz. At ss the 3.2 and 4.0 GHz inputs both lock in band 0, so the band cannot choose between the two loads either, and near the frequency where the two loads trade places neither has margin. A register clock taken from the taps, a fixed number of eighths after the shifter's first tap, or selectors that alternate between even and odd taps would follow the period, and both are changes of the lane's architecture. rotator_glitch stays pending with the figure of the present lane.
