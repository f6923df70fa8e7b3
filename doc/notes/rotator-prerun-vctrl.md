# Rotator sweep started off lock

## Cause

The first rotator deck took vctrl from a 22-cycle DLL pre-run started at the window's fast end, extrapolated geometrically from the averages of cycles 15, 18 and 21, as line_mc's nominal run does. At ss that gave 0.2475 V. In a 9.5-cycle probe of the sweep deck from that start, vctrl then rose by 3.4 mV between the arming edge and cycle 9 and was still rising by about 0.5 mV a cycle. A drift of that size during the sweep moves every tap against the input clock and enters the joined code curve as a ramp.

Two 40-cycle pre-runs at ss settled at 0.25185 V with the selector tap devices of four lanes and at 0.25186 V with lane 0's eight selectors as real lane_sel8 instances, so the trunk's form made no difference. The error came from the extrapolation itself: the pre-run's per-cycle ratio moved between 0.72 and 0.85 as it approached lock, and a ratio fitted on cycles 15 to 21 put the limit 4.3 mV low.

## Fix

The pre-run is 32 cycles long and the limit is extrapolated from cycles 25, 28 and 31. On the 40-cycle run's waveform that reads 0.2516 V against the settled 0.25185 V. The bench prints each sweep run's vctrl drift from its first judged cycle to its last.
