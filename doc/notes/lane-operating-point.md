# No operating point for the whole lane

## Cause

The lane holds 28 code latches, eight dynamic select latches and the divider, each with two stable states. With every supply at its full value from the start, ngspice's DC solution failed through gmin and source stepping and then aborted the transient with "timestep too small", after about 270 s. A lone shifter and the interleaver with its shifters' selectors and interpolators each solve. The whole lane still had no solution after 400 s with the divider removed, with `.nodeset` on the 28 code latches, or with `rshunt`.

## Fix

The lane bench skips the operating point (`uic`) and ramps the supply, the code levels and every from zero over 50 ps, as at power-up. Each latch then settles to one of its states. A code register that powers up with any value still decodes to one tap and a valid weight code, so the shifters run and the first out edges load the intended codes. The interleaver is held in reset for the first four cycles. Any deck that includes the lane needs the same start.
