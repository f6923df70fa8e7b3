# Tap spacing after the divider's clock moved

## Cause

With the divider's clock buffer on in_p and no buffer on in_n, CI's line_mc at ss gave spacing_3sigma_ps = 18.44 ps over 16 seeds, against 8.60 ps before the move, with a mean of -8.3 ps on spacing 0 (the wrap). The line bench's held run at tt read a span of 160.1 ps with the detector at -0.95 ps, and a worst tap spacing error at lock of 5.18 ps tt, 7.79 ps ss and 4.13 ps ff, against 0.46, 0.98 and 1.09 ps before. In the same CI run the loop bench's static phase error was 3.98 ps tt, 6.67 ps ss and 4.38 ps ff against the limit of 4 (0.98, 1.71 and 0.69 ps by hand with the matching buffer on in_n), and the lane spacing error 2.39, 4.07 and 3.13 ps. One more tap buffer on in_p than on in_n skews the input pair that drives stage 0, which is the likely cause. It has not been traced by a run.

## Fix

Not made. A matching buffer on in_n kept the pair balanced but made the ff transients abort on ck_p (design note "Lock run at ff stops on a time step"). Two ways remain to be run: a balanced pair with the aborts held off by the charge tolerance or the step, or a divider clock taken from its own small receiver on ck_p and ck_n, so that in_p and in_n carry the loads that they carried before.
