# Pair duty sum above 100 %

## Cause

In the first netlists the falling edge of sbar came 1.25 ps ahead of the rising edge of s, because the last interpolator stage drove sbar low through a 3-fin n-channel device and s high through a 3-fin p-channel device. The output multiplexer then passed the s rise 0.6 ps slower than the sbar fall. Outputs 0 and 2 summed to 101.1 % of the period.

## Fix

The last interpolator stage became 4 p-fins and 3 n-fins on both outputs, and the output inverters 6 p-fins and 5 n-fins. The pair sums are now 100.1 % at tt and at ss, a skew of about 0.2 ps.
