# Detector offset from unequal edge slopes

The first closed loop at typical, 3.2 GHz, band 1, settled with the line output 14 ps ahead of in_n at the 0.35 V midpoint, although the detector and pump alone showed 0.3 ps of offset. The line output is a starved stage's output and takes about 60 ps longer than in_n to cross from 0.1 to 0.6 V. The detector's dynamic input cells trip near 0.45 V, and the loop aligns the two crossings at that level. Measured offsets of line_out against in_n over the settled cycles ran from -27 ps at 0.2 V through -14 ps at 0.35 V to +3 ps at 0.5 V.

Cause: the detector compared a sharp edge with a slow one at a threshold away from the midpoint.

Fix: in_n and line_out now reach the detector through two equal tap buffers, which turn both into sharp edges switching near the midpoint. The dummy detector on in_p and line_out_n has the same two buffers, so the loads stay balanced. The same run then settled at -1.7 ps. The remainder is the buffer's own delay difference between a slow and a sharp input edge.
