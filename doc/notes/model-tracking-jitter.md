# Tracking jitter above 4 ps

## Cause

While tracking 500 ppm at 3.2 GHz, the model gives a deterministic jitter of 5.05 ps peak to peak on out_0 with the tt tables and 9.35 ps with the ff tables, against the stretch limit of 4 ps. The ss tables give 5.17 ps at 3.3 GHz (3.2 GHz does not lock there).

Most of it is set by the code step. out_0 rises at shifter 0's edge, and shifter 0 keeps its code in the transitional load, so its code changes only in the final load, once a frame, by whole codes. The phase moves 0.512 codes an update, and out_0 holds one code for the eight periods of a frame, so the spread about the ideal line is one code plus seven periods' advance, 1.45 codes. That is 3.54 ps at 3.2 GHz, 4.53 ps at 2.5 GHz and 2.83 ps at 4.0 GHz. With an ideal interpolator table and no detector offset, the model gives 3.63 ps at 3.2 GHz and 4.52 ps at 2.5 GHz. The interpolator's bow adds its peak-to-peak INL on top (1.3 ps at tt, 5.7 ps at ff), because the tracked phase passes every fine code with every rounding error. With the tt tables and only the detector offset removed, the model gives 4.93 ps.

The lane controller cannot lower the code-step part within the quarter-period rule. Spreading a step over the two loads only reaches shifters 1 to 3, whose edges are not out_0's rising edge. Moving shifter 0 in the transitional load would break the rule, and would gain at most one period's advance (0.16 ps) anyway, because the two loads are one cycle apart.

## Fix

Not made. The row needs a finer code or a code load every period, and at 2.5 GHz the whole-code part alone exceeds 4 ps. The ff figure also needs the interpolator repair of the design note "Interpolator nonlinear at ff".

## Rerun on the characterised tables

The model bench, on tables characterised from the schematic in the same run, gives 4.46 ps at tt, 5.07 ps at ss and 6.50 ps at ff, the worse of +500 and -500 ppm at 3.2 GHz. ss now locks at 3.2 GHz. The row still misses at every corner.
