# Duty comparator preamplifier out of saturation at ss

The first lane_duty preamplifier had a 24 kohm tail and 60 kohm loads. A DC sweep of the input difference over ±4 mV with the inputs at vdd/2 gave a gain of 7.7 at tt and 7.9 at ff but only 4.2 at ss.

## Cause

At ss (0.665 V, 100 °C) the 384-fin pmos pair runs deep in weak inversion with a source-gate voltage of only about 70 mV, so its source sat at 0.40 V while the loads pulled its drains to 0.33 V. With 70 mV across it the pair was no longer saturated. An rvt pair raised the source by about 50 mV but gave a lower gain at tt (5.4 to 6.3 for the same loads).

## Fix

The loads became 48 kohm with the 24 kohm tail, which keeps the drains at 0.22 V (tt) and 0.27 V (ss). The gains are now 6.5 at tt, 5.8 at ss and 6.7 at ff, and the tail draws 9.3 uA at tt.
