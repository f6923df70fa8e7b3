# Interleaver select flops that share charge

## Cause

Each select flop of the interleaver has two dynamic masters, one transparent while s_k+1 is low and one while it is high, and each master's output node reached y_k through a pass gate that opened when that master closed. The master's node then floats while it drives y_k, so y_k only takes a share of its charge. Over every lane deck run for the design note "Code loads that land while the next edge's taps rise", y_0 to y_3 swung between about 0.2 and 0.45 V at ss, tt and ff alike, around the threshold of the nor or nand that makes sel_k. The selects still toggled fully at wire = 1, but with doubled wire loads at ss and the code registers clocked on their own outputs, y_0 stayed between 0.19 and 0.35 V and sel_0 between 0.36 and 0.67 V, so out0's multiplexer passed sbar0 and s2 at once, and out0 rose 13 to 19 ps early for four cycles. With the registers on out_k+1, as they are, the same deck toggled.

## Fix

Not made yet, because lane_mc's duty figures rest on this circuit and lane_mc was not run with it. The fix that was tried replaces each pass gate by a clocked inverter whose input is the master's node, so that the node drives only gates. To keep the polarity of y_k, the masters sample sbar_k at the rising edge and s_k+2 at the falling edge, which keeps each s and its sbar at equal load. It adds 16 devices (lane_interleave 98 to 114). In the same lane decks y_k and sel_k then swung rail to rail at ss with both wire loads, at tt and at ff, out_k followed s_k by 21.0 to 21.9 ps at ss, and s_k still fell at least 25 ps after the interleaver sampled it.
