# Sampler benches: source edges sharper than the line's

## Cause

The sampler bench drove every sampler and tap buffer input with a 60 ps linear ramp, which is 36 ps from 20 to 80 %. The inputs stand for line stage outputs, and the line level was run by hand at 4.0 GHz to check that figure: dll_line with the line bench's loads (sampler input copies, trunk wire and the 32 selector tap devices on each tap), band 0, vctrl held where the model tables put the span near T/2, 3.6 ns at a 1 ps step from a uic start, edges read over the last nanosecond. The stage outputs are slower than the ramp at every corner, as the table shows.

| Corner | vctrl over vdd | Span, ps | line_in rise / fall, ps (20 to 80 %) | line2 rise / fall, ps | line_out rise / fall, ps | tap2 rise / fall, ps |
|---|---|---|---|---|---|---|
| tt | 0.391 | 123.7 | 48.7 / 41.3 | 53.1 / 47.6 | 53.1 / 48.2 | 20.7 / 19.2 |
| ss | 0.511 | 125.5 | 51.5 / 42.0 | 57.5 / 49.5 | 57.4 / 50.0 | 33.4 / 28.6 |
| ff | 0.279 | 120.7 | 46.6 / 40.4 | 51.6 / 47.3 | 51.9 / 48.2 | 14.2 / 13.8 |

## Fix

The harmonic and sampler benches use an 85 ps ramp, about 50 ps from 20 to 80 %, for every input. The clock and the data pass through the same kind of tap buffer, so the edge moves both paths alike, and the harmonic bench's margins move by 1 ps at most.

| Corner | Setup margin, 60 ps ramp | Setup margin, 85 ps ramp | Hold margin, 60 ps ramp | Hold margin, 85 ps ramp |
|---|---|---|---|---|
| tt | 72 | 71 | 51 | 51 |
| ss | 77 | 77 | 46 | 46 |
| ff | 67 | 66 | 55 | 55 |

Neither ramp gives a wrong reading at a span of T/2 or 3T/2. Note that the tap buffers' own edges at ss (29 to 33 ps) are past the 15 to 25 ps planned for the trunk.
