# Hold run started from an operating point

## Cause

The hold run starts the whole deck (2,769 transistors) from the lock run's node voltages with uic, so the models' internal nodes start at zero, the line's first edges come late for about five cycles, and a probe run of 5.5 cycles (91 to 105 CPU s at tt) measures the shift of vctrl that this causes before the hold run proper. An operating point solved with the lock run's nodes held would give consistent internal nodes and make the probe unneeded, so it was tried twice on the tt hold deck of the loop bench.

With the 286 node voltages as .ic lines and no uic, the operating point was still in true gmin stepping after 5 minutes of CPU and was stopped. ngspice clears the matrix row of every .ic node on each Newton iteration (design note "lane_mc runs spending most of their CPU on the restart"). With the same nodes held by pin sources that let go at the first time step, and noopiter, dynamic and true gmin stepping, source stepping and the transient operating point all failed after 168 CPU s ("Timestep too small; initial timepoint: trouble with node tap1"). Lane 0 is not in the lock run, so its nodes, the interleaver's flops among them, are free in that solution.

## Fix

None. The hold run keeps its uic start and the probe run.
