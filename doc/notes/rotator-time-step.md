# Rotator runs stopped on a time step

## Cause

The rotator's DLL pre-run at ff, at a 3 ps maximum step, stopped at 20 ps with "Timestep too small ... trouble with node vdd", on the input clock's first edge after the DC solution. The same deck at a 2 ps step ran through all 22 cycles (6,113 time points, 124 CPU s).

The first part of the sweep at tt then stopped at 6.27 ns, in cycle 20, with "Timestep too small ... trouble with node ck_p", after 479 CPU s and 4,383 time points. The same part at ss, the second part at tt and both earlier tt parts of the same deck ran through at 3 ps. The dll level has stopped at random edges before (design note "Lock run at ff stops on a time step").

## Fix

The bench repeats any run that stops this way at a 2 ps maximum step, as line_mc does, and prints the step that each run used. The tt part ran through at 2 ps (5,807 time points, 603 CPU s). The stopped attempt's CPU adds to the bench's time, so the bench now keeps its log and prints its CPU seconds as well.

A lone shifter on bench taps (bench/interp.sh's deck, codes 24 to 40 at ss) gave code delays within 0.05 ps of each other at a 1 ps and a 3 ps maximum step, so the 3 ps step is kept for the sweep.
