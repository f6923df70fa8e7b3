# Weight lines settled too slowly

## Cause

The thermometer decoder drives most weight lines through chains of pass devices from a neighbouring line, with w3, w7 and w11 driven by gates. With 2-fin links and 1.2 fF on each line, the last line of a chain settled up to 220 ps after clk. A code must be in place well before the shifter's next active quarter period, about 130 ps after its register clock.

## Fix

The chain links were widened to 6 fins and the inverters that drive their gates to 6 fins. Every line now settles within 100 ps of the start of the clk edge at tt, with no added device.
