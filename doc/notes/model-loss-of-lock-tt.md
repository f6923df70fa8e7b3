# Loss-of-lock case holds lock on the current tt tables

## Cause

On the tables characterised from the current schematic, the logic bench passes 15 of its 16 cases, and loss_of_lock fails: after the input steps from 3.2 to 2.5 GHz the DLL stays locked in band 1, with loss never set. The case assumes that 2.5 GHz is out of band 1's reach at tt. In the current line, band 1 at tt spans 212.7 ps at 0.25 of vdd and reaches 200 ps (T/2 at 2.5 GHz) at 0.218 V, which is 0.31 of vdd and inside the lock window (0.3 to 0.7 of vdd), so the loop settles there without a loss. When the case was written, the tables came from an earlier line, whose band 1 spanned 216 ps at 0.21 V. The line before band 3's third capacitor reached 200 ps at 0.29 of vdd, between the loss threshold (0.2 of vdd) and the lock window, with the same result.

The miss comes from the span table alone. The earlier tables with the new bias lag and vctrl load pass all 16 cases, and the current tables with the lag and the load set to zero fail the same case.

## Fix

Not made. The case stays in and is listed as a miss. Its input step must be chosen again for the current bands, for example from band 1's slow end at the loss threshold, which is a change to the case itself.
