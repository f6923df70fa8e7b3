# Duty trim in half codes

## Cause

With a trim of one code, lane_mc at ss gave duty_min_pct 47.93 over CI's 8 seeds against 48 (CI's fresh clone of 4096b3d, schematic), and 48.42 over 200 seeds (design note "Lane duty over 200 seeds"). A binary comparator leaves every trimmed pair dithering between two codes that lie either side of equal duty, and both codes are judged, so each output's duty is spread evenly over one code step. One code is 0.78 % of the period at 3.2 GHz, 0.8 % as measured, which alone gives a sigma of 0.8/√3 = 0.46 %, most of the 0.525 % that the 200 seeds read on out1. The window of the architecture's section on rotator and duty allows 0.39 % of quantisation, which holds only for a trim that settles on the nearer code.

## Fix

Each shifter has a half-code delay. A 2-fin n-channel device hangs on the interpolator's split node sq, gate on sq and source and drain on trimb. While trimb is low its channel forms over most of the sq swing and delays s and sbar alike, since both come from sq. Bit 7 of the code register drives trimb through an inverter, so the half code is loaded with the code and never moves while the edge is in use. The lane controller's trims count half codes, with the code in trim >>> 1 and bit 7 in trim[0], and the step limit applies to the code's carry alone.

The table gives the delay of the device, switched, on a lone shifter at code 8 (hand deck of lane_shifter with bench taps, s and sbar loaded as in the lane).

| Corner | Per fin, ps | 2 fins, ps | Share of a code at 3.2 GHz |
|---|---|---|---|
| tt | 0.55 | 1.11 | 0.46 |
| ss | 0.58 | 1.16 | 0.48 |
| ff | 0.55 | 1.10 | 0.45 |

s and sbar moved by the same amount within 0.1 ps, so the pair sums are unchanged. With trimb high the device adds 0.86 ps to every shifter at tt, the same on all four. bench/interp.sh at tt reads inl_ps 0.742 against 0.723 before.

## Result

lane_mc, with every seed trimmed in half codes by the controller's rule (bench/run.sh lane_mc at the fine-trim change, schematic, 8 seeds):

| Corner | duty_min_pct | duty_max_pct | Before |
|---|---|---|---|
| tt | 48.86 | 51.07 | 48.32 to 51.78 |
| ss | 48.45 | 51.18 | 47.93 to 51.78 |
| ff | 49.00 | 51.05 | 48.33 to 51.77 |

Most dither steps move a pair's outputs by 0.37 to 0.42 %. Where the dither crosses a tap boundary (shifter 2 between codes 63 and 64, shifter 3 between 95 and 96) the step is 0.54 of a code plus the boundary's mismatch, 0.70 to 1.07 % at ss, and that seed's lower output sets duty_min_pct there. The walk now takes twice as many runs, and the seed runs at ss took 915 CPU s against 520.

lane_codereg went from 207 to 215 devices and lane_interp from 116 to 117. The LANE_CODE register still reports the seven code bits of each shifter and not the half code.
