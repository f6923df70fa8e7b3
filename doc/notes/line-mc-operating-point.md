# Mismatch seed without an operating point

The first 16-seed line_mc run at ss on the dll level with a second replica for stage 0 and the dummy stopped at seed 14. The judged run's transient operating point, started with vctrl held at 0.2481 V by .ic, failed in gmin and source stepping and ended with "timestep too small" at the first time point, at both the 3 ps and the 2 ps step. The other 15 seeds ran to the end.

## Cause

The dummy's outputs were loaded by four gates with their drain, source and bulk tied to a rail (120 and 132 fins). ngspice reports singular-matrix warnings for the internal drain and thermal nodes of such devices during the operating point, and the sampler copies on the line outputs show the same warnings. With the four extra devices the solution at seed 14 no longer converged. The same deck converged with vctrl at 0.2638 V, and it converged at 0.2481 V once the four devices were taken out. The warnings, not a circuit fault, are therefore the likely cause, but the solver's path was not traced further.

## Fix

Each dummy output now drives four tap buffers, which give 128 nmos and 128 pmos fins of gate load against the 120 and 132 of a line stage output, with no device tied to a rail on both sides. Seed 14's judged deck, rebuilt from the same seed with this level, reaches its operating point at 0.2481 V. The change adds 32 transistors and eight small wire loads to dll_line (243 transistors in all).
