# Tap spacing after the divider's clock moved

## Cause

With the divider's clock buffer on in_p and no buffer on in_n, CI's line_mc at ss gave spacing_3sigma_ps = 18.44 ps over 16 seeds, against 8.60 ps before the move, with a mean of -8.3 ps on spacing 0 (the wrap). The line bench's held run at tt read a span of 160.1 ps with the detector at -0.95 ps, and a worst tap spacing error at lock of 5.18 ps tt, 7.79 ps ss and 4.13 ps ff, against 0.46, 0.98 and 1.09 ps before. In the same CI run the loop bench's static phase error was 3.98 ps tt, 6.67 ps ss and 4.38 ps ff against the limit of 4 (0.98, 1.71 and 0.69 ps by hand with the matching buffer on in_n), and the lane spacing error 2.39, 4.07 and 3.13 ps. One more tap buffer on in_p than on in_n skews the input pair that drives stage 0, which is the likely cause. It has not been traced by a run.

## Fix

The divider now takes its clock from its own small receiver (dll_clkrx) on the macro's input pins ck_p and ck_n, with the same gate load on both, so in_p and in_n carry stage 0 alone, as before the first move. Hand runs of bench/run.sh on that netlist (schematic, no mismatch):

| Run | tt | ss | ff |
|---|---|---|---|
| line, worst tap spacing error at lock, ps | 0.46 | 0.98 | 1.09 |
| line, detector error at lock, ps | -0.27 | -0.17 | 0.24 |
| loop, static phase error, ps | 0.89 | 1.74 | 0.64 |
| loop, lane spacing error, ps | 0.21 | 0.63 | 0.79 |
| line_mc at ss, spacing_3sigma_ps over 16 seeds | | 8.54 | |

The line bench's band runs at ff and the loop's lock run at ff ran without an abort. The line bench took 278, 284 and 295 CPU s, line_mc 1,354 CPU s, and the loop 1,444, 1,329 and 1,496 CPU s in all. CI's fresh clone of the same netlist gave the same figures. The tap spacing over mismatch is back at its level before the move (8.60 ps) and still misses the limit of 4 ps; that is the pending row tap_spacing, whose attempts are in the design note "Delay line: wrap spacing and its spread".
