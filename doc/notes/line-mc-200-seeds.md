# Tap spacing over 200 seeds

## Run

`make mc200` ran line_mc at ss with 200 seeds, four at once, on the schematic as it stood before the divider's clock buffer moved ahead of stage 0 (that move leaves every stage load as it was). It took 21,866 CPU s (364 CPU-minutes) for the nominal, pull and judged runs, and stopped with a failure, as it must when a seed cannot run.

Three seeds failed. Seeds 65 and 167 failed in their pull run and seed 176 in its judged run, each at its first time point with "Transient op failed, timestep too small" at the input buffer's middle node (xinbuf.mid_p), both at the 3 ps step and again at 2 ps. Their threshold draws put the input buffer's uic start on an operating point that ngspice cannot leave.

## Figures

kpmeas spread over the 197 seeds that ran gives spacing_3sigma_ps = 9.86 ps, worst on spacing 0 (the wrap from tap 7 to tap 0), against 8.60 ps over the 16 seeds of the sign-off run. The means and sigmas are below, in ps.

| Spacing | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| mean | 1.79 | -1.27 | 0.39 | -0.53 | 1.29 | -1.46 | 0.37 | -0.55 |
| sigma | 2.69 | 1.83 | 1.70 | 1.63 | 2.68 | 1.98 | 1.72 | 1.56 |

The two spacings that span half a period boundary (0 and 4) carry the largest sigma, as the design note "Delay line: wrap spacing and its spread" found on 16 seeds. The row stays open with these figures.

## Fix

None to the line in this run. The three seeds show that a uic start of the input buffer can stall under mismatch. The line_mc decks start every seed from a DC solution with vctrl held by .ic, so a start that steps the input clock's source from a settled level, or a node set on mid_p, would let those seeds run.

The stops were later traced to the latches and the arming node that nothing drives at the start, not to the input buffer, and the bench now holds those nodes for its operating point (design note "Undriven nodes at the start of the mismatch runs").
