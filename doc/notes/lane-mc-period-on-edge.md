# lane_mc periods that began on an edge

## Cause

The first run of make lane-mc200 (200 seeds at ss, at 304661a with the interleaver's clocked-inverter select flops) stopped on six seeds (15, 36, 64, 94, 138 and 170), each in run 0 or run 1, because kpmeas found two rises of out1 (out3 for seed 36) in the judged period. Each run restarts at a multiple of the period, and the judged period ran from T to 2T. At ss out1 rises about 1 ps after T in every run (seed 15: 313.4 ps), so a seed whose restart transient shortened out1's next period by a picosecond put its following rise just before 2T as well (seed 15: 624.9 ps). The edges were clean. The period had been placed on an output edge.

## Fix

The judged period of every seed run now starts midway between two output edges in the run's second half period, from the last out0 rise of the nominal run (186.7 ps at ss), and the bench prints it as judged_from_ps. The filter starts for the next run keep their window, which must end at the restart instant.
