# Mismatch seeds judged before lock

The first version of the line_mc bench started every seed at the locked vctrl of a nominal run (0.2895 V at ss), armed the detector in cycle 1, let the loop settle for 12 cycles and judged the next 8. Four seeds at ss locked at 0.239 to 0.327 V, so mismatch moved the lock point by −50 to +37 mV, and vctrl still moved by 0.7, 1.3, 3.0 and −4.6 mV over the judged cycles. Near lock the loop takes out about a fifth of its error a cycle, and bringing 50 mV within 0.2 mV would need about 30 settling cycles a seed, which 16 seeds can't afford within 30 CPU minutes.

## Cause

A seed's lock point is set mostly by the mismatch in the bias and the line, not by the small change in static error, so a common start is tens of millivolts away for most seeds.

## Fix

Each seed now runs twice. A short pull run without the selectors starts at the nominal vctrl, and the geometric limit of its vctrl is taken from the averages of cycles 8, 11 and 14. The judged run starts there. The first pull runs armed the detector in cycle 0 or 1, and their vctrl dipped by 2 to 4 mV before it rose, which spoiled the extrapolation. The edges of one seed showed why: after the DC start the line ran 5.0, 10.4, 7.3 and 5.2 ps early in cycles 0 to 3 and then settled near 3.2 ps early, because the bias settles for about three cycles once the line switches. The detector is now armed in cycle 3, after that transient.

The table gives the vctrl drift over the judged cycles of the same four seeds, before and after the fix.

| Seed | Drift, common start, 12 settling cycles (mV) | Drift, own start, 6 settling cycles (mV) |
|---|---|---|
| 1 | 1.28 | 0.21 |
| 2 | 0.70 | 0.28 |
| 3 | 3.01 | −0.43 |
| 4 | −4.61 | 0.66 |

spacing_3sigma_ps of these four seeds moved from 26.90 to 26.14 ps. The bench prints each seed's drift and the worst of them, so a seed that has not settled can be seen in every run.
