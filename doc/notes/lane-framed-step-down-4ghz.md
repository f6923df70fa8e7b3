# Framed step down across a tap loses edges at 4.0 GHz and ss

## Cause

The rotator bench's framed run at 4.0 GHz moves every shifter down by two codes in one update from the reset codes 0, 32, 64 and 96, so every shifter crosses a tap (shifter 0 through the wrap). At ss (bench/rotator_frame.sh through a hand run at 30d39c9, schematic) the transitional loads of shifters 2 and 3 (64 to 63, 96 to 95) and the final loads after them lost five output edges and misplaced two more: extra_edges 7, missing_edges 5, with out2's rise of cycle 5 of the frame and out3's of cycles 5 and 7 gone. The same run at tt lost none (extra_edges 0) but put two intervals 6.4 ps off the quarter-period rule, against 1.0 ps for the half-code rounding, and the 3.2 GHz run that steps up reads at most 1.4 ps at ss.

This is the hazard of the design note "Code loads that land while the next edge's taps rise", at a shorter period. Shifter k loads on out_k+1 rising, a quarter period after its own edge, and its next edge's taps rise one selector and interpolator delay (129 ps at ss) before that edge. At 4.0 GHz that leaves 250 - 62.5 - 129 = 58 ps from the load to the taps' rise, and a step down selects a tap that rises an eighth of a period (31 ps) earlier still, so register, decoder and selector get about 27 ps, which they do not meet at ss.

## Fix

None in this work. The three attempts recorded for the first edge after a load (rotator_first_edge) moved the load instant and the decoder speed, and none served steps in both directions. A mend needs the architecture change named there: alternating selectors, so that each edge's selector is set a whole period ahead, or an interpolator much faster than a quarter period at ss. rotator_glitch stays pending at ss with this run's figure.
