# Tap spacing at the slow corner

The tap spacing row misses its limit at ss more than sixfold. Four seeds of the line_mc bench gave spacing_3sigma_ps = 26.14 ps against the specification's 4 ps, on the dll level without stage 0 (design note "Tap spacing over four seeds at the slow corner").

## Cause

Most of the figure is systematic. Without mismatch, spacings 3 and 7 (the delay of stage 4) are 15 ps long and spacings 0, 2, 4 and 6 are 7 to 9 ps short, because stage 4 alone carries the detector and sampler loads and stage 1 alone is driven by the input buffer.

The random part was split by rerunning the same four seeds with mismatch on one group of devices at a time (SIGNOFF_MC_ONLY). A device keeps its own draw in every run, since the draw depends only on the seed and the device's path. The table gives the sigma of each spacing.

| Mismatch on | 0 (ps) | 1 (ps) | 2 (ps) | 3 (ps) | 4 (ps) | 5 (ps) | 6 (ps) | 7 (ps) | spacing_3sigma_ps |
|---|---|---|---|---|---|---|---|---|---|
| every transistor | 3.47 | 0.64 | 2.45 | 2.28 | 4.32 | 1.05 | 2.14 | 3.55 | 26.14 |
| line stages | 1.48 | 0.50 | 1.88 | 1.32 | 0.87 | 0.78 | 1.78 | 1.76 | 21.25 |
| everything but the line stages | 2.46 | 0.79 | 1.21 | 1.90 | 3.83 | 0.79 | 0.58 | 2.27 | 21.59 |
| input buffer and tap buffers | 1.17 | 0.55 | 0.60 | 1.00 | 1.05 | 0.60 | 0.93 | 0.78 | 17.69 |
| detector buffers, detector, pump, replica, bias | 2.90 | 0.34 | 0.79 | 1.81 | 2.93 | 0.34 | 0.79 | 1.82 | 20.61 |

The detector and pump group sets the largest share. In each of its seeds the two wraps move together by 3 to 4 ps and the other six spacings take up the difference, which is what a shift of the static phase error does. Stage 4 takes more of that shift than stages 1 to 3 because its delay is the longest. The same group also moves the locked vctrl by −50 to +37 mV, through the replica and bias. The line stages and the buffers each add about 1 to 2 ps of sigma.

Sigma from four seeds is only good to about ±40 %, so the table ranks the groups but does not size them.

## Status

Nothing was changed in the design. The systematic part needs stage 0 and equal stage loads, and the random part needs the static error of the detector and pump held near 1 ps, with the stages and buffers sized for a sigma of the wraps of 0.8 ps (kinphase architecture, section 4). The row stays open until a 16-seed run of the revised dll level meets it.
