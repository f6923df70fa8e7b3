# Interpolator table read early at the selector change

The interpolator deck of the characterisation was first run at tt with each code held for one cycle, which halves its CPU (80 s against 160 s). Codes 0 to 15 agreed with a run holding each code for two cycles within 0.08 ps, but code 16 read 0.71 ps early (38.36 ps against 39.07 ps), and the INL fell from 0.67 to 0.55 ps.

## Cause

Code 16 is the first code on which both selectors change their tap (A from tap 0 to tap 1, B from tap 1 to tap 2). A change of weights alone settles before the next edge, but the change of selection does not.

## Fix

Code 16 is held for two cycles and its second edge is measured, while codes 0 to 15 are held for one (kpmeas interp, option --last-hold).
