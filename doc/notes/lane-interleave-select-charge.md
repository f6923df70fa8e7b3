# Interleaver select flops that share charge

## Cause

Each select flop of the interleaver has two dynamic masters, one transparent while s_k+1 is low and one while it is high, and each master's output node reached y_k through a pass gate that opened when that master closed. The master's node then floats while it drives y_k, so y_k only takes a share of its charge. Over every lane deck run for the design note "Code loads that land while the next edge's taps rise", y_0 to y_3 swung between about 0.2 and 0.45 V at ss, tt and ff alike, around the threshold of the nor or nand that makes sel_k. The selects still toggled fully at wire = 1, but with doubled wire loads at ss and the code registers clocked on their own outputs, y_0 stayed between 0.19 and 0.35 V and sel_0 between 0.36 and 0.67 V, so out0's multiplexer passed sbar0 and s2 at once, and out0 rose 13 to 19 ps early for four cycles. With the registers on out_k+1, as they are, the same deck toggled.

## Fix

Each pass gate is replaced by a clocked inverter whose input is the master's node, so that the node drives only gates. To keep the polarity of y_k, the masters sample sbar_k at the rising edge and s_k+2 at the falling edge, which keeps each s and its sbar at equal load. lane_interleave grows from 98 to 114 devices. In lane decks for the design note "Code loads that land while the next edge's taps rise", y_k and sel_k then swung rail to rail at ss with both wire loads, at tt and at ff, out_k followed s_k by 21.0 to 21.9 ps at ss, and s_k still fell at least 25 ps after the interleaver sampled it.

Runs of the schematic with the change, by hand (bench/run.sh at 304661a; the lane run had y and sel added to its wrdata line for the run). The before column comes from the lane decks of the cause and from CI's fresh clone of b50eb97.

| Run | Figure | Before | After |
|---|---|---|---|
| lane ss wire=2 | y0, y2 swing from 3 ns on | about 0.2 to 0.45 V | -0.001 to 0.667 V and -0.001 to 0.667 V |
| lane ss wire=2 | sel0, sel2 swing from 3 ns on | not saved | -0.008 to 0.675 V and -0.008 to 0.670 V |
| lane_mc ss, 8 seeds | duty_min_pct, duty_max_pct | 48.27, 51.78 | 48.01, 51.70 |
| lane_mc tt, 8 seeds | duty_min_pct, duty_max_pct | 48.39, 51.72 | 48.32, 51.78 |
| lane_mc ff, 8 seeds | duty_min_pct, duty_max_pct | 48.39, 51.48 | 48.40, 51.77 |
| rotator ss | min_step_ps, inl_ps, extra_edges | 1.74, 1.43, 0 | 1.80, 1.34, 0 |

The duty figures move by up to 0.29 % because a seed's trim dithers between two codes about 1 % apart, and a small shift of the pair sums (pair02 100.12 %, pair13 99.89 % at ss) moves which codes a seed settles on. At ss duty_min_pct keeps 0.007 % of margin to its limit of 48 %, on out1.
