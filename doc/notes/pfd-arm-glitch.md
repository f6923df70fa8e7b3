# Glitch on armed_n at each ref edge

## Cause

In the TSPC arming flop, the last stage's pull-down stack was stronger than the second stage. At each ref edge with arm low, armed_n started to fall before the second stage had discharged, and dipped below vdd/2 for about 2 ps. A deeper dip would release the detector cells for a moment every cycle while the loop is meant to be idle.

## Fix

The second stage was given 2 fins and the last stage's pull-down 1 fin, so the second stage always settles first. No dip below vdd/2 remains at tt. The clock-to-output delay of arming grew to about 29 ps, which is harmless because arming only needs to finish before the next fb edge.
