# Duty path deck without an operating point

The lane_mc deck holds four shifters without their code registers, the interleaver, the tap buffers with the trunk, the frame divider and both duty comparators. Its first version (1,026 transistors, no divider or comparators yet) was started at tt from a DC solution with every tap source at the level that it has at that instant of a steady run. The operating point failed in gmin and source stepping, and the transient stopped at its first point with "timestep too small", naming xbuf0.mid, after 43 CPU seconds.

## Cause

The deck keeps most of the latches that stop the whole lane's operating point (design note "No operating point for the whole lane"): the interleaver's dynamic select latches and output keepers, and the interpolators' cross-coupled splits. The failing node was not traced further.

## Fix

Each corner starts once from power-up, as the lane bench does (supply and static levels ramped from zero over 50 ps, `uic`), in a nominal run of eight periods without mismatch. Every later run starts from the node voltages at the end of the run before it, and a seed's first run from those of the nominal run. The table gives the nominal duty of out2 for each period after power-up, at a 3 ps step.

| Period | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|
| out2 duty (%) | 50.807 | 50.232 | 50.189 | 50.176 | 50.170 |

The first restart used `uic` with an .ic line for every node of the end state. Its duties moved from those at the end of the long run by up to 0.10 % (out0 50.099 % against 50.005 %) and had not returned after two periods. ngspice refuses .ic on the OSDI devices' internal nodes ("IC on non-existent node" for every `#di` and `#t` node), so those started at zero and every device took a kick at the first step. Without `uic`, ngspice solves the operating point with the listed nodes held and then releases them, which sets the internal nodes. The restarted duties then came within 0.01 % of the long run's.

After a code change (shifter 2 from 64 to 63, shifter 3 from 96 to 97), a period that holds the first edge of a changed shifter is off by up to 0.09 %, and from the second period on every duty is within 0.001 % of its value four periods later. A run is therefore two periods long and only its second period is judged.

## Time step

The same code change was run from the same state at four maximum steps. The table gives the second period's duties and the run's CPU (tt, 1,026 transistors).

| Maximum step | Time points | CPU s | out0 (%) | out1 (%) | out2 (%) | out3 (%) |
|---|---|---|---|---|---|---|
| 1 ps | 726 | 18.0 | 49.086 | 50.678 | 51.096 | 49.477 |
| 2 ps | 409 | 16.7 | 49.090 | 50.672 | 51.084 | 49.473 |
| 3 ps | 312 | 12.8 | 49.117 | 50.675 | 51.052 | 49.468 |
| 4 ps | 278 | 11.5 | 49.124 | 50.684 | 51.032 | 49.449 |

Against 1 ps, 2 ps moves every duty by 0.012 % (0.04 ps) or less and 3 ps by up to 0.044 % (0.14 ps), so the runs take 2 ps and are repeated at 1 ps if one stops.
