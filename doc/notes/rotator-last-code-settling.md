# Late first edge after a code-bit-5 load

## Cause

The first ss sweep (one run, every shifter stepping one code a cycle over 32 codes) gave inl_ps 14.0 and offsets of 6.6, 10.8, 8.4 and 9.4 ps at the joins (codes 32, 64, 96 and 0), which sum to 35 ps over one turn. The joins are where one shifter's last code meets the next shifter's first. A four-part run at ss showed the cause. The table gives out0's edge for the last codes of each part, first after the load and then one cycle later at the same code, both from the input clock edge.

| Last code | First edge, ps | Next edge, ps | First less next, ps |
|---|---|---|---|
| 8 | 265.27 | 265.62 | -0.35 |
| 16 | 284.58 | 285.73 | -1.15 |
| 24 | 304.66 | 305.05 | -0.39 |
| 32 | 331.16 | 323.81 | 7.35 |

Outputs 1 to 3 read 9.6, 10.7 and 10.5 ps at codes 64, 96 and 0. The shifter's own output s0 is late by the same amount, so the delay comes before the interleaver, and the taps are steady to 0.1 ps over those cycles. Each of these loads changes code bit 5, the middle level of the tap decoder. A lone shifter on bench taps (bench/interp.sh's deck stepped from code 24 to 40 at ss, at 1 ps and at 3 ps maximum step) showed no late edge at code 32, so the cause lies in the lane's own surroundings. It is traced in the design note "Code loads that land while the next edge's taps rise".

With the starting code measured settled and the last one first after its load, every join took the whole lateness, which is why the closure was large.

## Fix

The bench holds the last code of each segment for a second cycle and measures that edge, so the code curve is joined on settled edges. kpmeas prints the first edge's lateness as last_code_settling_ps. The late first edge itself is a timing error on the lane output whenever the code crosses a multiple of 32 while rotating, and it stays open as a design item.
